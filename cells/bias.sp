* Constant-gm bias
.subckt bias vdd vss en ib_swi ib_cpli ib_swq ib_cplq ib_div ib_dum ib_bufd ib_bufi ib_bufq
+ ib_qord ib_pump vmid vvar vpump

* Junction areas are estimates for single-finger layout: ad=as=0.29*W, pd=ps=2*(W+0.29).

* Enable inverter
XMenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic only
XMenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic only

* Beta-multiplier core
XMn1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA, long for low lambda
XMn2 pg ng ns vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ K = 4 against Mn1
XRs ns vss vss sky130_fd_pr__res_high_po w=0.69 l=16.67 $ sets 10 uA at tt through gm = 1/Rs
XMp3 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, mirror reference
XMp4 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit

* Park the gates at the rails when disabled
XMoffp pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the PMOS off
XMoffn ng enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the NMOS off

* Start-up
* The kick pulls pg low until the core current turns the detector on.
XMsup start enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 uA pull-up
XMsdet start ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sinks 10 uA once the core runs
XMsclr start enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ start off when disabled
XMskick pg start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak kick limits the overshoot

* Cascode gate bias
XMcbn pc ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA
XMcbp pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak diode leaves the mirrors about 0.33 V of Vsd
XMcboff pc en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascodes off when disabled

* Cascoded 20 uA outputs
XMo1 d1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x unit
XMc1 ib_swi pc d1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode
XMo2 d2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x unit
XMc2 ib_cpli pc d2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode
XMo3 d3 pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x unit
XMc3 ib_swq pc d3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode
XMo4 d4 pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x unit
XMc4 ib_cplq pc d4 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode
XMo5 d5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x unit
XMc5 ib_div pc d5 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode
XMo6 d6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x unit
XMc6 ib_dum pc d6 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode
XMo7 d7 pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x unit
XMc7 ib_bufd pc d7 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode
XMo8 d8 pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x unit
XMc8 ib_bufi pc d8 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode
XMo9 d9 pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x unit
XMc9 ib_bufq pc d9 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode
XMo10 d10 pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x unit
XMc10 ib_qord pc d10 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode
XMo11 d11 pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x unit
XMc11 ib_pump pc d11 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode

* Supply divider of 16 equal segments
* The string is 200 kohm, so vmid has a 50 kohm source resistance.
* Move vpump to another tap by renaming the node on its isolation resistor.
XMdivp top enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ under 0.3 % of the string
XMdivn bottom en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the top switch
XRd16 top tap15 vss sky130_fd_pr__res_high_po w=0.69 l=25.4 $ 12.5 kohm unit
XRd15 tap15 tap14 vss sky130_fd_pr__res_high_po w=0.69 l=25.4 $ 12.5 kohm unit
XRd14 tap14 tap13 vss sky130_fd_pr__res_high_po w=0.69 l=25.4 $ 12.5 kohm unit
XRd13 tap13 tap12 vss sky130_fd_pr__res_high_po w=0.69 l=25.4 $ 12.5 kohm unit
XRd12 tap12 tap11 vss sky130_fd_pr__res_high_po w=0.69 l=25.4 $ 12.5 kohm unit
XRd11 tap11 tap10 vss sky130_fd_pr__res_high_po w=0.69 l=25.4 $ 12.5 kohm unit
XRd10 tap10 tap9 vss sky130_fd_pr__res_high_po w=0.69 l=25.4 $ 12.5 kohm unit
XRd9 tap9 vmid vss sky130_fd_pr__res_high_po w=0.69 l=25.4 $ 12.5 kohm unit
XRd8 vmid tap7 vss sky130_fd_pr__res_high_po w=0.69 l=25.4 $ 12.5 kohm unit
XRd7 tap7 tap6 vss sky130_fd_pr__res_high_po w=0.69 l=25.4 $ 12.5 kohm unit
XRd6 tap6 tap5 vss sky130_fd_pr__res_high_po w=0.69 l=25.4 $ 12.5 kohm unit
XRd5 tap5 tap4 vss sky130_fd_pr__res_high_po w=0.69 l=25.4 $ 12.5 kohm unit
XRd4 tap4 tap3 vss sky130_fd_pr__res_high_po w=0.69 l=25.4 $ 12.5 kohm unit
XRd3 tap3 tap2 vss sky130_fd_pr__res_high_po w=0.69 l=25.4 $ 12.5 kohm unit
XRd2 tap2 tap1 vss sky130_fd_pr__res_high_po w=0.69 l=25.4 $ 12.5 kohm unit
XRd1 tap1 bottom vss sky130_fd_pr__res_high_po w=0.69 l=25.4 $ 12.5 kohm unit

* Tap outputs
* The isolation resistors carry no DC current, so each output sits at its tap.
XRvpump tap4 vpump vss sky130_fd_pr__res_high_po w=0.69 l=25.4 $ VDD/4

* Varactor bias from its own string
* vvar sits at 0.672 of VDD, 0.31 V above vmid at tt, where the gain curves of ss and ff
* overlap across the whole lock window. The 40 pF holds vvar within a few mV while the
* varactor gates take their start-up charge. The string's time constant with it is about
* 0.32 us, so vvar is within about 13 mV of its value when the band search starts.
XMvarp vartop enb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ under 0.5 % of the string
XMvarn varbottom en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the top switch
XRv12 vartop var11 vss sky130_fd_pr__res_high_po w=0.69 l=6 $ 3 kohm unit
XRv11 var11 var10 vss sky130_fd_pr__res_high_po w=0.69 l=6 $ 3 kohm unit
XRv10 var10 var9 vss sky130_fd_pr__res_high_po w=0.69 l=6 $ 3 kohm unit
XRv9 var9 vvar vss sky130_fd_pr__res_high_po w=0.69 l=6 $ 3 kohm unit
XRv8 vvar var7 vss sky130_fd_pr__res_high_po w=0.69 l=6 $ 3 kohm unit
XRv7 var7 var6 vss sky130_fd_pr__res_high_po w=0.69 l=6 $ 3 kohm unit
XRv6 var6 var5 vss sky130_fd_pr__res_high_po w=0.69 l=6 $ 3 kohm unit
XRv5 var5 var4 vss sky130_fd_pr__res_high_po w=0.69 l=6 $ 3 kohm unit
XRv4 var4 var3 vss sky130_fd_pr__res_high_po w=0.69 l=6 $ 3 kohm unit
XRv3 var3 var2 vss sky130_fd_pr__res_high_po w=0.69 l=6 $ 3 kohm unit
XRv2 var2 var1 vss sky130_fd_pr__res_high_po w=0.69 l=6 $ 3 kohm unit
XRv1 var1 vartrim vss sky130_fd_pr__res_high_po w=0.69 l=6 $ 3 kohm unit
XRv0 vartrim varbottom vss sky130_fd_pr__res_high_po w=0.69 l=1 $ short segment lifts vvar from 2/3 to 0.672 of VDD
XCvar1 vvar vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ about 10 pF, one of four
XCvar2 vvar vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ about 10 pF, one of four
XCvar3 vvar vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ about 10 pF, one of four
XCvar4 vvar vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ about 10 pF, one of four

.ends bias
