HIMQO clocks block near the lock vctrl
.include header.spice
.include cells.spice
.include preset.spice

* Supplies
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vload_supply vdd_load 0 {vdd}

* Register outputs from kit inverters, as the logic drives them
Ven nen 0 0
Xen nen 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__inv_1

* tail_short high shorts the tail filters, as before Lock. With the filters in, the
* tail gates ride up by about 16 mV as the oscillation starts and return with a time
* constant of 0.8 us, longer than the run.
Vtail_short tail_short 0 {vdd}
Vrst nrst 0 pwl(0 {vdd} {reset_ns*1n} {vdd} {reset_ns*1n+50p} 0)
Xrst nrst 0 0 vdd_logic vdd_logic rst_n sky130_fd_sc_hd__inv_1
Vb0 nb0 0 {vdd-band0}
Vb1 nb1 0 {vdd-band1}
Vb2 nb2 0 {vdd-band2}
Vb3 nb3 0 {vdd-band3}
Vb4 nb4 0 {vdd-band4}
Xb0 nb0 0 0 vdd_logic vdd_logic b0 sky130_fd_sc_hd__inv_1
Xb1 nb1 0 0 vdd_logic vdd_logic b1 sky130_fd_sc_hd__inv_1
Xb2 nb2 0 0 vdd_logic vdd_logic b2 sky130_fd_sc_hd__inv_1
Xb3 nb3 0 0 vdd_logic vdd_logic b3 sky130_fd_sc_hd__inv_1
Xb4 nb4 0 0 vdd_logic vdd_logic b4 sky130_fd_sc_hd__inv_1
Vti0 nti0 0 {vdd-ti0}
Vti1 nti1 0 {vdd-ti1}
Vti2 nti2 0 {vdd-ti2}
Vti3 nti3 0 {vdd-ti3}
Vti4 nti4 0 {vdd-ti4}
Vti5 nti5 0 {vdd-ti5}
Xti0 nti0 0 0 vdd_logic vdd_logic ti0 sky130_fd_sc_hd__inv_1
Xti1 nti1 0 0 vdd_logic vdd_logic ti1 sky130_fd_sc_hd__inv_1
Xti2 nti2 0 0 vdd_logic vdd_logic ti2 sky130_fd_sc_hd__inv_1
Xti3 nti3 0 0 vdd_logic vdd_logic ti3 sky130_fd_sc_hd__inv_1
Xti4 nti4 0 0 vdd_logic vdd_logic ti4 sky130_fd_sc_hd__inv_1
Xti5 nti5 0 0 vdd_logic vdd_logic ti5 sky130_fd_sc_hd__inv_1
Vtq0 ntq0 0 {vdd-tq0}
Vtq1 ntq1 0 {vdd-tq1}
Vtq2 ntq2 0 {vdd-tq2}
Vtq3 ntq3 0 {vdd-tq3}
Vtq4 ntq4 0 {vdd-tq4}
Vtq5 ntq5 0 {vdd-tq5}
Xtq0 ntq0 0 0 vdd_logic vdd_logic tq0 sky130_fd_sc_hd__inv_1
Xtq1 ntq1 0 0 vdd_logic vdd_logic tq1 sky130_fd_sc_hd__inv_1
Xtq2 ntq2 0 0 vdd_logic vdd_logic tq2 sky130_fd_sc_hd__inv_1
Xtq3 ntq3 0 0 vdd_logic vdd_logic tq3 sky130_fd_sc_hd__inv_1
Xtq4 ntq4 0 0 vdd_logic vdd_logic tq4 sky130_fd_sc_hd__inv_1
Xtq5 ntq5 0 0 vdd_logic vdd_logic tq5 sky130_fd_sc_hd__inv_1
Xswap q_lags 0 0 vdd_logic vdd_logic swap sky130_fd_sc_hd__inv_1

* Bias and clocks as in the PLL, vctrl held by a source
Xbias vdd 0 en ib_swi ib_cpli ib_swq ib_cplq ib_div ib_dum ib_bufd ib_bufi ib_bufq ib_qord
+ ib_pump vmid vvar vpump bias
XDpump ib_pump ib_pump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xclocks vdd 0 en vctrl vvar ib_swi ib_cpli ib_swq ib_cplq ib_div ib_dum ib_bufd
+ ib_bufi ib_bufq ib_qord b0 b1 b2 b3 b4 ti0 ti1 ti2 ti3 ti4 ti5 tq0 tq1 tq2 tq3 tq4 tq5
+ rst_n swap clk_i clk_q fb ph0 ph1 ph2 ph3 q_lags tail_short clocks
Vtune vctrl 0 {vctrl}

* Output loads: a clkbuf_16 input and the wire estimate on each output
Xload_i clk_i 0 0 vdd_load vdd_load clk_i_load sky130_fd_sc_hd__clkbuf_16
Xload_q clk_q 0 0 vdd_load vdd_load clk_q_load sky130_fd_sc_hd__clkbuf_16
Cwire_i clk_i 0 100f
Cwire_q clk_q 0 100f

* Logic inputs, estimated
Cfb fb 0 5f
Cph0 ph0 0 3f
Cph1 ph1 0 3f
Cph2 ph2 0 3f
Cph3 ph3 0 3f

* Start in the mode with Q lagging
* The .ic leaves a small current in the I coil and a 30 ps current pulse then
* charges the Q tank a quarter period later, which starts that mode alone.
.ic v(xclocks.ip)=0.9006 v(xclocks.in)=0.8994 v(xclocks.qp)=0.9 v(xclocks.qn)=0.9
Ikick_p 0 xclocks.qp pulse(0 0.6m 20p 1p 1p 30p 1)
Ikick_n xclocks.qn 0 pulse(0 0.6m 20p 1p 1p 30p 1)

.tran {step_ps*1p} {stop_ns*1n} 0 {step_ps*1p}
.save v(xclocks.ip) v(xclocks.in) v(fb) v(vdd)
.options method=trap
.csparam reset_ns={reset_ns}
.csparam stop_ns={stop_ns}

.control
run

* Read the frequency over 20 cycles before the divider starts
let start_time = (reset_ns - 8) * 1n
let vi = v(xclocks.ip) - v(xclocks.in)
meas tran cycle_start when vi=0 rise=1 td=$&start_time
meas tran cycle_end when vi=0 rise=21 td=$&start_time
let f_ghz = 20 / (cycle_end - cycle_start) / 1e9
echo "f_ghz = $&f_ghz"

* Read the first feedback edge after the reset, where the run goes on past it
if stop_ns > reset_ns
  let reset_time = reset_ns * 1n
  let half = v(vdd)[0] / 2
  meas tran first_fb when v(fb)=$&half rise=1 td=$&reset_time
  let first_fb_ns = first_fb * 1e9
  echo "first_fb_ns = $&first_fb_ns"
end
.endc
.end
