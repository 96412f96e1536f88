HIMQO closed loop on transistors
.include header.spice
.include cells.spice
.include preset.spice

* Supplies
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vref_supply vdd_ref 0 {vdd}
Vload_supply vdd_load 0 {vdd}

* Reference through kit inverters
Vref_source ref_source 0 pulse(0 {vdd} {ref_delay_ns*1n} 60p 60p 4.94n 10n)
Xref1 ref_source 0 0 vdd_ref vdd_ref ref_b sky130_fd_sc_hd__inv_2
Xref2 ref_b 0 0 vdd_ref vdd_ref ref sky130_fd_sc_hd__inv_4

* Register outputs from kit inverters, as the logic drives them
Ven nen 0 0
Xen nen 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__inv_1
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
Vicp0 nicp0 0 {vdd-icp0}
Vicp1 nicp1 0 {vdd-icp1}
Vicp2 nicp2 0 {vdd-icp2}
Xicp0 nicp0 0 0 vdd_logic vdd_logic icp0 sky130_fd_sc_hd__inv_1
Xicp1 nicp1 0 0 vdd_logic vdd_logic icp1 sky130_fd_sc_hd__inv_1
Xicp2 nicp2 0 0 vdd_logic vdd_logic icp2 sky130_fd_sc_hd__inv_1
Vpreset npreset 0 {vdd}
Xpreset npreset 0 0 vdd_logic vdd_logic preset sky130_fd_sc_hd__inv_1
* Lock low, as in Acquire, so the tail filters stay shorted
Vlock nlock 0 {vdd}
Xlock nlock 0 0 vdd_logic vdd_logic lock sky130_fd_sc_hd__inv_1

* Swap from q_lags through a kit inverter, as the sequencer sets it when Q leads
Xswap q_lags 0 0 vdd_logic vdd_logic swap sky130_fd_sc_hd__inv_1

* PLL
Xdut vdd 0 en ref clk_i clk_q rst_n b0 b1 b2 b3 b4 ti0 ti1 ti2 ti3 ti4 ti5 tq0 tq1 tq2 tq3 tq4 tq5
+ icp0 icp1 icp2 preset swap fb ph0 ph1 ph2 ph3 q_lags vlo vhi vctrl lock himqo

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
Cvlo vlo 0 3f
Cvhi vhi 0 3f

* Start from the lock vctrl, with the oscillator in the mode with Q lagging
* The .ic leaves a small current in the I coil and a 30 ps current pulse then
* charges the Q tank a quarter period later, which starts that mode alone. The
* divider stays in reset while the oscillator settles.
* Hold vctrl at the lock level until just before the first reference edge
* With first_edge = 1 the control block places the reference and the hold's
* release from the first fb edge that the run itself makes.
Vhold vhold 0 {vctrl}
Vhold_on hold_on 0 pwl(0 1 {hold_ns*1n} 1 {hold_ns*1n+10p} 0)
Shold vhold vctrl hold_on 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=10 roff=1e12
.ic v(vctrl)={vctrl} v(xdut.xlpf.zero)={vctrl}
.ic v(xdut.xclocks.ip)=0.9006 v(xdut.xclocks.in)=0.8994 v(xdut.xclocks.qp)=0.9 v(xdut.xclocks.qn)=0.9
Ikick_p 0 xdut.xclocks.qp pulse(0 0.6m 20p 1p 1p 30p 1)
Ikick_n xdut.xclocks.qn 0 pulse(0 0.6m 20p 1p 1p 30p 1)

.tran {step_ps*1p} {tstop_ns*1n} 0 {step_ps*1p}
.save v(ref) v(fb) v(clk_i) v(clk_q) v(clk_i_load) v(clk_q_load) v(q_lags) v(vctrl) i(vdd)
.options method=trap
.csparam first_edge={first_edge}
.csparam reset_ns={reset_ns}
.csparam half={vdd/2}
.csparam vdd_level={vdd}
.csparam lead_ns={lead_ns}
.csparam hold_lead_ns={hold_lead_ns}
.csparam cycles={cycles}

.control
set wr_singlescale
set wr_vecnames
if first_edge > 0.5
  * Stop at the first rise of fb after the reset
  * The stop is armed on time, then on fb low, so that fb held high through the
  * reset is not taken for an edge.
  let reset_time = reset_ns * 1n
  stop when time > $&reset_time
  run
  delete all
  stop when v(fb) < $&half
  resume
  delete all
  stop when v(fb) > $&half
  resume
  meas tran first_fb when v(fb)=$&half rise=1 td=$&reset_time

  * Answer that edge with one reference pulse at once, which ends the detector's DN
  * pulse while vctrl is still held, then start the reference lead_ns before the next
  * fb edge and free vctrl hold_lead_ns before that
  * The sources' edges cannot be moved back in time, so the loop starts one fb period
  * after the edge found here; the early pulse keeps the detector from holding DN on
  * through that period. The reference source is altered twice rather than given a
  * second source in series, which tripled the run's Newton iterations on KLU. The
  * brackets of alter take no expressions.
  let now = time[length(time) - 1]
  let early = now + 10p
  let early_done = early + 6n
  let ref_delay = first_fb + (10 - lead_ns) * 1n
  let hold_at = ref_delay - hold_lead_ns * 1n
  let hold_end = hold_at + 10p
  let end_time = ref_delay + (cycles * 10 + 3 + lead_ns) * 1n
  alter @vref_source[pulse] = [ 0 $&vdd_level $&early 60p 60p 4.94n 10n ]
  alter @vhold_on[pwl] = [ 0 1 $&hold_at 1 $&hold_end 0 ]
  delete all
  stop when time > $&early_done
  resume
  alter @vref_source[pulse] = [ 0 $&vdd_level $&ref_delay 60p 60p 4.94n 10n ]
  delete all
  stop when time > $&end_time
  resume
  let first_fb_ns = first_fb * 1e9
  echo "first_fb_ns = $&first_fb_ns"
else
  run
end
wrdata loop.txt v(ref) v(fb) v(clk_i) v(clk_q) v(clk_i_load) v(clk_q_load) v(q_lags) v(vctrl) i(vdd)
.endc
.end
