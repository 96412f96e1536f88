* Band and trim bank

.subckt bank outp outn b0 b1 b2 b3 b4 t0 t1 t2 t3 t4 t5 vdd vss

* Junction areas and perimeters are estimates (ad=as=0.29*W, pd=ps=2*(W+0.29)).
* A set bit removes its capacitor, so band 0 is the lowest frequency. The open
* switch has both its nodes pulled through the resistors to about 1 V, where the tank
* swing neither forward-biases its junctions nor turns it on, and its drain to gate
* voltage stays under the kit's 1.95 V. An NMOS follower on the band bit sets that
* level, and a mirrored sink of a few uA holds it so that leakage cannot pull it up.
* A cleared bit turns its switch on only once its switch nodes have fallen, and
* through the bias resistors alone that takes tens of ns. Small NMOS pull-downs, on with
* the switch, discharge them in a few ns. A set bit keeps part of its
* capacitance until its switch nodes have risen above the swing, so the resistors of
* bits 2 to 4 scale with their capacitors. The resistors hang on the follower, not on the
* band line, because from the band line they would load the logic's driver against the
* pull-downs and hold the bit clear.

* Fixed tank capacitance
XCf outp outn sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8 $ puts band 16 at vmid where it was before the trim cells took 46 fF

* Load bias of the followers
XQ nb vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1 uA; long so that it needs no reference
XM nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ the unit that each load mirrors

* Band bit 0
XC0p outp s0p sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24 $ 18 um2, one band step
XC0n outn s0n sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24 $ matches XC0p
XS0 s0p g0 s0n vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ branch Q near 40 when closed
XR0p s0p r0 vss sky130_fd_pr__res_high_po_0p35 l=50 $ 52 kOhm bias, light load on the tank
XR0n s0n r0 vss sky130_fd_pr__res_high_po_0p35 l=50 $ matches XR0p
XD0p s0p g0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharges the switch nodes in a few ns
XD0n s0n g0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XD0p
XI0p g0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate driver
XI0n g0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static gate driver
XF0 vdd b0 r0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower, puts the switch nodes near 1 V
XJ0n r0 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one unit of load, fixes the follower's level

* Band bit 1
XC1p outp s1p sky130_fd_pr__cap_mim_m3_1 w=6.00 l=6.00 $ 36 um2, 2 band steps
XC1n outn s1n sky130_fd_pr__cap_mim_m3_1 w=6.00 l=6.00 $ matches XC1p
XS1 s1p g1 s1n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ branch Q near 40 when closed
XR1p s1p r1 vss sky130_fd_pr__res_high_po_0p35 l=50 $ 52 kOhm bias, light load on the tank
XR1n s1n r1 vss sky130_fd_pr__res_high_po_0p35 l=50 $ matches XR1p
XD1p s1p g1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharges the switch nodes in a few ns
XD1n s1n g1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XD1p
XI1p g1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate driver
XI1n g1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static gate driver
XF1 vdd b1 r1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower, puts the switch nodes near 1 V
XJ1n r1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one unit of load, fixes the follower's level

* Band bit 2
XC2p outp s2p sky130_fd_pr__cap_mim_m3_1 w=8.49 l=8.49 $ 72 um2, 4 band steps
XC2n outn s2n sky130_fd_pr__cap_mim_m3_1 w=8.49 l=8.49 $ matches XC2p
XS2 s2p g2 s2n vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ branch Q near 40 when closed
XR2p s2p r2 vss sky130_fd_pr__res_high_po_0p35 l=25 $ 26 kOhm, about the release time of bit 4
XR2n s2n r2 vss sky130_fd_pr__res_high_po_0p35 l=25 $ matches XR2p
XD2p s2p g2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharges the switch nodes in a few ns
XD2n s2n g2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XD2p
XI2p g2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate driver
XI2n g2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static gate driver
XF2 vdd b2 r2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower, puts the switch nodes near 1 V
XJ2n r2 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one unit of load, fixes the follower's level

* Band bit 3
XC3p outp s3p sky130_fd_pr__cap_mim_m3_1 w=12.00 l=12.00 $ 144 um2, 8 band steps
XC3n outn s3n sky130_fd_pr__cap_mim_m3_1 w=12.00 l=12.00 $ matches XC3p
XS3 s3p g3 s3n vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ branch Q near 40 when closed
XR3p s3p r3 vss sky130_fd_pr__res_high_po_0p35 l=12.5 $ 13 kOhm, about the release time of bit 4
XR3n s3n r3 vss sky130_fd_pr__res_high_po_0p35 l=12.5 $ matches XR3p
XD3p s3p g3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharges the switch nodes in a few ns
XD3n s3n g3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XD3p
XI3p g3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the switch gate within 2 ns
XI3n g3 b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the switch gate within 2 ns
XF3 vdd b3 r3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower, charges the switch nodes within about 20 ns
XJ3n r3 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units, shortens the last part of the release

* Band bit 4
XC4p outp s4p sky130_fd_pr__cap_mim_m3_1 w=16.97 l=16.97 $ 288 um2, 16 band steps
XC4n outn s4n sky130_fd_pr__cap_mim_m3_1 w=16.97 l=16.97 $ matches XC4p
XS4 s4p g4 s4n vss sky130_fd_pr__nfet_01v8 w=192 l=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ branch Q near 40 when closed
XR4p s4p r4 vss sky130_fd_pr__res_high_po_0p35 l=6 $ 6.5 kOhm, releases the switch within about 20 ns
XR4n s4n r4 vss sky130_fd_pr__res_high_po_0p35 l=6 $ matches XR4p
XD4p s4p g4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharges the switch nodes in a few ns
XD4n s4n g4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XD4p
XI4p g4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the switch gate within 2 ns
XI4n g4 b4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the switch gate within 2 ns
XF4 vdd b4 r4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower, charges the switch nodes within about 20 ns
XJ4n r4 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eight units, shortens the last part of the release

* Trim units
* Bit k is 2^k trim cells on each side. A cell is a series MIM from the tank node to a
* back node, a shunt MIM from the back node to vss, and two varactor fingers from the
* bit line to the back node. The two MIMs divide the varactor's step to about a
* quarter fF a node, and their ratio holds over the kit's MIM corners. The back nodes
* sit at vdd/3, so a bit line at 0 or vdd puts the fingers at -0.6 V or +1.2 V, on the
* flat parts of C(V) either side of the transition, which the kit moves by 0.112 V
* between corners. A bit's cells share one back node, so each bit is written as one
* device of each kind: the MIMs as m identical units, with the kit's mult averaging
* their mismatch, and the fingers as the one multi-finger varactor that the layout
* draws and the extraction gives (m fingers, which the netlist match counts; the kit's
* vm form for mismatch is in doc/notes/bank-trim-mismatch.md).
* The unit sides differ slightly from bit to bit. They were set on the extracted bank,
* where a small bit's cells carry more wiring and bias resistor capacitance on their back
* node than the cells of bit 5 (Trim bit weights in the drawn bank). Without that wiring,
* this netlist gives bit 1 about 3 % more than its binary share.
XS0p outp m0p sky130_fd_pr__cap_mim_m3_1 w=1.56 l=1.56 m=1 mult=1 $ one series unit, with XH0p sets the step; each bit's sides come from the drawn bank
XH0p m0p vss sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51 m=1 mult=1 $ one shunt unit, balance the MIM corners against the varactor's
XV0p t0 m0p vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=2 $ 2 minimum fingers, two a cell
XS0n outn m0n sky130_fd_pr__cap_mim_m3_1 w=1.56 l=1.56 m=1 mult=1 $ matches XS0p
XH0n m0n vss sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51 m=1 mult=1 $ matches XH0p
XV0n t0 m0n vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=2 $ matches XV0p
XS1p outp m1p sky130_fd_pr__cap_mim_m3_1 w=1.54 l=1.54 m=2 mult=2 $ 2 series units, with XH1p sets the step
XH1p m1p vss sky130_fd_pr__cap_mim_m3_1 w=1.49 l=1.49 m=2 mult=2 $ 2 shunt units, balance the MIM corners against the varactor's
XV1p t1 m1p vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4 $ 4 minimum fingers, two a cell
XS1n outn m1n sky130_fd_pr__cap_mim_m3_1 w=1.54 l=1.54 m=2 mult=2 $ matches XS1p
XH1n m1n vss sky130_fd_pr__cap_mim_m3_1 w=1.49 l=1.49 m=2 mult=2 $ matches XH1p
XV1n t1 m1n vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4 $ matches XV1p
XS2p outp m2p sky130_fd_pr__cap_mim_m3_1 w=1.52 l=1.52 m=4 mult=4 $ 4 series units, with XH2p sets the step
XH2p m2p vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50 m=4 mult=4 $ 4 shunt units, balance the MIM corners against the varactor's
XV2p t2 m2p vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=8 $ 8 minimum fingers, two a cell
XS2n outn m2n sky130_fd_pr__cap_mim_m3_1 w=1.52 l=1.52 m=4 mult=4 $ matches XS2p
XH2n m2n vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50 m=4 mult=4 $ matches XH2p
XV2n t2 m2n vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=8 $ matches XV2p
XS3p outp m3p sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50 m=8 mult=8 $ 8 series units, with XH3p sets the step
XH3p m3p vss sky130_fd_pr__cap_mim_m3_1 w=1.49 l=1.49 m=8 mult=8 $ 8 shunt units, balance the MIM corners against the varactor's
XV3p t3 m3p vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=16 $ 16 minimum fingers, two a cell
XS3n outn m3n sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50 m=8 mult=8 $ matches XS3p
XH3n m3n vss sky130_fd_pr__cap_mim_m3_1 w=1.49 l=1.49 m=8 mult=8 $ matches XH3p
XV3n t3 m3n vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=16 $ matches XV3p
XS4p outp m4p sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50 m=16 mult=16 $ 16 series units, with XH4p sets the step
XH4p m4p vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50 m=16 mult=16 $ 16 shunt units, balance the MIM corners against the varactor's
XV4p t4 m4p vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=32 $ 32 minimum fingers, two a cell
XS4n outn m4n sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50 m=16 mult=16 $ matches XS4p
XH4n m4n vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50 m=16 mult=16 $ matches XH4p
XV4n t4 m4n vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=32 $ matches XV4p
XS5p outp m5p sky130_fd_pr__cap_mim_m3_1 w=1.49 l=1.49 m=32 mult=32 $ 32 series units, with XH5p sets the step
XH5p m5p vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50 m=32 mult=32 $ 32 shunt units, balance the MIM corners against the varactor's
XV5p t5 m5p vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=64 $ 64 minimum fingers, two a cell
XS5n outn m5n sky130_fd_pr__cap_mim_m3_1 w=1.49 l=1.49 m=32 mult=32 $ matches XS5p
XH5n m5n vss sky130_fd_pr__cap_mim_m3_1 w=1.50 l=1.50 m=32 mult=32 $ matches XH5p
XV5n t5 m5n vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=64 $ matches XV5p

* Trim back node bias
* Each bias resistor is written as the 12.5 um bars that are drawn in series, 25 um for each
* trim cell of its bit, so that its conductance scales with the bit (Trim bit weights and the
* back node resistors).
* As one device the model puts the whole body capacitance at the two ends, right at the
* back node, while in the bars most of it sits behind tens of kOhm.
XA vdd tmid vss sky130_fd_pr__res_high_po_0p35 l=200 $ with XZ, 6 uA from vdd
XZ tmid vss vss sky130_fd_pr__res_high_po_0p35 l=100 $ puts tmid at vdd/3

* Bit 0, 2 bars a side
XB0p_0 m0p bias0p_1 vss sky130_fd_pr__res_high_po_0p35 l=12.5 $ one drawn bar, 13 kOhm; two bars a trim cell
XB0p_1 bias0p_1 tmid vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB0n_0 m0n bias0n_1 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB0n_1 bias0n_1 tmid vss sky130_fd_pr__res_high_po_0p35 l=12.5

* Bit 1, 4 bars a side
XB1p_0 m1p bias1p_1 vss sky130_fd_pr__res_high_po_0p35 l=12.5 $ one drawn bar, 13 kOhm; two bars a trim cell
XB1p_1 bias1p_1 bias1p_2 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB1p_2 bias1p_2 bias1p_3 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB1p_3 bias1p_3 tmid vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB1n_0 m1n bias1n_1 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB1n_1 bias1n_1 bias1n_2 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB1n_2 bias1n_2 bias1n_3 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB1n_3 bias1n_3 tmid vss sky130_fd_pr__res_high_po_0p35 l=12.5

* Bit 2, 8 bars a side
XB2p_0 m2p bias2p_1 vss sky130_fd_pr__res_high_po_0p35 l=12.5 $ one drawn bar, 13 kOhm; two bars a trim cell
XB2p_1 bias2p_1 bias2p_2 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB2p_2 bias2p_2 bias2p_3 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB2p_3 bias2p_3 bias2p_4 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB2p_4 bias2p_4 bias2p_5 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB2p_5 bias2p_5 bias2p_6 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB2p_6 bias2p_6 bias2p_7 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB2p_7 bias2p_7 tmid vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB2n_0 m2n bias2n_1 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB2n_1 bias2n_1 bias2n_2 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB2n_2 bias2n_2 bias2n_3 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB2n_3 bias2n_3 bias2n_4 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB2n_4 bias2n_4 bias2n_5 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB2n_5 bias2n_5 bias2n_6 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB2n_6 bias2n_6 bias2n_7 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB2n_7 bias2n_7 tmid vss sky130_fd_pr__res_high_po_0p35 l=12.5

* Bit 3, 16 bars a side
XB3p_0 m3p bias3p_1 vss sky130_fd_pr__res_high_po_0p35 l=12.5 $ one drawn bar, 13 kOhm; two bars a trim cell
XB3p_1 bias3p_1 bias3p_2 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB3p_2 bias3p_2 bias3p_3 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB3p_3 bias3p_3 bias3p_4 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB3p_4 bias3p_4 bias3p_5 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB3p_5 bias3p_5 bias3p_6 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB3p_6 bias3p_6 bias3p_7 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB3p_7 bias3p_7 bias3p_8 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB3p_8 bias3p_8 bias3p_9 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB3p_9 bias3p_9 bias3p_10 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB3p_10 bias3p_10 bias3p_11 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB3p_11 bias3p_11 bias3p_12 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB3p_12 bias3p_12 bias3p_13 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB3p_13 bias3p_13 bias3p_14 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB3p_14 bias3p_14 bias3p_15 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB3p_15 bias3p_15 tmid vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB3n_0 m3n bias3n_1 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB3n_1 bias3n_1 bias3n_2 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB3n_2 bias3n_2 bias3n_3 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB3n_3 bias3n_3 bias3n_4 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB3n_4 bias3n_4 bias3n_5 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB3n_5 bias3n_5 bias3n_6 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB3n_6 bias3n_6 bias3n_7 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB3n_7 bias3n_7 bias3n_8 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB3n_8 bias3n_8 bias3n_9 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB3n_9 bias3n_9 bias3n_10 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB3n_10 bias3n_10 bias3n_11 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB3n_11 bias3n_11 bias3n_12 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB3n_12 bias3n_12 bias3n_13 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB3n_13 bias3n_13 bias3n_14 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB3n_14 bias3n_14 bias3n_15 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB3n_15 bias3n_15 tmid vss sky130_fd_pr__res_high_po_0p35 l=12.5

* Bit 4, 32 bars a side
XB4p_0 m4p bias4p_1 vss sky130_fd_pr__res_high_po_0p35 l=12.5 $ one drawn bar, 13 kOhm; two bars a trim cell
XB4p_1 bias4p_1 bias4p_2 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4p_2 bias4p_2 bias4p_3 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4p_3 bias4p_3 bias4p_4 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4p_4 bias4p_4 bias4p_5 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4p_5 bias4p_5 bias4p_6 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4p_6 bias4p_6 bias4p_7 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4p_7 bias4p_7 bias4p_8 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4p_8 bias4p_8 bias4p_9 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4p_9 bias4p_9 bias4p_10 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4p_10 bias4p_10 bias4p_11 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4p_11 bias4p_11 bias4p_12 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4p_12 bias4p_12 bias4p_13 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4p_13 bias4p_13 bias4p_14 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4p_14 bias4p_14 bias4p_15 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4p_15 bias4p_15 bias4p_16 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4p_16 bias4p_16 bias4p_17 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4p_17 bias4p_17 bias4p_18 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4p_18 bias4p_18 bias4p_19 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4p_19 bias4p_19 bias4p_20 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4p_20 bias4p_20 bias4p_21 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4p_21 bias4p_21 bias4p_22 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4p_22 bias4p_22 bias4p_23 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4p_23 bias4p_23 bias4p_24 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4p_24 bias4p_24 bias4p_25 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4p_25 bias4p_25 bias4p_26 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4p_26 bias4p_26 bias4p_27 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4p_27 bias4p_27 bias4p_28 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4p_28 bias4p_28 bias4p_29 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4p_29 bias4p_29 bias4p_30 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4p_30 bias4p_30 bias4p_31 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4p_31 bias4p_31 tmid vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4n_0 m4n bias4n_1 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4n_1 bias4n_1 bias4n_2 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4n_2 bias4n_2 bias4n_3 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4n_3 bias4n_3 bias4n_4 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4n_4 bias4n_4 bias4n_5 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4n_5 bias4n_5 bias4n_6 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4n_6 bias4n_6 bias4n_7 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4n_7 bias4n_7 bias4n_8 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4n_8 bias4n_8 bias4n_9 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4n_9 bias4n_9 bias4n_10 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4n_10 bias4n_10 bias4n_11 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4n_11 bias4n_11 bias4n_12 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4n_12 bias4n_12 bias4n_13 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4n_13 bias4n_13 bias4n_14 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4n_14 bias4n_14 bias4n_15 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4n_15 bias4n_15 bias4n_16 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4n_16 bias4n_16 bias4n_17 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4n_17 bias4n_17 bias4n_18 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4n_18 bias4n_18 bias4n_19 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4n_19 bias4n_19 bias4n_20 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4n_20 bias4n_20 bias4n_21 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4n_21 bias4n_21 bias4n_22 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4n_22 bias4n_22 bias4n_23 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4n_23 bias4n_23 bias4n_24 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4n_24 bias4n_24 bias4n_25 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4n_25 bias4n_25 bias4n_26 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4n_26 bias4n_26 bias4n_27 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4n_27 bias4n_27 bias4n_28 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4n_28 bias4n_28 bias4n_29 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4n_29 bias4n_29 bias4n_30 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4n_30 bias4n_30 bias4n_31 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB4n_31 bias4n_31 tmid vss sky130_fd_pr__res_high_po_0p35 l=12.5

* Bit 5, 64 bars a side
XB5p_0 m5p bias5p_1 vss sky130_fd_pr__res_high_po_0p35 l=12.5 $ one drawn bar, 13 kOhm; two bars a trim cell
XB5p_1 bias5p_1 bias5p_2 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_2 bias5p_2 bias5p_3 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_3 bias5p_3 bias5p_4 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_4 bias5p_4 bias5p_5 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_5 bias5p_5 bias5p_6 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_6 bias5p_6 bias5p_7 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_7 bias5p_7 bias5p_8 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_8 bias5p_8 bias5p_9 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_9 bias5p_9 bias5p_10 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_10 bias5p_10 bias5p_11 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_11 bias5p_11 bias5p_12 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_12 bias5p_12 bias5p_13 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_13 bias5p_13 bias5p_14 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_14 bias5p_14 bias5p_15 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_15 bias5p_15 bias5p_16 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_16 bias5p_16 bias5p_17 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_17 bias5p_17 bias5p_18 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_18 bias5p_18 bias5p_19 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_19 bias5p_19 bias5p_20 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_20 bias5p_20 bias5p_21 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_21 bias5p_21 bias5p_22 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_22 bias5p_22 bias5p_23 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_23 bias5p_23 bias5p_24 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_24 bias5p_24 bias5p_25 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_25 bias5p_25 bias5p_26 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_26 bias5p_26 bias5p_27 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_27 bias5p_27 bias5p_28 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_28 bias5p_28 bias5p_29 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_29 bias5p_29 bias5p_30 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_30 bias5p_30 bias5p_31 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_31 bias5p_31 bias5p_32 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_32 bias5p_32 bias5p_33 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_33 bias5p_33 bias5p_34 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_34 bias5p_34 bias5p_35 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_35 bias5p_35 bias5p_36 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_36 bias5p_36 bias5p_37 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_37 bias5p_37 bias5p_38 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_38 bias5p_38 bias5p_39 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_39 bias5p_39 bias5p_40 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_40 bias5p_40 bias5p_41 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_41 bias5p_41 bias5p_42 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_42 bias5p_42 bias5p_43 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_43 bias5p_43 bias5p_44 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_44 bias5p_44 bias5p_45 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_45 bias5p_45 bias5p_46 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_46 bias5p_46 bias5p_47 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_47 bias5p_47 bias5p_48 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_48 bias5p_48 bias5p_49 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_49 bias5p_49 bias5p_50 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_50 bias5p_50 bias5p_51 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_51 bias5p_51 bias5p_52 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_52 bias5p_52 bias5p_53 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_53 bias5p_53 bias5p_54 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_54 bias5p_54 bias5p_55 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_55 bias5p_55 bias5p_56 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_56 bias5p_56 bias5p_57 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_57 bias5p_57 bias5p_58 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_58 bias5p_58 bias5p_59 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_59 bias5p_59 bias5p_60 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_60 bias5p_60 bias5p_61 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_61 bias5p_61 bias5p_62 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_62 bias5p_62 bias5p_63 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5p_63 bias5p_63 tmid vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_0 m5n bias5n_1 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_1 bias5n_1 bias5n_2 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_2 bias5n_2 bias5n_3 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_3 bias5n_3 bias5n_4 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_4 bias5n_4 bias5n_5 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_5 bias5n_5 bias5n_6 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_6 bias5n_6 bias5n_7 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_7 bias5n_7 bias5n_8 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_8 bias5n_8 bias5n_9 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_9 bias5n_9 bias5n_10 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_10 bias5n_10 bias5n_11 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_11 bias5n_11 bias5n_12 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_12 bias5n_12 bias5n_13 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_13 bias5n_13 bias5n_14 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_14 bias5n_14 bias5n_15 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_15 bias5n_15 bias5n_16 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_16 bias5n_16 bias5n_17 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_17 bias5n_17 bias5n_18 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_18 bias5n_18 bias5n_19 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_19 bias5n_19 bias5n_20 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_20 bias5n_20 bias5n_21 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_21 bias5n_21 bias5n_22 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_22 bias5n_22 bias5n_23 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_23 bias5n_23 bias5n_24 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_24 bias5n_24 bias5n_25 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_25 bias5n_25 bias5n_26 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_26 bias5n_26 bias5n_27 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_27 bias5n_27 bias5n_28 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_28 bias5n_28 bias5n_29 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_29 bias5n_29 bias5n_30 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_30 bias5n_30 bias5n_31 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_31 bias5n_31 bias5n_32 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_32 bias5n_32 bias5n_33 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_33 bias5n_33 bias5n_34 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_34 bias5n_34 bias5n_35 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_35 bias5n_35 bias5n_36 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_36 bias5n_36 bias5n_37 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_37 bias5n_37 bias5n_38 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_38 bias5n_38 bias5n_39 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_39 bias5n_39 bias5n_40 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_40 bias5n_40 bias5n_41 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_41 bias5n_41 bias5n_42 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_42 bias5n_42 bias5n_43 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_43 bias5n_43 bias5n_44 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_44 bias5n_44 bias5n_45 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_45 bias5n_45 bias5n_46 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_46 bias5n_46 bias5n_47 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_47 bias5n_47 bias5n_48 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_48 bias5n_48 bias5n_49 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_49 bias5n_49 bias5n_50 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_50 bias5n_50 bias5n_51 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_51 bias5n_51 bias5n_52 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_52 bias5n_52 bias5n_53 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_53 bias5n_53 bias5n_54 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_54 bias5n_54 bias5n_55 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_55 bias5n_55 bias5n_56 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_56 bias5n_56 bias5n_57 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_57 bias5n_57 bias5n_58 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_58 bias5n_58 bias5n_59 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_59 bias5n_59 bias5n_60 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_60 bias5n_60 bias5n_61 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_61 bias5n_61 bias5n_62 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_62 bias5n_62 bias5n_63 vss sky130_fd_pr__res_high_po_0p35 l=12.5
XB5n_63 bias5n_63 tmid vss sky130_fd_pr__res_high_po_0p35 l=12.5

.ends bank
