HIMQO reference spur run, PFD, pump and filter in lock
.include header.spice
.include cells.spice

.param vcap_pf=0.8
.param fb_shift=0

* Supplies
Vdd vdd 0 {vdd}
* Pump bias filters engaged, as after Lock
Vtail_short tail_short 0 0
Vclock_supply vdd_clock 0 {vdd}

* Reference and feedback at 100 MHz through kit inverters
* fb_shift moves the feedback edge, positive when fb lags ref.
Vref_source ref_source 0 pulse(0 {vdd} 3n 60p 60p 4.94n 10n)
Xref1 ref_source 0 0 vdd_clock vdd_clock ref_b sky130_fd_sc_hd__inv_2
Xref2 ref_b 0 0 vdd_clock vdd_clock ref sky130_fd_sc_hd__inv_4
Vfb_source fb_source 0 pulse(0 {vdd} {3n+fb_shift} 60p 60p 4.94n 10n)
Xfb1 fb_source 0 0 vdd_clock vdd_clock fb_b sky130_fd_sc_hd__inv_2
Xfb2 fb_b 0 0 vdd_clock vdd_clock fb sky130_fd_sc_hd__inv_4

* Register outputs at code 3, preset off
Ven en 0 {vdd}
Vpreset preset 0 0
Vicp0 icp0 0 {vdd}
Vicp1 icp1 0 {vdd}
Vicp2 icp2 0 0

* Bias, detector, pump and filter on transistors
Xbias vdd 0 en ib_swi ib_cpli ib_swq ib_cplq ib_div ib_dum ib_bufd ib_bufi ib_bufq ib_qord
+ ib_pump vmid vvar vpump bias
Xpfd vdd 0 ref fb up upb dn dnb pfd
Xpump vdd 0 up upb dn dnb ib_pump icp0 icp1 icp2 preset vmid vpump pump_out vlo vhi tail_short pump
Vmeter pump_out vctrl 0
Xlpf vctrl 0 lpf

* Varactor capacitance on vctrl as a kit MIM of about 2 fF/um2
XCvaractor vctrl 0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(vcap_pf*500)} l={sqrt(vcap_pf*500)}

* Loads of the unused bias outputs, as the blocks' diodes
XDswi ib_swi ib_swi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDcpli ib_cpli ib_cpli 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDswq ib_swq ib_swq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDcplq ib_cplq ib_cplq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDdiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDdum ib_dum ib_dum 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDbufd ib_bufd ib_bufd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDbufi ib_bufi ib_bufi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDbufq ib_bufq ib_bufq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDqord ib_qord ib_qord 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5

.ic v(vctrl)={vdd/2} v(xlpf.zero)={vdd/2}

* Keep the last 5 reference periods only, after 20 cycles
* Reference edges fall at 3 ns + k 10 ns, so the window holds edges 20 to 24 whole.
.tran 5p 251n 201n 20p
.options method=trap

.control
set noaskquit
set wr_singlescale
let window_cycles = 5
let icp_nominal = 300u

* Run with ref and fb aligned
echo "spur: run 1, fb aligned with ref"
run
meas tran charge_first integ i(vmeter) from=201n to=251n
let net_first = charge_first / window_cycles
let shift_first = -net_first / icp_nominal
set net_first_value = "$&net_first"
set shift_first_value = "$&shift_first"
echo "spur: net charge $net_first_value C a cycle, fb moved by $shift_first_value s"

* Rerun with fb moved by -Qnet/Icp
alterparam fb_shift = $shift_first_value
reset
echo "spur: run 2"
run
meas tran charge_second integ i(vmeter) from=201n to=251n
let net_second = charge_second / window_cycles
let shift_second = $shift_first_value - net_second / icp_nominal
set net_second_value = "$&net_second"
set shift_second_value = "$&shift_second"
echo "spur: net charge $net_second_value C a cycle"

* Iterate once more where the residual exceeds 0.5 fC, about 1.7 ps of phase
* The step uses the nominal Icp because the slope near lock is uneven over a few ps.
let residual = abs(net_second)
if residual > 0.5e-15
  alterparam fb_shift = $shift_second_value
  reset
  echo "spur: run 3, fb moved by $shift_second_value s"
  run
  set final_shift = "$shift_second_value"
else
  set final_shift = "$shift_first_value"
end

* Measure the run in lock
echo "spur: measuring"
let half = v(vdd)[0] / 2
meas tran charge_final integ i(vmeter) from=201n to=251n
meas tran ref_edge when v(ref)=half rise=5
meas tran fb_edge when v(fb)=half rise=5
meas tran up_pulse trig v(up) val=half rise=5 targ v(up) val=half fall=5
meas tran dn_pulse trig v(dn) val=half rise=5 targ v(dn) val=half fall=5
meas tran vctrl_max max v(vctrl) from=201n to=251n
meas tran vctrl_min min v(vctrl) from=201n to=251n
meas tran vctrl_mean avg v(vctrl) from=201n to=251n
let static_phase_ns = (fb_edge - ref_edge) * 1e9
let fb_shift_ns = $final_shift * 1e9
let net_charge_fc = charge_final / window_cycles * 1e15
let up_width_ps = up_pulse * 1e12
let dn_width_ps = dn_pulse * 1e12
let vctrl_ripple_mv = (vctrl_max - vctrl_min) * 1e3

let aligned_charge_fc = $net_first_value * 1e15
echo "aligned_charge_fc = $&aligned_charge_fc"
echo "static_phase_ns = $&static_phase_ns"
echo "fb_shift_ns = $&fb_shift_ns"
echo "net_charge_fc = $&net_charge_fc"
echo "up_width_ps = $&up_width_ps"
echo "dn_width_ps = $&dn_width_ps"
echo "vctrl_ripple_mv = $&vctrl_ripple_mv"
echo "vctrl_mean_v = $&vctrl_mean"

* Write vctrl on a 5 ps grid
linearize v(vctrl)
wrdata ripple.txt v(vctrl)
echo "spur: ripple.txt holds vctrl from 201 ns to 251 ns on a 5 ps grid"
.endc
.end
