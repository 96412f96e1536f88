* Bias line and vvar noise as frequency noise of the QVCO
.include header.spice
.include cells.spice

* The script sets the band, vctrl and the sensitivities to each tail gate and to vvar (Hz/pV)
.param band=16 vc=0.9 trimi=0 trimq=0
.param gain_sw=1 gain_cpl=1 gain_vvar=1
.options sparse

V1 vdd 0 {vdd}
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

Vc vctrl 0 {vc}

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

Vtail_short tail_short 0 0

* Oscillator at its DC point, which sets the tail mirrors' bias, with probes on the
* mirrors' gates, written by the script
.include dut.spice

* Frequency noise: the gates' and vvar's noise weighted by their sensitivities
Vin s0 0 dc 0 ac 1
Esi s1 s0 bias_gate_sw 0 {gain_sw}
Eci s2 s1 bias_gate_cpl 0 {gain_cpl}
Esq s3 s2 bias_gate_swq 0 {gain_sw}
Ecq s4 s3 bias_gate_cplq 0 {gain_cpl}
Evar s5 s4 vvar 0 {gain_vvar}

.control
set wr_singlescale
set wr_vecnames
noise v(s5) Vin dec 5 1k 1g
setplot noise1
wrdata bias_noise.txt all
.endc
.end
