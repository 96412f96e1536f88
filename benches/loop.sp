HIMQO closed loop on transistors
.include header.spice
.include cells.spice
.include preset.spice

* Supplies
Vdd vdd 0 {vdd}
Vref_supply vdd_ref 0 {vdd}
Vload_supply vdd_load 0 {vdd}

* Reference through kit inverters
Vref_source ref_source 0 pulse(0 {vdd} {ref_delay_ns*1n} 60p 60p 4.94n 10n)
Xref1 ref_source 0 0 vdd_ref vdd_ref ref_b sky130_fd_sc_hd__inv_2
Xref2 ref_b 0 0 vdd_ref vdd_ref ref sky130_fd_sc_hd__inv_4

* Register outputs held at the preset codes
Ven en 0 {vdd}
Vrst rst_n 0 pwl(0 0 {reset_ns*1n} 0 {reset_ns*1n+50p} {vdd})
Vpreset preset 0 0
Vb0 b0 0 {band0}
Vb1 b1 0 {band1}
Vb2 b2 0 {band2}
Vb3 b3 0 {band3}
Vb4 b4 0 {band4}
Vti0 ti0 0 {ti0}
Vti1 ti1 0 {ti1}
Vti2 ti2 0 {ti2}
Vti3 ti3 0 {ti3}
Vti4 ti4 0 {ti4}
Vtq0 tq0 0 {tq0}
Vtq1 tq1 0 {tq1}
Vtq2 tq2 0 {tq2}
Vtq3 tq3 0 {tq3}
Vtq4 tq4 0 {tq4}
Vicp0 icp0 0 {icp0}
Vicp1 icp1 0 {icp1}
Vicp2 icp2 0 {icp2}

* Swap taken from q_lags
* The sequencer is not built, so a kit inverter sets swap when Q leads.
Xswap q_lags 0 0 vdd vdd swap sky130_fd_sc_hd__inv_1

* PLL
Xdut vdd 0 en ref clk_i clk_q rst_n b0 b1 b2 b3 b4 ti0 ti1 ti2 ti3 ti4 tq0 tq1 tq2 tq3 tq4
+ icp0 icp1 icp2 preset swap fb ph0 ph1 ph2 ph3 q_lags vlo vhi vctrl himqo

* Output loads: a clkbuf_16 driving a wire estimate each
Xload_i clk_i 0 0 vdd_load vdd_load clk_i_load sky130_fd_sc_hd__clkbuf_16
Xload_q clk_q 0 0 vdd_load vdd_load clk_q_load sky130_fd_sc_hd__clkbuf_16
Cwire_i clk_i_load 0 100f
Cwire_q clk_q_load 0 100f

* Logic inputs, estimated
Cfb fb 0 5f
Cph0 ph0 0 3f
Cph1 ph1 0 3f
Cph2 ph2 0 3f
Cph3 ph3 0 3f

* Start from the preset vctrl
.ic v(vctrl)={vctrl} v(xdut.xlpf.zero)={vctrl}

* Start in the mode with Q lagging
* A small current in the I coil and a charge step on the Q tank start the two
* tanks a quarter period apart. A kick of one tank alone excites both modes.
.ic v(xdut.xclocks.ip)=0.9006 v(xdut.xclocks.in)=0.8994 v(xdut.xclocks.qp)=0.9 v(xdut.xclocks.qn)=0.9
Vkick_up kick_up 0 pwl(0 0 20p 0 50p {vdd})
Vkick_down kick_down 0 pwl(0 0 20p 0 50p {-vdd})
Ckick_qp kick_up xdut.xclocks.qp 10f
Ckick_qn kick_down xdut.xclocks.qn 10f
Ckick_ip 0 xdut.xclocks.ip 10f
Ckick_in 0 xdut.xclocks.in 10f

.tran {step_ps*1p} {tstop_ns*1n} 0 {step_ps*1p}
.save v(ref) v(fb) v(clk_i_load) v(clk_q_load) v(q_lags) v(vctrl) i(vdd)
.options method=trap

.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.txt v(ref) v(fb) v(clk_i_load) v(clk_q_load) v(q_lags) v(vctrl) i(vdd)
.endc
.end
