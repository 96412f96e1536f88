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

* input pairs into resistor loads
Xnormp x inp snorm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low Vt for headroom at the 0.9 V tank common mode
Xnormn y inn snorm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ normal pair
Xcrossp y inp scross vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ crossed pair, equal load on both inputs
Xcrossn x inn scross vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ crossed pair
Xloadx vdd x vss sky130_fd_pr__res_high_po w=1 l=4.7 $ about 2.2 kohm, equal load on both sides of the pair
Xloady vdd y vss sky130_fd_pr__res_high_po w=1 l=4.7 $ 1.1 V swing at tt, and no headroom taken at ss and -40 C

* AC coupling into a self-biased inverter
Xcouple y z sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 215 fF, four times the biased inverter's gate, so z keeps most of y's swing
Xfeed w z vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kohm, corner near 70 MHz
Xsbn w z foot vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ low Vt, so the stage keeps its gain at ss and -40 C, where the standard devices are near threshold at the trip point
Xsbp w z vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low Vt at the kit's shortest length, trip point near mid-supply
Xfoot foot en vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cuts the crossbar current when off, twice the NMOS above it

* second self-biased stage, AC-coupled, so it slices w at w's own mean and the first
* stage's trip point, which mismatch moves, no longer sets the duty
Xcouple2 w z2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 215 fF, as the first stage's, so z2 keeps most of w's swing
Xfeed2 v z2 vss sky130_fd_pr__res_high_po w=0.35 l=10 $ 11 kohm, half the first stage's, so z2 settles within the duty bench's 16 ns at ss
Xinv2n v z2 foot2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the first stage, which keeps its gain at ss and -40 C
Xfoot2 foot2 en vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as the first stage's foot, and cuts the crossbar current when off
Xinv2p v z2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as the first stage's PMOS

* predriver, AC-coupled and self-biased, so it slices v at v's own mean
Xcouple3 v z3 sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ about 175 fF, three times the predriver's gate, a lighter load on the weak second stage
Xfeed3 u z3 vss sky130_fd_pr__res_high_po w=0.35 l=10 $ 11 kohm, settles with z2
Xinv3n u z3 foot3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fan-out 3.7 into the driver
Xinv3p u z3 vdd vdd sky130_fd_pr__pfet_01v8 w=20.3 l=0.15 ad=5.89 as=5.89 pd=41.18 ps=41.18 $ 3.4:1, a weaker pull-up than the driver's, which lengthens the output's high time; the two ratios together centre the duty
Xfoot3 foot3 en vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ four times the NMOS above it, cuts the crossbar current when off
Xup3 u en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ holds u and z3 high when off, so the driver rests low

* output driver
Xinv4n out u vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ drives 100 fF of wire and a clkbuf_16 input rail to rail at 3.2 GHz
Xinv4p out u vdd vdd sky130_fd_pr__pfet_01v8 w=78 l=0.15 ad=22.62 as=22.62 pd=156.58 ps=156.58 $ 4.3:1, with the predriver's 3.4:1 centres the output duty over tt, ss and ff and at ss and -40 C

* internal wiring
Cwy y vss 3f $ wire estimate
Cwz z vss 2f $ wire estimate
Cwz2 z2 vss 2f $ wire estimate
Cwz3 z3 vss 2f $ wire estimate
Cwout out vss 2f $ wire estimate
.ends c2c
