* QVCO impulse sensitivity from charge kicks
.include header.spice
.include cells.spice

* The script sets the band, the vctrl of 3.2 GHz, vvar, the step and the stop time
.param band=16 vc=0.9 vvar_level=1.2 tstep=1.5p tstop=160n
.param trimi=0 trimq=0

* Supplies, with an ammeter on the oscillator
V1 vdd 0 {vdd}
Vmeter vdd vddq 0
Vlogic vdd_logic 0 {vdd}

* Bias block, with the unused outputs loaded by their blocks' diodes
Xbias vdd 0 en ib_swi ib_cpli ib_swq ib_cplq ib_div ib_dum ib_bufd ib_bufi ib_bufq ib_qord
+ ib_pump vmid vvar vpump bias
XDdiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDdum ib_dum ib_dum 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDbufd ib_bufd ib_bufd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDbufi ib_bufi ib_bufi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDbufq ib_bufq ib_bufq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDqord ib_qord ib_qord 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDpump ib_pump ib_pump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Codes from kit inverters, as the logic drives them
.param bb0={floor(band/1)-2*floor(band/2)} bb1={floor(band/2)-2*floor(band/4)}
.param bb2={floor(band/4)-2*floor(band/8)} bb3={floor(band/8)-2*floor(band/16)}
.param bb4={floor(band/16)-2*floor(band/32)}
.param ti0={floor(trimi/1)-2*floor(trimi/2)} ti1={floor(trimi/2)-2*floor(trimi/4)}
.param ti2={floor(trimi/4)-2*floor(trimi/8)} ti3={floor(trimi/8)-2*floor(trimi/16)}
.param ti4={floor(trimi/16)-2*floor(trimi/32)} ti5={floor(trimi/32)-2*floor(trimi/64)}
.param tq0={floor(trimq/1)-2*floor(trimq/2)} tq1={floor(trimq/2)-2*floor(trimq/4)}
.param tq2={floor(trimq/4)-2*floor(trimq/8)} tq3={floor(trimq/8)-2*floor(trimq/16)}
.param tq4={floor(trimq/16)-2*floor(trimq/32)} tq5={floor(trimq/32)-2*floor(trimq/64)}
Vb0 nb0 0 {vdd*(1-bb0)}
Vb1 nb1 0 {vdd*(1-bb1)}
Vb2 nb2 0 {vdd*(1-bb2)}
Vb3 nb3 0 {vdd*(1-bb3)}
Vb4 nb4 0 {vdd*(1-bb4)}
Xb0 nb0 0 0 vdd_logic vdd_logic b0 sky130_fd_sc_hd__inv_1
Xb1 nb1 0 0 vdd_logic vdd_logic b1 sky130_fd_sc_hd__inv_1
Xb2 nb2 0 0 vdd_logic vdd_logic b2 sky130_fd_sc_hd__inv_1
Xb3 nb3 0 0 vdd_logic vdd_logic b3 sky130_fd_sc_hd__inv_1
Xb4 nb4 0 0 vdd_logic vdd_logic b4 sky130_fd_sc_hd__inv_1
Vti0 nti0 0 {vdd*(1-ti0)}
Vti1 nti1 0 {vdd*(1-ti1)}
Vti2 nti2 0 {vdd*(1-ti2)}
Vti3 nti3 0 {vdd*(1-ti3)}
Vti4 nti4 0 {vdd*(1-ti4)}
Vti5 nti5 0 {vdd*(1-ti5)}
Xti0 nti0 0 0 vdd_logic vdd_logic ti0 sky130_fd_sc_hd__inv_1
Xti1 nti1 0 0 vdd_logic vdd_logic ti1 sky130_fd_sc_hd__inv_1
Xti2 nti2 0 0 vdd_logic vdd_logic ti2 sky130_fd_sc_hd__inv_1
Xti3 nti3 0 0 vdd_logic vdd_logic ti3 sky130_fd_sc_hd__inv_1
Xti4 nti4 0 0 vdd_logic vdd_logic ti4 sky130_fd_sc_hd__inv_1
Xti5 nti5 0 0 vdd_logic vdd_logic ti5 sky130_fd_sc_hd__inv_1
Vtq0 ntq0 0 {vdd*(1-tq0)}
Vtq1 ntq1 0 {vdd*(1-tq1)}
Vtq2 ntq2 0 {vdd*(1-tq2)}
Vtq3 ntq3 0 {vdd*(1-tq3)}
Vtq4 ntq4 0 {vdd*(1-tq4)}
Vtq5 ntq5 0 {vdd*(1-tq5)}
Xtq0 ntq0 0 0 vdd_logic vdd_logic tq0 sky130_fd_sc_hd__inv_1
Xtq1 ntq1 0 0 vdd_logic vdd_logic tq1 sky130_fd_sc_hd__inv_1
Xtq2 ntq2 0 0 vdd_logic vdd_logic tq2 sky130_fd_sc_hd__inv_1
Xtq3 ntq3 0 0 vdd_logic vdd_logic tq3 sky130_fd_sc_hd__inv_1
Xtq4 ntq4 0 0 vdd_logic vdd_logic tq4 sky130_fd_sc_hd__inv_1
Xtq5 ntq5 0 0 vdd_logic vdd_logic tq5 sky130_fd_sc_hd__inv_1
Ven nen 0 0
Xen nen 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__inv_1

* Control voltage and varactor bias through 1 kohm
* The kicks on vctrl and vvar decay through these resistors, so the phase shift
* that a kick leaves is 2 pi K R q.
Vc vcsrc 0 {vc}
Rc vcsrc vctrl 1k
Vvar vvarsrc 0 {vvar_level}
Rvar vvarsrc vvar_pin 1k

* tail_short low, as in Lock, so the tail filters are in
Vtail_short tail_short 0 0

* Oscillator from the cell's ports, with vvar from its own source so that a kick
* there decays quickly, and probes on the tail mirrors' gates, written by the script
.include dut.spice

* Tank loads, an estimate for the divider, buffer and phase-order inputs and their wires
.param cload=79f
Clip ip 0 {cload}
Clin in 0 {cload}
Clqp qp 0 {cload}
Clqn qn 0 {cload}

* Start in the Q-lagging mode, as the oscillator bench does
.ic v(ip)=0.9006 v(in)=0.8994 v(qp)=0.9 v(qn)=0.9
Istart_p 0 qp pulse(0 0.6m 20p 1p 1p 30p 1)
Istart_n qn 0 pulse(0 0.6m 20p 1p 1p 30p 1)

* Charge kicks, or the cross-check's seeded noise currents, written by the script
.include kicks.spice

.options method=trap
.tran {tstep} {tstop} 0 {tstep}
.save v(ip) v(in) v(qp) v(qn) v(xqvco.xcorei.sw) v(xqvco.xcorei.cpl) v(xqvco.xcoreq.sw) v(xqvco.xcoreq.cpl) v(vctrl) v(vvar_pin) v(xqvco.xcorei.gp) v(bias_gate_sw) v(bias_gate_cpl) v(vdd) i(vmeter)

.control
set wr_singlescale
set wr_vecnames
run
wrdata isf_wave.txt v(ip) v(in) v(qp) v(qn) v(xqvco.xcorei.sw) v(xqvco.xcorei.cpl) v(xqvco.xcoreq.sw) v(xqvco.xcoreq.cpl) v(vctrl) v(vvar_pin) v(xqvco.xcorei.gp) v(bias_gate_sw) v(bias_gate_cpl)
meas tran supply_current avg i(Vmeter) from=20n to=30n
let qvco_power_mw = 1e3 * supply_current * v(vdd)[0]
echo "qvco_power_mw = $&qvco_power_mw"
.endc
.end
