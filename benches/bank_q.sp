* Bank quality factor and capacitance at 3.2 GHz
* signoff supplies the models and the bank (signoff sim signoff/bank.toml bank)

* Band 0 clears every bit, so every switch is on and every band capacitor is in
.param band=0

* Supply, band bits and the trim at code 0
V1 vdd 0 {vdd}
.param bb0={floor(band/1)-2*floor(band/2)} bb1={floor(band/2)-2*floor(band/4)}
.param bb2={floor(band/4)-2*floor(band/8)} bb3={floor(band/8)-2*floor(band/16)}
.param bb4={floor(band/16)-2*floor(band/32)}
Vb0 b0 0 {vdd*bb0}
Vb1 b1 0 {vdd*bb1}
Vb2 b2 0 {vdd*bb2}
Vb3 b3 0 {vdd*bb3}
Vb4 b4 0 {vdd*bb4}
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0

* Tank nodes held at the core's common mode through 1 GOhm, far above the bank's 2 kOhm at 3.2 GHz
Vcm cm 0 0.9
Rcmp outp cm 1e9
Rcmn outn cm 1e9
Xbank outp outn b0 b1 b2 b3 b4 t0 t1 t2 t3 t4 t5 vdd 0 bank

* Differential drive: one ampere between the tank nodes
Id outn outp dc 0 ac 1

.control
ac lin 1 3.2g 3.2g

* Read the differential admittance
let z = v(outp) - v(outn)
let y = 1 / z
let g = real(y)
let b = imag(y)
let q = b / g
let c_diff_ff = b / (2 * pi * frequency) * 1e15
let r_par_ohm = 1 / g
echo "q = $&q"
echo "c_diff_ff = $&c_diff_ff"
echo "r_par_ohm = $&r_par_ohm"
.endc
.end
