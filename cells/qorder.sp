* Quadrature order detector
.subckt qorder vdd vss ip in qp qn en q_lags ib
* Junction areas and perimeters are layout estimates (ad=as=0.29*W, pd=ps=2*(W+0.29)).

* enable and bias
Xeninv_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic inverter
Xeninv_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for balanced inverter
Xpass ib en nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes 20 uA with small drop
Xoff nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls tail gates low when off
Xdiode nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit of the tail mirror, 20 uA

* I samples Q, master tracks while I is low
Ximtail imt nb vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 6 units, 120 uA
Ximct ims in imt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt for the 0.9 V tank common mode
Ximch imh ip imt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the track side
Ximdp imn qp ims vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ track pair, low Vt for tank-level data
Ximdn imp qn ims vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ track pair
Ximhp imn imp imh vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hold pair, gm R about 2
Ximhn imp imn imh vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hold pair
Ximrp vdd imp vss sky130_fd_pr__res_high_po w=0.69 l=5.9 $ 3.3 kohm, 0.4 V swing at 120 uA
Ximrn vdd imn vss sky130_fd_pr__res_high_po w=0.69 l=5.9 $ matches the other load

* I samples Q, slave tracks while I is high
Xistail ist nb vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ as in the first latch
Xisct iss ip ist vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as in the first latch
Xisch ish in ist vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as in the first latch
Xisdp qat_in imp iss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as in the first latch
Xisdn qat_ip imn iss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as in the first latch
Xishp qat_in qat_ip ish vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as in the first latch
Xishn qat_ip qat_in ish vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as in the first latch
Xisrp vdd qat_ip vss sky130_fd_pr__res_high_po w=0.69 l=5.9 $ as in the first latch
Xisrn vdd qat_in vss sky130_fd_pr__res_high_po w=0.69 l=5.9 $ as in the first latch

* Q samples I, master tracks while Q is low
Xqmtail qmt nb vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ as in the first latch
Xqmct qms qn qmt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as in the first latch
Xqmch qmh qp qmt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as in the first latch
Xqmdp qmn ip qms vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as in the first latch
Xqmdn qmp in qms vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as in the first latch
Xqmhp qmn qmp qmh vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as in the first latch
Xqmhn qmp qmn qmh vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as in the first latch
Xqmrp vdd qmp vss sky130_fd_pr__res_high_po w=0.69 l=5.9 $ as in the first latch
Xqmrn vdd qmn vss sky130_fd_pr__res_high_po w=0.69 l=5.9 $ as in the first latch

* Q samples I, slave tracks while Q is high
Xqstail qst nb vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ as in the first latch
Xqsct qss qp qst vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as in the first latch
Xqsch qsh qn qst vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as in the first latch
Xqsdp iat_qn qmp qss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as in the first latch
Xqsdn iat_qp qmn qss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as in the first latch
Xqshp iat_qn iat_qp qsh vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as in the first latch
Xqshn iat_qp iat_qn qsh vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as in the first latch
Xqsrp vdd iat_qp vss sky130_fd_pr__res_high_po w=0.69 l=5.9 $ as in the first latch
Xqsrn vdd iat_qn vss sky130_fd_pr__res_high_po w=0.69 l=5.9 $ as in the first latch

* comparator on both samples, y falls when Q lags
Xctail1 ct1 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one unit, 20 uA
Xctail2 ct2 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one unit, 20 uA
Xciq y iat_qp ct1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ I high at the Q edge pulls y down
Xciqb x iat_qn ct1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same size
Xcqi y qat_in ct2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Q low at the I edge pulls y down
Xcqib x qat_ip ct2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same size
Xcmd x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vt mirror, near 0.6 V at 20 uA
Xcmo y x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the diode

* output
Xoutn q_lags y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic inverter
Xoutp q_lags y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for balanced inverter
.ends qorder
