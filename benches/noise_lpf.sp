* Loop filter values and R1's noise on vctrl
.include header.spice
.include cells.spice

* The script sets the varactors' capacitance on vctrl
.param cvar=0.9p
.options sparse

* Filter alone, for R1, C1 and C2
Idrive 0 vctrl dc 0 ac 1
Rhold vctrl 0 1e12 noisy=0
Xfilter vctrl 0 lpf

* Filter with the varactors, for the noise that reaches vctrl with the pump open
Idrive_loaded 0 vloaded dc 0 ac 1
Rhold_loaded vloaded 0 1e12 noisy=0
Xfilter_loaded vloaded 0 lpf
Cvaractor vloaded 0 {cvar}

.control
set wr_singlescale
set wr_vecnames
ac dec 50 1k 2g
let y = 1/v(vctrl)

* Take C2 at 1 GHz, then R1 and C1 from the series branch at 100 kHz
let c2_vec = imag(y)/(2*pi*frequency)
meas ac c2_f find c2_vec at=1g
let zseries = 1/(y - j(2*pi*frequency*c2_f))
let r1_vec = real(zseries)
let c1_vec = -1/(2*pi*frequency*imag(zseries))
meas ac r1_ohm find r1_vec at=100k
meas ac c1_f find c1_vec at=100k
echo "r1_ohm = $&r1_ohm"
echo "c1_f = $&c1_f"
echo "c2_f = $&c2_f"

noise v(vloaded) Idrive_loaded dec 5 1k 1g
setplot noise1
wrdata r1_noise.txt all
.endc
.end
