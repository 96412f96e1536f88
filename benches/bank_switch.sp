* Band switch levels and the release of bit 4
* Read with python3 scripts/bank_switch.py FOLDER after tclsh scripts/runbench.tcl bank_switch CORNER
.include header.spice
.include cells.spice
.param vc={vdd-0.45} trimi=0 trimq=0 tset=30n tstop=130n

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
* Control voltage at the top of the pump's window, through 1 kOhm
Vc vcsrc 0 {vc}
XRc vcsrc vctrl 0 sky130_fd_pr__res_high_po_0p69 l=2
XCc2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Vcmeter vctrl vctrl_core 0

* Band 15, then bit 4 set at tset (band 31)
Vb0 nb0 0 0
Vb1 nb1 0 0
Vb2 nb2 0 0
Vb3 nb3 0 0
Vb4 nb4 0 pwl(0 {vdd} {tset} {vdd} {tset+0.1n} 0)
Xb0 nb0 0 0 vdd_logic vdd_logic b0 sky130_fd_sc_hd__inv_1
Xb1 nb1 0 0 vdd_logic vdd_logic b1 sky130_fd_sc_hd__inv_1
Xb2 nb2 0 0 vdd_logic vdd_logic b2 sky130_fd_sc_hd__inv_1
Xb3 nb3 0 0 vdd_logic vdd_logic b3 sky130_fd_sc_hd__inv_1
Xb4 nb4 0 0 vdd_logic vdd_logic b4 sky130_fd_sc_hd__inv_1

* Trim codes and enable from kit inverters
.param ti0={floor(trimi/1)-2*floor(trimi/2)} ti1={floor(trimi/2)-2*floor(trimi/4)}
.param ti2={floor(trimi/4)-2*floor(trimi/8)} ti3={floor(trimi/8)-2*floor(trimi/16)}
.param ti4={floor(trimi/16)-2*floor(trimi/32)} ti5={floor(trimi/32)-2*floor(trimi/64)}
.param tq0={floor(trimq/1)-2*floor(trimq/2)} tq1={floor(trimq/2)-2*floor(trimq/4)}
.param tq2={floor(trimq/4)-2*floor(trimq/8)} tq3={floor(trimq/8)-2*floor(trimq/16)}
.param tq4={floor(trimq/16)-2*floor(trimq/32)} tq5={floor(trimq/32)-2*floor(trimq/64)}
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

* tail_short high shorts the tail filters, as before Lock. With the filters in, the
* tail gates ride up by about 16 mV as the oscillation starts and return with a time
* constant of 0.8 us, longer than the run.
Vtail_short tail_short 0 {vdd}

* Oscillator and its tank loads
Xqvco vddq 0 ip in qp qn vctrl_core vvar b0 b1 b2 b3 b4 ti0 ti1 ti2 ti3 ti4 ti5 tq0 tq1 tq2 tq3 tq4 tq5
+ ib_swi ib_cpli ib_swq ib_cplq en tail_short qvco
.param cload=79f
Clip ip 0 {cload}
Clin in 0 {cload}
Clqp qp 0 {cload}
Clqn qn 0 {cload}
* Start in the Q-lagging mode
.ic v(ip)=0.9006 v(in)=0.8994 v(qp)=0.9 v(qn)=0.9
Ikick_p 0 qp pulse(0 0.6m 20p 1p 1p 30p 1)
Ikick_n qn 0 pulse(0 0.6m 20p 1p 1p 30p 1)

.options method=trap
.tran 3p {tstop} 0 3p
* Keep the tank and bank I's switch nodes
.save v(ip) v(in) i(vmeter)
+ v(xqvco.xbanki.s0p) v(xqvco.xbanki.s0n) v(xqvco.xbanki.g0)
+ v(xqvco.xbanki.s1p) v(xqvco.xbanki.s1n) v(xqvco.xbanki.g1)
+ v(xqvco.xbanki.s2p) v(xqvco.xbanki.s2n) v(xqvco.xbanki.g2)
+ v(xqvco.xbanki.s3p) v(xqvco.xbanki.s3n) v(xqvco.xbanki.g3)
+ v(xqvco.xbanki.s4p) v(xqvco.xbanki.s4n) v(xqvco.xbanki.g4)
+ v(xqvco.xbanki.r4)

.control
run
wrdata bank_switch_wave.txt v(ip) v(in) v(xqvco.xbanki.s0p) v(xqvco.xbanki.s0n) v(xqvco.xbanki.g0) v(xqvco.xbanki.s1p) v(xqvco.xbanki.s1n) v(xqvco.xbanki.g1) v(xqvco.xbanki.s2p) v(xqvco.xbanki.s2n) v(xqvco.xbanki.g2) v(xqvco.xbanki.s3p) v(xqvco.xbanki.s3n) v(xqvco.xbanki.g3) v(xqvco.xbanki.s4p) v(xqvco.xbanki.s4n) v(xqvco.xbanki.g4) v(xqvco.xbanki.r4) i(vmeter)
.endc
.end
