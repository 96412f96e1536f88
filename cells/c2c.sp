* CML to CMOS clock buffer
.subckt c2c vdd vss inp inn swap ib en out
* Junction areas and perimeters are layout estimates (ad=as=0.29*W, pd=ps=2*(W+0.29)).

* enable and bias
Xeninv_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic inverter
Xeninv_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x for balanced inverter
Xpass ib en nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes 20 uA with small drop
Xoff nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls tail gate low when off
Xdiode nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit of the tail mirror, 20 uA
Xtail tail nb vss vss sky130_fd_pr__nfet_01v8_lvt w=75 l=0.5 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ 25 units, 500 uA

* pair select
Xswinv_n swapb swap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic inverter
Xswinv_p swapb swap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x for balanced inverter
Xselnorm snorm swapb tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low Vt, small drop under the input pair
Xselcross scross swap tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low Vt, small drop under the input pair

* input pairs into a mirror load
Xnormp x inp snorm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low Vt for headroom at the 0.9 V tank common mode
Xnormn y inn snorm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ normal pair
Xcrossp y inp scross vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ crossed pair, equal load on both inputs
Xcrossn x inn scross vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ crossed pair
Xmirrd x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ low Vt at its shortest length, holds x near 0.8 V at ss and -40 C
Xmirro y x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ matches the diode

* AC coupling into a self-biased inverter
Xcouple y z sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF, ten times the inverter gate
Xfeed w z vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kohm, corner near 150 MHz
Xsbn w z foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ biased at its own trip point
Xsbp w z vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2:1, trip point near mid-supply
Xfoot foot en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts the crossbar current when off

* output drivers
Xinv2n v w vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ light load on the biased stage
Xinv2p v w vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ same ratio
Xinv3n u v vss vss sky130_fd_pr__nfet_01v8 w=1.665 l=0.15 ad=0.4829 as=0.4829 pd=3.91 ps=3.91 $ stronger pull-down, sets the clkbuf_16 output duty
Xinv3p u v vdd vdd sky130_fd_pr__pfet_01v8 w=2.86 l=0.15 ad=0.8294 as=0.8294 pd=6.3 ps=6.3 $ weaker pull-up, sets the clkbuf_16 output duty
Xinv4n out u vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives clkbuf_16 input and wire
Xinv4p out u vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same ratio

* internal wiring
Cwy y vss 3f $ wire estimate
Cwz z vss 2f $ wire estimate
Cwout out vss 2f $ wire estimate
.ends c2c
