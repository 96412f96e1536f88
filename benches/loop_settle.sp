HIMQO settling run with behavioural oscillator and dividers
.include header.spice
.include cells.spice
.include preset.spice

* Supplies
Vdd vdd 0 {vdd}
Vref_supply vdd_ref 0 {vdd}

* Reference through kit inverters
Vref_source ref_source 0 pulse(0 {vdd} {ref_delay_ns*1n} 60p 60p 4.94n 10n)
Xref1 ref_source 0 0 vdd_ref vdd_ref ref_b sky130_fd_sc_hd__inv_2
Xref2 ref_b 0 0 vdd_ref vdd_ref ref sky130_fd_sc_hd__inv_4

* Register outputs held at the preset codes
Ven en 0 {vdd}
Vpreset preset 0 0
Vicp0 icp0 0 {icp0}
Vicp1 icp1 0 {icp1}
Vicp2 icp2 0 {icp2}

* Bias, phase detector, pump and filter on transistors
Xbias vdd 0 en ib_swi ib_cpli ib_swq ib_cplq ib_div ib_dum ib_bufd ib_bufi ib_bufq ib_qord
+ ib_pump vmid vvar vpump bias
Xpfd vdd 0 ref fb up upb dn dnb pfd
Xpump vdd 0 up upb dn dnb ib_pump icp0 icp1 icp2 preset vmid vpump vctrl vlo vhi pump
Xlpf vctrl 0 lpf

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

* Oscillator and divider, behavioural, fitted to the parameter run
* The excess phase of fb is integrated apart from its 100 MHz carrier, in
* reference cycles, so edges keep picosecond resolution over microseconds.
Cvaractor vctrl 0 {vctrl_cap_pf*1p}
Gexcess 0 excess cur = ({f_preset_ghz*1e9} + {kvco_mhz_per_v*1e6}*(v(vctrl) - {vctrl}) - 3.2e9)/32
Cexcess excess 0 1
Rexcess excess 0 1e15
Bfb fb_ideal 0 v = {vdd}*(0.5 + 0.5*tanh(40*sin(2*pi*(1e8*time - {fb_delay_ns*0.1} + v(excess)))))
Xfb1 fb_ideal 0 0 vdd vdd fb_b sky130_fd_sc_hd__inv_1
Xfb2 fb_b 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2

.ic v(vctrl)={vctrl} v(xlpf.zero)={vctrl} v(excess)=0
.tran 10p {tstop_ns*1n} 0 40p
.save v(ref) v(fb) v(vctrl)
.options method=trap

.control
set wr_singlescale
set wr_vecnames
run
wrdata settle.txt v(ref) v(fb) v(vctrl)
.endc
.end
