* QVCO oscillator bench with its tank loads
.include header.spice
.include cells.spice

.param band=15 vc=0.9 trimi=16 trimq=16 varshare=0.79
.param tstop=24n kicki=0.0006 kickdir=1 cmic=0.9

* Supply, with an ammeter on the oscillator
V1 vdd 0 {vdd}
Vmeter vdd vddq 0

* Bias block stand-in, a kit PMOS mirror of a 20 uA reference
Iref pbias 0 20u
XPref pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPsi ib_swi pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPci ib_cpli pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPsq ib_swq pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPcq ib_cplq pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Varactor bias as a share of VDD through 3 kOhm
Vvar vvsrc 0 {varshare*vdd}
XRvv vvsrc vvar 0 sky130_fd_pr__res_high_po_0p69 l=6
XCvv vvar 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Control voltage through 1 kOhm, as the pump preset holds it
Vc vcsrc 0 {vc}
XRc vcsrc vctrl 0 sky130_fd_pr__res_high_po_0p69 l=2
XCc2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Codes through 1 kOhm from static logic levels
.param bb0={floor(band/1)-2*floor(band/2)} bb1={floor(band/2)-2*floor(band/4)}
.param bb2={floor(band/4)-2*floor(band/8)} bb3={floor(band/8)-2*floor(band/16)}
.param bb4={floor(band/16)-2*floor(band/32)}
.param ti0={floor(trimi/1)-2*floor(trimi/2)} ti1={floor(trimi/2)-2*floor(trimi/4)}
.param ti2={floor(trimi/4)-2*floor(trimi/8)} ti3={floor(trimi/8)-2*floor(trimi/16)}
.param ti4={floor(trimi/16)-2*floor(trimi/32)}
.param tq0={floor(trimq/1)-2*floor(trimq/2)} tq1={floor(trimq/2)-2*floor(trimq/4)}
.param tq2={floor(trimq/4)-2*floor(trimq/8)} tq3={floor(trimq/8)-2*floor(trimq/16)}
.param tq4={floor(trimq/16)-2*floor(trimq/32)}
Vb0 sb0 0 {vdd*bb0}
Vb1 sb1 0 {vdd*bb1}
Vb2 sb2 0 {vdd*bb2}
Vb3 sb3 0 {vdd*bb3}
Vb4 sb4 0 {vdd*bb4}
Rb0 sb0 b0 1k
Rb1 sb1 b1 1k
Rb2 sb2 b2 1k
Rb3 sb3 b3 1k
Rb4 sb4 b4 1k
Vti0 sti0 0 {vdd*ti0}
Vti1 sti1 0 {vdd*ti1}
Vti2 sti2 0 {vdd*ti2}
Vti3 sti3 0 {vdd*ti3}
Vti4 sti4 0 {vdd*ti4}
Rti0 sti0 ti0 1k
Rti1 sti1 ti1 1k
Rti2 sti2 ti2 1k
Rti3 sti3 ti3 1k
Rti4 sti4 ti4 1k
Vtq0 stq0 0 {vdd*tq0}
Vtq1 stq1 0 {vdd*tq1}
Vtq2 stq2 0 {vdd*tq2}
Vtq3 stq3 0 {vdd*tq3}
Vtq4 stq4 0 {vdd*tq4}
Rtq0 stq0 tq0 1k
Rtq1 stq1 tq1 1k
Rtq2 stq2 tq2 1k
Rtq3 stq3 tq3 1k
Rtq4 stq4 tq4 1k
Ven sen 0 {vdd}
Ren sen en 1k

* Oscillator
Xqvco vddq 0 ip in qp qn vctrl vvar b0 b1 b2 b3 b4 ti0 ti1 ti2 ti3 ti4 tq0 tq1 tq2 tq3 tq4
+ ib_swi ib_cpli ib_swq ib_cplq en qvco

* Tank loads, the matched dividers, the output buffers and the phase-order detector
XPdi ib_divi pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPdq ib_divq pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPbi ib_bufi pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPbq ib_bufq pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPor ib_ord pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdivi vdd 0 ip in divip divin ib_divi en cml_div2
Xdivq vdd 0 qp qn divqp divqn ib_divq en cml_div2
Xbufi vdd 0 ip in 0 ib_bufi en clki c2c
Xbufq vdd 0 qp qn 0 ib_bufq en clkq c2c
Xord vdd 0 ip in qp qn en q_lags ib_ord qorder

* Second-stage loads, estimates for the divider buffer and the clock trees
Cdivip divip 0 20f
Cdivin divin 0 20f
Cdivqp divqp 0 20f
Cdivqn divqn 0 20f
Cclki clki 0 100f
Cclkq clkq 0 100f

* Start in the mode with Q lagging (kickdir = -1 aims at the other mode)
* The .ic sets a small current in the I coil and the step then puts a charge on the Q
* tank, which makes the start a quarter period apart in phase. A kick of one tank alone
* excites both quadrature modes equally and their contest can last tens of ns.
.ic v(ip)={cmic+kicki} v(in)={cmic-kicki} v(qp)={cmic} v(qn)={cmic}
Vkick kup 0 pwl(0 0 20p 0 50p {kickdir*vdd})
Ekick kdn 0 kup 0 -1
Ckqp kup qp 10f
Ckqn kdn qn 10f
Ckip 0 ip 10f
Ckin 0 in 10f

.options method=trap
.tran 3p {tstop} 0 3p

.control
run
let vi = v(ip)-v(in)
let vq = v(qp)-v(qn)
let cm = (v(ip)+v(in))/2

* Measure frequency and order after settling
meas tran t1 when vi=0 rise=1 td=18n
meas tran t21 when vi=0 rise=16 td=18n
let period = (t21-t1)/15
let f_ghz = 1e-9/period
meas tran tq1 when vq=0 rise=1 td=18n
let lag = 360*(tq1-t1)/period
let q_lag_deg = lag-360*floor((lag+180)/360)
let q_lags = 0
if q_lag_deg > 0
  let q_lags = 1
end

* Measure levels and supply
meas tran cm_v avg cm from=18n to=24n
meas tran vi_max max vi from=18n to=24n
meas tran vi_min min vi from=18n to=24n
meas tran vq_max max vq from=18n to=24n
meas tran vq_min min vq from=18n to=24n
meas tran ivdd avg i(Vmeter) from=18n to=24n
meas tran vsup avg v(vdd) from=18n to=24n
meas tran vvar_v avg v(vvar) from=18n to=24n
let swing_i = (vi_max-vi_min)/2
let swing_q = (vq_max-vq_min)/2
let i_vdd_ma = ivdd*1e3
let power_mw = ivdd*vsup*1e3

* Find the settling time, the end of the last 1 ns window off by more than 1 MHz
let settle_ns = 0
let start = 0.5e-9
while start < 17e-9
  let stop = start + 1e-9
  meas tran wa when vi=0 rise=1 td=$&start
  meas tran wb when vi=0 rise=3 td=$&start
  let fw = 2e-9/(wb-wa)
  if abs(fw-f_ghz) > 1e-3
    let settle_ns = stop*1e9
  end
  let start = stop
end

echo "f_ghz = $&f_ghz"
echo "q_lag_deg = $&q_lag_deg"
echo "q_lags = $&q_lags"
echo "cm_v = $&cm_v"
echo "swing_i_diff_peak_v = $&swing_i"
echo "swing_q_diff_peak_v = $&swing_q"
echo "i_vdd_ma = $&i_vdd_ma"
echo "power_mw = $&power_mw"
echo "vvar_v = $&vvar_v"
echo "settle_ns = $&settle_ns"
.endc
.end
