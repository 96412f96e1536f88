* Loop filter impedance
.include header.spice
.include cells.spice

.options method=trap

* Filter alone
Idrive 0 vctrl dc 0 ac 1
Rhold vctrl 0 1e12
Xfilter vctrl 0 lpf

* Filter with the varactor estimate on vctrl
* The four varactors are not built into this bench, so 0.9 pF stands for their mid value.
Idrive_loaded 0 vloaded dc 0 ac 1
Rhold_loaded vloaded 0 1e12
Xfilter_loaded vloaded 0 lpf
Cvaractor vloaded 0 0.9p

.control
set noaskquit
echo "lpf: ac sweep"
ac dec 50 1k 2g
let z = v(vctrl)
let zl = v(vloaded)
let zmag = mag(z)
let zlmag = mag(zl)
let y = 1/z

* Read the impedance at the loop frequencies
meas ac z_100khz find zmag at=100k
meas ac z_2mhz find zmag at=2meg
meas ac z_10mhz find zmag at=10meg
meas ac zl_100khz find zlmag at=100k
meas ac zl_2mhz find zlmag at=2meg
meas ac zl_10mhz find zlmag at=10meg
let z_100khz_kohm = z_100khz/1e3
let z_2mhz_kohm = z_2mhz/1e3
let z_10mhz_kohm = z_10mhz/1e3
let z_loaded_100khz_kohm = zl_100khz/1e3
let z_loaded_2mhz_kohm = zl_2mhz/1e3
let z_loaded_10mhz_kohm = zl_10mhz/1e3

* Take C2 at 1 GHz, where the series branch is almost R1 alone
let c2_vec = imag(y)/(2*pi*frequency)
meas ac c2_f find c2_vec at=1g

* Take R1 and C1 from the series branch at 100 kHz
let zseries = 1/(y - j(2*pi*frequency*c2_f))
let r1_vec = real(zseries)
let c1_vec = -1/(2*pi*frequency*imag(zseries))
meas ac r1_ohm find r1_vec at=100k
meas ac c1_f find c1_vec at=100k
let r1_kohm = r1_ohm/1e3
let c1_pf = c1_f*1e12
let c2_pf = c2_f*1e12
let zero_khz = 1/(2*pi*r1_ohm*c1_f)/1e3

echo "z_100khz_kohm = $&z_100khz_kohm"
echo "z_2mhz_kohm = $&z_2mhz_kohm"
echo "z_10mhz_kohm = $&z_10mhz_kohm"
echo "z_loaded_100khz_kohm = $&z_loaded_100khz_kohm"
echo "z_loaded_2mhz_kohm = $&z_loaded_2mhz_kohm"
echo "z_loaded_10mhz_kohm = $&z_loaded_10mhz_kohm"
echo "r1_kohm = $&r1_kohm"
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "zero_khz = $&zero_khz"
.endc

.end
