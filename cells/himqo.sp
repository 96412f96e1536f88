* HIMQO quadrature clock PLL
.subckt himqo vdd vss en ref clk_i clk_q rst_n b0 b1 b2 b3 b4
+ ti0 ti1 ti2 ti3 ti4 ti5 tq0 tq1 tq2 tq3 tq4 tq5 icp0 icp1 icp2 preset swap
+ fb ph0 ph1 ph2 ph3 q_lags vlo vhi vctrl lock

* Bias
Xbias vdd vss en ib_swi ib_cpli ib_swq ib_cplq ib_div ib_dum ib_bufd ib_bufi ib_bufq ib_qord
+ ib_pump vmid vvar vpump bias

* Clocks
Xclocks vdd vss en vctrl vvar ib_swi ib_cpli ib_swq ib_cplq ib_div ib_dum ib_bufd
+ ib_bufi ib_bufq ib_qord b0 b1 b2 b3 b4 ti0 ti1 ti2 ti3 ti4 ti5 tq0 tq1 tq2 tq3 tq4 tq5
+ rst_n swap clk_i clk_q fb ph0 ph1 ph2 ph3 q_lags tail_short clocks

* Tail filters shorted until Lock
* Opening them at Acquire put the switches' charge and the tails' 0.8 us recovery into
* the loop's first cycles, so they open once the logic has seen lock.
Xtail lock vss vss vdd vdd tail_short sky130_fd_sc_hd__inv_1 $ the logic's lock flag, inverted

* Phase detector, pump and filter
Xpfd vdd vss ref fb up upb dn dnb pfd
Xpump vdd vss up upb dn dnb ib_pump icp0 icp1 icp2 preset vmid vpump vctrl vlo vhi tail_short pump
Xlpf vctrl vss lpf

* Wire estimates on the nets between blocks
Cw_vctrl vctrl vss 20f $ wire estimate, pump to filter and both cores
Cw_up up vss 5f $ wire estimate
Cw_upb upb vss 5f $ wire estimate
Cw_dn dn vss 5f $ wire estimate
Cw_dnb dnb vss 5f $ wire estimate
Cw_fb fb vss 5f $ wire estimate, divider to phase detector
Cw_vmid vmid vss 10f $ wire estimate
Cw_vvar vvar vss 10f $ wire estimate
Cw_vpump vpump vss 5f $ wire estimate
Cw_ib_pump ib_pump vss 5f $ wire estimate
.ends himqo
