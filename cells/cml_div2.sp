* CML divide-by-2
.subckt cml_div2 vdd vss ckp ckn outp outn ib en
* Junction areas and perimeters are layout estimates (ad=as=0.29*W, pd=ps=2*(W+0.29)).

* enable and bias
Xeninv_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic inverter
Xeninv_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x for balanced inverter
Xpass ib en nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes 20 uA with small drop
Xoff nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls tail gates low when off
Xdiode nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit of the tail mirror, 20 uA

* master latch, tracks while ckp is high
Xmtail mt nb vss vss sky130_fd_pr__nfet_01v8_lvt w=78 l=0.5 ad=22.62 as=22.62 pd=156.58 ps=156.58 $ 26 units, 600 uA at the working drain voltage
Xmckp ms ckp mt vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low Vt for headroom at the 0.9 V tank common mode
Xmckn mh ckn mt vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches the track side
Xmdp mn outn ms vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ track pair, inverted feedback, gm R about 2.5
Xmdn mp outp ms vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ track pair
Xmhp mn mp mh vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ hold pair, gm R about 2.5
Xmhn mp mn mh vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ hold pair
Xmrp vdd mp vss sky130_fd_pr__res_high_po w=0.69 l=1.22 $ 1.1 kohm, about 0.65 V swing
Xmrn vdd mn vss sky130_fd_pr__res_high_po w=0.69 l=1.22 $ matches the other load

* slave latch, tracks while ckn is high
Xstail st nb vss vss sky130_fd_pr__nfet_01v8_lvt w=78 l=0.5 ad=22.62 as=22.62 pd=156.58 ps=156.58 $ 26 units, 600 uA at the working drain voltage
Xsckn ss ckn st vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low Vt for headroom at the 0.9 V tank common mode
Xsckp sh ckp st vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches the track side
Xsdp outn mp ss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ track pair
Xsdn outp mn ss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ track pair
Xshp outn outp sh vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ hold pair, gm R about 2.5
Xshn outp outn sh vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ hold pair
Xsrp vdd outp vss sky130_fd_pr__res_high_po w=0.69 l=1.22 $ 1.1 kohm, about 0.65 V swing
Xsrn vdd outn vss sky130_fd_pr__res_high_po w=0.69 l=1.22 $ matches the other load

* internal wiring
Cwmp mp vss 2f $ wire estimate
Cwmn mn vss 2f $ wire estimate
Cwop outp vss 3f $ wire estimate
Cwon outn vss 3f $ wire estimate
.ends cml_div2
