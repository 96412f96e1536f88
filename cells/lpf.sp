* Loop filter
.subckt lpf vctrl vss

* Zero resistor and capacitor
XR1 vctrl zero vss sky130_fd_pr__res_high_po w=1.41 l=50.9 $ 12 kohm, wide for matching and low 1/f
XC1 zero vss sky130_fd_pr__cap_mim_m3_1 w=132.15 l=132.15 $ 35 pF, zero near 380 kHz

* Ripple capacitor
* The varactors on vctrl add 0.65 to 1.2 pF in parallel with this one.
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ 0.1 pF, pole above 10 MHz with the varactors

.ends lpf
