* Pump noise current into vctrl with its sources on
.include header.spice
.include cells.spice

.param vc=0.9
.options sparse

Vdd vdd 0 {vdd}
* Pump bias filters engaged, as after Lock
Vtail_short tail_short 0 0
Ven en 0 {vdd}
Vpreset preset 0 0
Vicp0 icp0 0 {vdd}
Vicp1 icp1 0 {vdd}
Vicp2 icp2 0 0

* Detector outputs held, UP on first; the control block turns DN on in its place
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}

Xbias vdd 0 en ib_swi ib_cpli ib_swq ib_cplq ib_div ib_dum ib_bufd ib_bufi ib_bufq ib_qord
+ ib_pump vmid vvar vpump bias
Xpump vdd 0 up upb dn dnb ib_pump icp0 icp1 icp2 preset vmid vpump vctrl vlo vhi tail_short pump

* vctrl held at the lock level through a noiseless 1 ohm, whose voltage is the current
Rhold vctrl hold 1 noisy=0
Vhold hold 0 dc {vc} ac 1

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


.csparam vdd_level={vdd}

.control
set wr_singlescale
set wr_vecnames
noise v(vctrl,hold) Vhold dec 5 1k 1g
setplot noise1
wrdata pump_up_noise.txt all
alter vup dc=0
alter vupb dc=$&vdd_level
alter vdn dc=$&vdd_level
alter vdnb dc=0
noise v(vctrl,hold) Vhold dec 5 1k 1g
setplot noise3
wrdata pump_dn_noise.txt all
.endc
.end
