* Bank capacitance at every band and trim code, 3.2 GHz
.include header.spice
.include cells.spice

* The script sets the band of the trim sweep
.param band=16 trim_bits=6
.csparam band={band}
.csparam codes={2**trim_bits}
.csparam level={vdd}

* Supply, band and trim bits as levels, all cleared here and set by the sweeps
V1 vdd 0 {vdd}
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0

* Tank nodes held at mid-supply through 1 GOhm, far above the bank's 2 kOhm at 3.2 GHz
Vcm cm 0 {vdd/2}
Rcmp outp cm 1e9
Rcmn outn cm 1e9

* Bank, written by the script from the cell's ports
.include dut.spice

* Differential drive: one ampere between the tank nodes
Id outn outp dc 0 ac 1

.control
* Print ten digits, because the trim step is a few parts in 1e5 of the bank
set numdgt=10
* Sweep the band with every trim bit clear
let code = 0
while code < 32
  alter vb0 = level*(floor(code/1)-2*floor(code/2))
  alter vb1 = level*(floor(code/2)-2*floor(code/4))
  alter vb2 = level*(floor(code/4)-2*floor(code/8))
  alter vb3 = level*(floor(code/8)-2*floor(code/16))
  alter vb4 = level*(floor(code/16)-2*floor(code/32))
  ac lin 1 3.2g 3.2g
  let c_diff_ff = imag(1/(v(outp)-v(outn)))/(2*pi*real(frequency))*1e15
  echo "band $&code"
  print c_diff_ff
  destroy
  let code = code + 1
end

* Sweep the trim code at the chosen band
alter vb0 = level*(floor(band/1)-2*floor(band/2))
alter vb1 = level*(floor(band/2)-2*floor(band/4))
alter vb2 = level*(floor(band/4)-2*floor(band/8))
alter vb3 = level*(floor(band/8)-2*floor(band/16))
alter vb4 = level*(floor(band/16)-2*floor(band/32))
let code = 0
while code < codes
  alter vt0 = level*(floor(code/1)-2*floor(code/2))
  alter vt1 = level*(floor(code/2)-2*floor(code/4))
  alter vt2 = level*(floor(code/4)-2*floor(code/8))
  alter vt3 = level*(floor(code/8)-2*floor(code/16))
  alter vt4 = level*(floor(code/16)-2*floor(code/32))
  alter vt5 = level*(floor(code/32)-2*floor(code/64))
  ac lin 1 3.2g 3.2g
  let c_diff_ff = imag(1/(v(outp)-v(outn)))/(2*pi*real(frequency))*1e15
  let q = imag(1/(v(outp)-v(outn)))/real(1/(v(outp)-v(outn)))
  echo "code $&code"
  print c_diff_ff q
  destroy
  let code = code + 1
end
.endc
.end
