HIMQO settling run with behavioural oscillator and dividers
.include header.spice
.include cells.spice
.include preset.spice

* Supplies
Vdd vdd 0 {vdd}
* Pump bias filters shorted, as before Lock
Vtail_short tail_short 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vref_supply vdd_ref 0 {vdd}

* Reference through kit inverters
Vref_source ref_source 0 pulse(0 {vdd} {ref_delay_ns*1n} 60p 60p 4.94n 10n)
Xref1 ref_source 0 0 vdd_ref vdd_ref ref_b sky130_fd_sc_hd__inv_2
Xref2 ref_b 0 0 vdd_ref vdd_ref ref sky130_fd_sc_hd__inv_4

* Register outputs from kit inverters, as the logic drives them
Ven nen 0 0
Xen nen 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__inv_1
Vicp0 nicp0 0 {vdd-icp0}
Vicp1 nicp1 0 {vdd-icp1}
Vicp2 nicp2 0 {vdd-icp2}
Xicp0 nicp0 0 0 vdd_logic vdd_logic icp0 sky130_fd_sc_hd__inv_1
Xicp1 nicp1 0 0 vdd_logic vdd_logic icp1 sky130_fd_sc_hd__inv_1
Xicp2 nicp2 0 0 vdd_logic vdd_logic icp2 sky130_fd_sc_hd__inv_1
Vpreset npreset 0 {vdd}
Xpreset npreset 0 0 vdd_logic vdd_logic preset sky130_fd_sc_hd__inv_1

* Bias, phase detector, pump and filter on transistors
Xbias vdd 0 en ib_swi ib_cpli ib_swq ib_cplq ib_div ib_dum ib_bufd ib_bufi ib_bufq ib_qord
+ ib_pump vmid vvar vpump bias
Xpfd vdd 0 ref fb up upb dn dnb pfd
Xpump vdd 0 up upb dn dnb ib_pump icp0 icp1 icp2 preset vmid vpump vctrl vlo vhi tail_short pump
Xlpf vctrl 0 lpf

* Wire estimates on the nets between blocks, as in the PLL
Cw_vctrl vctrl 0 20f
Cw_up up 0 5f
Cw_upb upb 0 5f
Cw_dn dn 0 5f
Cw_dnb dnb 0 5f

* Loads of the unused bias outputs, as the blocks' diodes
XDswi ib_swi ib_swi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDcpli ib_cpli ib_cpli 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDswq ib_swq ib_swq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDcplq ib_cplq ib_cplq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDdiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDdum ib_dum ib_dum 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDbufd ib_bufd ib_bufd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDbufi ib_bufi ib_bufi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDbufq ib_bufq ib_bufq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDqord ib_qord ib_qord 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Oscillator and divider, behavioural, fitted at this corner
* f(vctrl) = f0 + f1 (v - vmid_fit) + f2 (v - vmid_fit)^2 comes from the
* oscillator bench at the preset band. The excess phase over 3.2 GHz is
* integrated in reference cycles, apart from the 100 MHz carrier, so edges keep
* picosecond resolution over microseconds.
Cvaractor vctrl 0 {vctrl_cap_pf*1p}
Gexcess 0 excess cur = ({f0} + {f1}*(v(vctrl) - {vmid_fit}) + {f2}*(v(vctrl) - {vmid_fit})^2 - 3.2e9)/32
Cexcess excess 0 1
Rexcess excess 0 1e15

* Delay the divided phase by the divider's delay from tank to fb
* The buffered line is matched at both ends, so its far end is half the excess phase.
Ebuffer excess_buffer 0 excess 0 1
Rsend excess_buffer excess_line 1k
Tdivider excess_line 0 excess_delayed 0 z0=1k td={div_delay_ns*1n}
Rterminate excess_delayed 0 1k
* Clock the divide-by-8 on transistors, so that fb comes through its own output
* buffer into its load. Its clock-to-fb delay is taken out of the line above, and
* the reset is released half a clock before the edge that makes fb's first rise.
Bck ck_ideal 0 v = {vdd}*(0.5 + 0.5*tanh(40*sin(2*pi*8*(1e8*time - {fb_delay_ns*0.1} + 2*v(excess_delayed)))))
Xck1 ck_ideal 0 0 vdd_logic vdd_logic ck_b sky130_fd_sc_hd__inv_1
Xck2 ck_b 0 0 vdd_logic vdd_logic ck_800 sky130_fd_sc_hd__inv_2
Vrst nrst 0 pwl(0 {vdd} {rst_release_ns*1n} {vdd} {rst_release_ns*1n+50p} 0)
Xrst nrst 0 0 vdd_logic vdd_logic rst_n sky130_fd_sc_hd__inv_1
Xdiv8 vdd_logic 0 ck_800 rst_n fb ph0 ph1 ph2 ph3 div8
Cw_fb fb 0 5f
Cfb fb 0 5f
Cph0 ph0 0 3f
Cph1 ph1 0 3f
Cph2 ph2 0 3f
Cph3 ph3 0 3f
.ic v(vctrl)={vctrl} v(xlpf.zero)={vctrl} v(excess)=0
* The divide-by-8's clock edges need steps of at most 20 ps. At 40 ps the fb edge jumped
* by up to 30 ps from one cycle to the next (spread 33 ps at tt against 0.3 ps at 20 ps).
.tran 5p {tstop_ns*1n} 0 20p
.save v(ref) v(fb) v(vctrl)
.options method=trap

.control
set wr_singlescale
set wr_vecnames
run
wrdata settle.txt v(ref) v(fb) v(vctrl)
.endc
.end
