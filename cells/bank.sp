* Band and trim bank
.subckt bank outp outn b0 b1 b2 b3 b4 t0 t1 t2 t3 t4 vdd vss

* Junction areas and perimeters are estimates (ad=as=0.29*W, pd=ps=2*(W+0.29)).
* A set bit removes its capacitor, so band 0 is the lowest frequency. The open
* switch has both its nodes pulled to vdd through the resistors so that the tank swing
* cannot forward-bias its junctions.
* A cleared bit turns its switch on only once its switch nodes have fallen from vdd, and
* through the bias resistors alone that takes tens of ns. Small NMOS pull-downs, on with
* the switch, discharge them in a few ns. A set bit keeps part of its
* capacitance until its switch nodes have risen above the swing, so the resistors of
* bits 2 to 4 scale with their capacitors. The resistors hang on a local inverter,
* because from the band line they would load the logic's driver against the pull-downs
* and hold the bit clear.

* Fixed tank capacitance
XCf outp outn sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6 $ puts 3.2 GHz near band 16 at vmid with the extracted bank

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
XJ0p r0 g0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local bias level, keeps the resistor current off the band line
XJ0n r0 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ local bias level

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
XJ1p r1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local bias level, keeps the resistor current off the band line
XJ1n r1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ local bias level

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
XJ2p r2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local bias level, keeps the resistor current off the band line
XJ2n r2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ local bias level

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
XJ3p r3 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ local bias level, well below the resistors
XJ3n r3 g3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local bias level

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
XJ4p r4 g4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ local bias level, well below the resistors
XJ4n r4 g4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ local bias level

* Trim units
* Each unit is four minimum varactors behind a 4 um2 MIM, with the node between them held
* at vdd. A set trim bit takes the varactors from depletion to zero bias, and the series
* MIM divides the change, because a bare minimum varactor, fully switched, moved the I/Q
* phase by 2.2 degrees a code. Each varactor is m separate fingers as drawn, because each
* finger carries its own well capacitance, which vm does not multiply.
XM0p outp m0p sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ one trim unit
XV0p t0 m0p vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4 $ one trim unit
XB0p m0p vdd vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kOhm, far above the unit reactance
XM0n outn m0n sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ matches XM0p
XV0n t0 m0n vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4 $ matches XV0p
XB0n m0n vdd vss sky130_fd_pr__res_high_po_0p35 l=100 $ matches XB0p
XM1p outp m1p sky130_fd_pr__cap_mim_m3_1 w=2 l=4 $ 2 trim units
XV1p t1 m1p vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=8 $ 2 trim units
XB1p m1p vdd vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kOhm, far above the unit reactance
XM1n outn m1n sky130_fd_pr__cap_mim_m3_1 w=2 l=4 $ matches XM1p
XV1n t1 m1n vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=8 $ matches XV1p
XB1n m1n vdd vss sky130_fd_pr__res_high_po_0p35 l=100 $ matches XB1p
XM2p outp m2p sky130_fd_pr__cap_mim_m3_1 w=2 l=8 $ 4 trim units
XV2p t2 m2p vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=16 $ 4 trim units
XB2p m2p vdd vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kOhm, far above the unit reactance
XM2n outn m2n sky130_fd_pr__cap_mim_m3_1 w=2 l=8 $ matches XM2p
XV2n t2 m2n vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=16 $ matches XV2p
XB2n m2n vdd vss sky130_fd_pr__res_high_po_0p35 l=100 $ matches XB2p
XM3p outp m3p sky130_fd_pr__cap_mim_m3_1 w=2 l=16 $ 8 trim units
XV3p t3 m3p vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=32 $ 8 trim units
XB3p m3p vdd vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kOhm, far above the unit reactance
XM3n outn m3n sky130_fd_pr__cap_mim_m3_1 w=2 l=16 $ matches XM3p
XV3n t3 m3n vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=32 $ matches XV3p
XB3n m3n vdd vss sky130_fd_pr__res_high_po_0p35 l=100 $ matches XB3p
XM4p outp m4p sky130_fd_pr__cap_mim_m3_1 w=2 l=32 $ 16 trim units
XV4p t4 m4p vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=64 $ 16 trim units
XB4p m4p vdd vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kOhm, far above the unit reactance
XM4n outn m4n sky130_fd_pr__cap_mim_m3_1 w=2 l=32 $ matches XM4p
XV4n t4 m4n vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=64 $ matches XV4p
XB4n m4n vdd vss sky130_fd_pr__res_high_po_0p35 l=100 $ matches XB4p

.ends bank
