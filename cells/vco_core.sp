* Split-source LC VCO core
.subckt vco_core vdd vss outp outn cplp cpln vctrl vvar ib_sw ib_cpl en tail_short

* Junction areas and perimeters are estimates (ad=as=0.29*W, pd=ps=2*(W+0.29)).

* PMOS cross-coupled pair
XP1 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ sets tank common mode near 0.9 V
XP2 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ matches XP1

* NMOS cross-coupled pair on the switching tail
XN1 outp outn sw vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.60 as=11.60 pd=80.58 ps=80.58 $ steers 2.5 mA with small overdrive
XN2 outn outp sw vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.60 as=11.60 pd=80.58 ps=80.58 $ matches XN1

* Coupling pair on its own tail
* The gate resistors delay the coupling current by about 8 degrees. Without them the
* Q-leading mode can also hold, and it moves to the Q-lagging mode after a step.
XRg3 cplp gcp vss sky130_fd_pr__res_high_po w=2.85 l=1.2 $ 280 Ohm, with the gate capacitance a lag of about 8 degrees
XRg4 cpln gcn vss sky130_fd_pr__res_high_po w=2.85 l=1.2 $ matches XRg3
XN3 outp gcp cpl vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.80 as=5.80 pd=40.58 ps=40.58 $ half of XN1 for m = 0.5
XN4 outn gcn cpl vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.80 as=5.80 pd=40.58 ps=40.58 $ matches XN3

* Tail mirrors
XD1 ib_sw ib_sw vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit diode for 20 uA at low overdrive
XT1 sw gate_sw vss vss sky130_fd_pr__nfet_01v8 w=500 l=0.5 ad=145.00 as=145.00 pd=1000.58 ps=1000.58 $ 125 units for 2.5 mA
XD2 ib_cpl ib_cpl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit diode for 20 uA at low overdrive
XT2 cpl gate_cpl vss vss sky130_fd_pr__nfet_01v8 w=250 l=0.5 ad=72.50 as=72.50 pd=500.58 ps=500.58 $ 62.5 units for 1.25 mA

* Tail gate filters
* Each pole is near 200 kHz and the tail's own gate is most of its capacitance. Any
* capacitance added here must be charged by the diode's 20 uA after vco_en, before the
* search counts, so the coupling gate is only brought up to the switching one's.
* tail_short shorts each resistor until Lock, because the pole alone settles in microseconds.
XRf1 ib_sw gate_sw vss sky130_fd_pr__res_xhigh_po w=0.69 l=168 $ 530 kOhm, with XT1's 1.51 pF of gate a pole at 200 kHz
XSf1 ib_sw tail_short gate_sw vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes 0.78 V at ss and -40 C, where w=1 left the tails 0.39 % short at 1.3 us
XRf2 ib_cpl gate_cpl vss sky130_fd_pr__res_xhigh_po w=0.69 l=168 $ matches XRf1
XCf2 gate_cpl vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19 $ 0.73 pF, brings XT2's 0.75 pF of gate up to XT1's
XSf2 ib_cpl tail_short gate_cpl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XSf1

* Disable the tails
XI1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter, no speed needed
XI2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static inverter, no speed needed
XE1 ib_sw enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks the 20 uA far below the diode voltage
XE2 ib_cpl enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks the 20 uA far below the diode voltage

* Varactors, AC-coupled and biased from vvar
* Fingers of 0.25 um keep the varactor's series resistance low. The kit raises it by
* 0.3 % per kelvin, and with 0.5 um fingers that moved the gain at ss by 13 % between
* -40 C and 105 C.
XC1 outp gp sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, limits the varactor share of the tank
XC2 outn gn sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ matches XC1
XR1 gp vvar vss sky130_fd_pr__res_high_po_0p35 l=4 $ 4.5 kOhm, well above the varactor reactance
XR2 gn vvar vss sky130_fd_pr__res_high_po_0p35 l=4 $ matches XR1
XV1 gp vctrl vss sky130_fd_pr__cap_var_lvt w=8.4 l=0.25 vm=22 $ area sets Kvco within 100 to 150 MHz/V over the lock window
XV2 gn vctrl vss sky130_fd_pr__cap_var_lvt w=8.4 l=0.25 vm=22 $ matches XV1

* Wire estimates
Cwp outp vss 10f $ wire estimate
Cwn outn vss 10f $ wire estimate
.ends vco_core
