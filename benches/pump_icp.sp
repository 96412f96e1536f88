HIMQO pump current driven by the PFD
.include header.spice
.include cells.spice

.param skew=2n
.param vstart={vdd/2}

* Supplies
Vdd vdd 0 {vdd}
* Pump bias filters engaged, as after Lock
Vtail_short tail_short 0 0
Vclock_supply vdd_clock 0 {vdd}

* Reference at 100 MHz through kit inverters
Vref_source ref_source 0 pulse(0 {vdd} 3n 60p 60p 4.94n 10n)
Xref1 ref_source 0 0 vdd_clock vdd_clock ref_b sky130_fd_sc_hd__inv_2
Xref2 ref_b 0 0 vdd_clock vdd_clock ref sky130_fd_sc_hd__inv_4

* Feedback aligned for 6 cycles, lagging by skew for 6, aligned for 1, then leading by skew for 6
* The aligned cycle between the lagging and leading runs keeps the pulses apart up to 4 ns of skew
Vfb_source fb_source 0 pwl(0 0
+ {3n} 0 {3n+60p} {vdd} {3n+5n} {vdd} {3n+5.06n} 0
+ {13n} 0 {13n+60p} {vdd} {13n+5n} {vdd} {13n+5.06n} 0
+ {23n} 0 {23n+60p} {vdd} {23n+5n} {vdd} {23n+5.06n} 0
+ {33n} 0 {33n+60p} {vdd} {33n+5n} {vdd} {33n+5.06n} 0
+ {43n} 0 {43n+60p} {vdd} {43n+5n} {vdd} {43n+5.06n} 0
+ {53n} 0 {53n+60p} {vdd} {53n+5n} {vdd} {53n+5.06n} 0
+ {63n+skew} 0 {63n+skew+60p} {vdd} {63n+skew+5n} {vdd} {63n+skew+5.06n} 0
+ {73n+skew} 0 {73n+skew+60p} {vdd} {73n+skew+5n} {vdd} {73n+skew+5.06n} 0
+ {83n+skew} 0 {83n+skew+60p} {vdd} {83n+skew+5n} {vdd} {83n+skew+5.06n} 0
+ {93n+skew} 0 {93n+skew+60p} {vdd} {93n+skew+5n} {vdd} {93n+skew+5.06n} 0
+ {103n+skew} 0 {103n+skew+60p} {vdd} {103n+skew+5n} {vdd} {103n+skew+5.06n} 0
+ {113n+skew} 0 {113n+skew+60p} {vdd} {113n+skew+5n} {vdd} {113n+skew+5.06n} 0
+ {123n} 0 {123n+60p} {vdd} {123n+5n} {vdd} {123n+5.06n} 0
+ {133n-skew} 0 {133n-skew+60p} {vdd} {133n-skew+5n} {vdd} {133n-skew+5.06n} 0
+ {143n-skew} 0 {143n-skew+60p} {vdd} {143n-skew+5n} {vdd} {143n-skew+5.06n} 0
+ {153n-skew} 0 {153n-skew+60p} {vdd} {153n-skew+5n} {vdd} {153n-skew+5.06n} 0
+ {163n-skew} 0 {163n-skew+60p} {vdd} {163n-skew+5n} {vdd} {163n-skew+5.06n} 0
+ {173n-skew} 0 {173n-skew+60p} {vdd} {173n-skew+5n} {vdd} {173n-skew+5.06n} 0
+ {183n-skew} 0 {183n-skew+60p} {vdd} {183n-skew+5n} {vdd} {183n-skew+5.06n} 0)
Xfb1 fb_source 0 0 vdd_clock vdd_clock fb_b sky130_fd_sc_hd__inv_2
Xfb2 fb_b 0 0 vdd_clock vdd_clock fb sky130_fd_sc_hd__inv_4

* Register outputs at code 3, preset off
Ven en 0 {vdd}
Vpreset preset 0 0
Vicp0 icp0 0 {vdd}
Vicp1 icp1 0 {vdd}
Vicp2 icp2 0 0

* Bias, detector and pump on transistors
Xbias vdd 0 en ib_swi ib_cpli ib_swq ib_cplq ib_div ib_dum ib_bufd ib_bufi ib_bufq ib_qord
+ ib_pump vmid vvar vpump bias
Xpfd vdd 0 ref fb up upb dn dnb pfd
Xpump vdd 0 up upb dn dnb ib_pump icp0 icp1 icp2 preset vmid vpump pump_out vlo vhi tail_short pump

* Hold vctrl with a 200 pF kit MIM, so 4 cycles of 2 ns move it by about 12 mV
Vmeter pump_out vctrl 0
XChold vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316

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

.ic v(vctrl)={vstart}
.tran 5p 190n 0 20p
.options method=trap

.control
set noaskquit
echo "pump_icp: transient, 19 reference cycles"
run
echo "pump_icp: measuring"
let half = v(vdd)[0] / 2

* Read the skew at the detector inputs in a lagging and a leading cycle
meas tran ref_lag when v(ref)=half rise=10
meas tran fb_lag when v(fb)=half rise=10
meas tran ref_lead when v(ref)=half rise=16
meas tran fb_lead when v(fb)=half rise=16
let lag = fb_lag - ref_lag
let lead = ref_lead - fb_lead

* Charge over 4 whole cycles in each state, windows 5.5 ns after the reference edges
* At 4 ns of skew a lagging pulse ends and a leading one starts about 0.5 ns from those edges.
meas tran q_aligned integ i(vmeter) from=18.5n to=58.5n
meas tran q_lagging integ i(vmeter) from=78.5n to=118.5n
meas tran q_leading integ i(vmeter) from=148.5n to=188.5n
meas tran vctrl_lagging avg v(vctrl) from=78.5n to=118.5n
meas tran vctrl_leading avg v(vctrl) from=148.5n to=188.5n

* Read the dummy node's largest excursion from vctrl in each run
let dummy_error = abs(v(xpump.dummy) - v(vctrl))
meas tran dummy_lagging max dummy_error from=78.5n to=118.5n
meas tran dummy_leading max dummy_error from=148.5n to=188.5n

* Take UP from the extra charge of a late fb and DN from that of an early fb
let i_up = (q_lagging - q_aligned) / 4 / lag
let i_dn = (q_aligned - q_leading) / 4 / lead
let icp_ua = (i_up + i_dn) / 2 * 1e6
let icp_mismatch_pct = 100 * (i_up - i_dn) / ((i_up + i_dn) / 2)
let i_up_ua = i_up * 1e6
let i_dn_ua = i_dn * 1e6
let aligned_charge_fc = q_aligned / 4 * 1e15
let vctrl_v = (vctrl_lagging + vctrl_leading) / 2
let lag_ns = lag * 1e9
let lead_ns = lead * 1e9
echo "lag_ns = $&lag_ns"
echo "lead_ns = $&lead_ns"
echo "i_up_ua = $&i_up_ua"
echo "i_dn_ua = $&i_dn_ua"
echo "icp_ua = $&icp_ua"
echo "icp_mismatch_pct = $&icp_mismatch_pct"
echo "aligned_charge_fc = $&aligned_charge_fc"
echo "vctrl_v = $&vctrl_v"
let dummy_lagging_mv = dummy_lagging * 1e3
let dummy_leading_mv = dummy_leading * 1e3
echo "dummy_error_lagging_mv = $&dummy_lagging_mv"
echo "dummy_error_leading_mv = $&dummy_leading_mv"
.endc
.end
