* Oscillator, divider chain and output buffers
.subckt clocks vdd vss en vctrl vvar ib_swi ib_cpli ib_swq ib_cplq ib_div ib_dum ib_bufd
+ ib_bufi ib_bufq ib_qord b0 b1 b2 b3 b4 ti0 ti1 ti2 ti3 ti4 ti5 tq0 tq1 tq2 tq3 tq4 tq5
+ rst_n swap clk_i clk_q fb ph0 ph1 ph2 ph3 q_lags tail_short

* Oscillator
Xqvco vdd vss ip in qp qn vctrl vvar b0 b1 b2 b3 b4 ti0 ti1 ti2 ti3 ti4 ti5 tq0 tq1 tq2 tq3 tq4 tq5
+ ib_swi ib_cpli ib_swq ib_cplq en tail_short qvco

* Divider on I, matched load on Q
Xdiv vdd vss ip in div2p div2n ib_div en cml_div2
Xdummy vdd vss qp qn dummyp dummyn ib_dum en cml_div2
Cdummyp dummyp vss 6f $ c2c input estimate
Cdummyn dummyn vss 6f $ c2c input estimate
Xbufd vdd vss div2p div2n vss ib_bufd en clk_div c2c
Xrst rst_n vss vss vdd vdd rst sky130_fd_sc_hd__inv_1
Xtspc vdd vss clk_div rst clk_800 tspc_div2
Xdiv8 vdd vss clk_800 rst_n fb ph0 ph1 ph2 ph3 div8

* Outputs and phase order
Xbufi vdd vss ip in vss ib_bufi en clk_i c2c
Xbufq vdd vss qp qn swap ib_bufq en clk_q c2c
Xorder vdd vss ip in qp qn en q_lags ib_qord qorder

* Wire estimates on the nets between blocks
Cw_ip ip vss 10f $ wire estimate, tank to divider, buffer and phase order
Cw_in in vss 10f $ wire estimate
Cw_qp qp vss 10f $ wire estimate, tank to matched load, buffer and phase order
Cw_qn qn vss 10f $ wire estimate
Cw_div2p div2p vss 5f $ wire estimate
Cw_div2n div2n vss 5f $ wire estimate
Cw_clk_div clk_div vss 5f $ wire estimate
Cw_clk_800 clk_800 vss 5f $ wire estimate
Cw_ib_swi ib_swi vss 5f $ wire estimate, bias line
Cw_ib_cpli ib_cpli vss 5f $ wire estimate, bias line
Cw_ib_swq ib_swq vss 5f $ wire estimate, bias line
Cw_ib_cplq ib_cplq vss 5f $ wire estimate, bias line
Cw_ib_div ib_div vss 5f $ wire estimate, bias line
Cw_ib_dum ib_dum vss 5f $ wire estimate, bias line
Cw_ib_bufd ib_bufd vss 5f $ wire estimate, bias line
Cw_ib_bufi ib_bufi vss 5f $ wire estimate, bias line
Cw_ib_bufq ib_bufq vss 5f $ wire estimate, bias line
Cw_ib_qord ib_qord vss 5f $ wire estimate, bias line
.ends clocks
