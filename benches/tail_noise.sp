* QVCO tail current noise
.include header.spice
.include cells.spice

* tail_short = 1 shorts the tail filters, and filter = 0 drops the noise added for their
* resistors (see below)
.param band=16 vc=0.9 tail_short=0 filter=1
.options sparse

V1 vdd 0 {vdd}

* Bias block, with the unused outputs loaded by their blocks' diodes
Xbias vdd 0 en ib_swi ib_cpli ib_swq ib_cplq ib_div ib_dum ib_bufd ib_bufi ib_bufq ib_qord
+ ib_pump vmid vvar vpump bias
XDdiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDdum ib_dum ib_dum 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDbufd ib_bufd ib_bufd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDbufi ib_bufi ib_bufi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDbufq ib_bufq ib_bufq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDqord ib_qord ib_qord 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDpump ib_pump ib_pump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Codes, enable and tail_short as logic levels
.param bb0={floor(band/1)-2*floor(band/2)} bb1={floor(band/2)-2*floor(band/4)}
.param bb2={floor(band/4)-2*floor(band/8)} bb3={floor(band/8)-2*floor(band/16)}
.param bb4={floor(band/16)-2*floor(band/32)}
Vb0 b0 0 {vdd*bb0}
Vb1 b1 0 {vdd*bb1}
Vb2 b2 0 {vdd*bb2}
Vb3 b3 0 {vdd*bb3}
Vb4 b4 0 {vdd*bb4}
Vtrim trim 0 0
Ven en 0 {vdd}
Vtail_short tail_short 0 {vdd*tail_short}
Vc vctrl 0 {vc}

* Oscillator at its DC point
Xqvco vdd 0 ip in qp qn vctrl vvar b0 b1 b2 b3 b4 trim trim trim trim trim trim
+ trim trim trim trim trim trim ib_swi ib_cpli ib_swq ib_cplq en tail_short qvco

* Hold the tanks and the tail drains of core I at their DC point
* Each hold starts open (1 GOhm) for the operating point, then the control block sets
* its source to the node's voltage and closes it to 1 Ohm. The holds are noiseless,
* and the current in a tail drain's hold is the tail's current noise (1 V is 1 A).
Rhip ip hip 1g noisy=0
Vhip hip 0 0
Rhin in hin 1g noisy=0
Vhin hin 0 0
Rhqp qp hqp 1g noisy=0
Vhqp hqp 0 0
Rhqn qn hqn 1g noisy=0
Vhqn hqn 0 0
Rhsw xqvco.xcorei.sw hsw 1g noisy=0
Vhsw hsw 0 0
Rhcpl xqvco.xcorei.cpl hcpl 1g noisy=0
Vhcpl hcpl 0 0

* Add the thermal noise of the filter resistors' bodies
* The kit writes the body of res_xhigh_po as a voltage-dependent resistor, which ngspice
* treats as noiseless (res_high_po's body is a plain, noisy resistor). A plain resistor of the same value, shorted through a 0 V
* source, gives the body's noise current, which is copied across each filter resistor
* of core I. The control block sets its value from a copy of the kit resistor.
XRcopy copy 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=168 $ as XRf1 and XRf2 of the core
Icopy 0 copy 1u
Rnoise 0 noise 1
Vnoise noise 0 0
Fnoise_sw ib_swi xqvco.xcorei.gate_sw Vnoise {filter}
Rnoise_cpl 0 noise_cpl 1
Vnoise_cpl noise_cpl 0 0
Fnoise_cpl ib_cpli xqvco.xcorei.gate_cpl Vnoise_cpl {filter}

* Noise source, unused
Vin nin 0 dc 0 ac 1
Rin nin 0 1k noisy=0

.control
* Read the operating point and the filter resistor's value
save all @m.xqvco.xcorei.xt1.msky130_fd_pr__nfet_01v8[cgg] @m.xqvco.xcorei.xt2.msky130_fd_pr__nfet_01v8[cgg]
+ @m.xqvco.xcorei.xt1.msky130_fd_pr__nfet_01v8[gm] @m.xqvco.xcorei.xt2.msky130_fd_pr__nfet_01v8[gm]
+ @m.xqvco.xcorei.xt1.msky130_fd_pr__nfet_01v8[id] @m.xqvco.xcorei.xt2.msky130_fd_pr__nfet_01v8[id]
op
let cgg_sw_pf = 1e12 * @m.xqvco.xcorei.xt1.msky130_fd_pr__nfet_01v8[cgg]
let cgg_cpl_pf = 1e12 * @m.xqvco.xcorei.xt2.msky130_fd_pr__nfet_01v8[cgg]
let gm_sw_ms = 1e3 * @m.xqvco.xcorei.xt1.msky130_fd_pr__nfet_01v8[gm]
let gm_cpl_ms = 1e3 * @m.xqvco.xcorei.xt2.msky130_fd_pr__nfet_01v8[gm]
let id_sw_ma = 1e3 * @m.xqvco.xcorei.xt1.msky130_fd_pr__nfet_01v8[id]
let id_cpl_ma = 1e3 * @m.xqvco.xcorei.xt2.msky130_fd_pr__nfet_01v8[id]
let filter_kohm = v(copy) / 1e-6 / 1e3
echo "tail_sw_ma = $&id_sw_ma gm_ms = $&gm_sw_ms cgg_pf = $&cgg_sw_pf"
echo "tail_cpl_ma = $&id_cpl_ma gm_ms = $&gm_cpl_ms cgg_pf = $&cgg_cpl_pf"
echo "filter_kohm = $&filter_kohm"

* Close the holds at the operating point
foreach node ip in qp qn
  let level = v($node)
  alter vh$node dc = $&level
  alter rh$node = 1
end
let level = v(xqvco.xcorei.sw)
alter vhsw dc = $&level
alter rhsw = 1
let level = v(xqvco.xcorei.cpl)
alter vhcpl dc = $&level
alter rhcpl = 1
let resistance = v(copy) / 1e-6
alter rnoise = $&resistance
alter rnoise_cpl = $&resistance

* Run the current noise of each tail
* The hold on a tail's drain also takes the channel noise of the pair above it, whose
* drains and gates are held, so that share is taken out. The sweep has points at
* exactly 1 MHz (index 20) and 10 MHz (index 30).
set wr_singlescale
set wr_vecnames
noise v(xqvco.xcorei.sw, hsw) Vin dec 10 10k 100meg 1
setplot noise1
wrdata tail_sw_noise.txt all
let pair = onoise.m.xqvco.xcorei.xn1.msky130_fd_pr__nfet_01v8^2 + onoise.m.xqvco.xcorei.xn2.msky130_fd_pr__nfet_01v8^2
let tail = 1e9 * sqrt(onoise_spectrum^2 - pair)
let total = 1e9 * onoise_spectrum
let tail_1mhz = tail[20]
let tail_10mhz = tail[30]
let total_1mhz = total[20]
let total_10mhz = total[30]
echo "switching tail, nA/sqrt(Hz): noise_1mhz_na = $&tail_1mhz noise_10mhz_na = $&tail_10mhz (with its pair $&total_1mhz and $&total_10mhz)"
noise v(xqvco.xcorei.cpl, hcpl) Vin dec 10 10k 100meg 1
setplot noise3
wrdata tail_cpl_noise.txt all
let pair = onoise.m.xqvco.xcorei.xn3.msky130_fd_pr__nfet_01v8^2 + onoise.m.xqvco.xcorei.xn4.msky130_fd_pr__nfet_01v8^2
let tail = 1e9 * sqrt(onoise_spectrum^2 - pair)
let total = 1e9 * onoise_spectrum
let tail_1mhz = tail[20]
let tail_10mhz = tail[30]
let total_1mhz = total[20]
let total_10mhz = total[30]
echo "coupling tail, nA/sqrt(Hz): noise_1mhz_na = $&tail_1mhz noise_10mhz_na = $&tail_10mhz (with its pair $&total_1mhz and $&total_10mhz)"
.endc
.end
