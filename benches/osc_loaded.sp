* QVCO oscillator bench with its tank loads
.include header.spice
.include cells.spice

.param band=16 vc={vdd/2} trimi=0 trimq=0
.param tstop=44n tread=40n kicki=0.0006 kickdir=1 cmic=0.9

* Supplies, with an ammeter on the oscillator
V1 vdd 0 {vdd}
Vmeter vdd vddq 0
Vlogic vdd_logic 0 {vdd}

* Bias block, enabled from the start as in the PLL
Xbias vdd 0 en ib_swi ib_cpli ib_swq ib_cplq ib_div ib_dum ib_bufd ib_bufi ib_bufq ib_qord
+ ib_pump vmid vvar vpump bias

* Receiving diodes for the bias outputs that feed no block here
XDbufd ib_bufd ib_bufd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDpump ib_pump ib_pump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Control voltage through 1 kOhm, as the pump preset holds it
Vc vcsrc 0 {vc}
XRc vcsrc vctrl 0 sky130_fd_pr__res_high_po_0p69 l=2
XCc2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Codes and enable from kit inverters, as the logic drives them
.param bb0={floor(band/1)-2*floor(band/2)} bb1={floor(band/2)-2*floor(band/4)}
.param bb2={floor(band/4)-2*floor(band/8)} bb3={floor(band/8)-2*floor(band/16)}
.param bb4={floor(band/16)-2*floor(band/32)}
.param ti0={floor(trimi/1)-2*floor(trimi/2)} ti1={floor(trimi/2)-2*floor(trimi/4)}
.param ti2={floor(trimi/4)-2*floor(trimi/8)} ti3={floor(trimi/8)-2*floor(trimi/16)}
.param ti4={floor(trimi/16)-2*floor(trimi/32)} ti5={floor(trimi/32)-2*floor(trimi/64)}
.param tq0={floor(trimq/1)-2*floor(trimq/2)} tq1={floor(trimq/2)-2*floor(trimq/4)}
.param tq2={floor(trimq/4)-2*floor(trimq/8)} tq3={floor(trimq/8)-2*floor(trimq/16)}
.param tq4={floor(trimq/16)-2*floor(trimq/32)} tq5={floor(trimq/32)-2*floor(trimq/64)}
Vb0 nb0 0 {vdd-vdd*bb0}
Vb1 nb1 0 {vdd-vdd*bb1}
Vb2 nb2 0 {vdd-vdd*bb2}
Vb3 nb3 0 {vdd-vdd*bb3}
Vb4 nb4 0 {vdd-vdd*bb4}
Vti0 nti0 0 {vdd-vdd*ti0}
Vti1 nti1 0 {vdd-vdd*ti1}
Vti2 nti2 0 {vdd-vdd*ti2}
Vti3 nti3 0 {vdd-vdd*ti3}
Vti4 nti4 0 {vdd-vdd*ti4}
Vti5 nti5 0 {vdd-vdd*ti5}
Vtq0 ntq0 0 {vdd-vdd*tq0}
Vtq1 ntq1 0 {vdd-vdd*tq1}
Vtq2 ntq2 0 {vdd-vdd*tq2}
Vtq3 ntq3 0 {vdd-vdd*tq3}
Vtq4 ntq4 0 {vdd-vdd*tq4}
Vtq5 ntq5 0 {vdd-vdd*tq5}
Xb0 nb0 0 0 vdd_logic vdd_logic b0 sky130_fd_sc_hd__inv_1
Xb1 nb1 0 0 vdd_logic vdd_logic b1 sky130_fd_sc_hd__inv_1
Xb2 nb2 0 0 vdd_logic vdd_logic b2 sky130_fd_sc_hd__inv_1
Xb3 nb3 0 0 vdd_logic vdd_logic b3 sky130_fd_sc_hd__inv_1
Xb4 nb4 0 0 vdd_logic vdd_logic b4 sky130_fd_sc_hd__inv_1
Xti0 nti0 0 0 vdd_logic vdd_logic ti0 sky130_fd_sc_hd__inv_1
Xti1 nti1 0 0 vdd_logic vdd_logic ti1 sky130_fd_sc_hd__inv_1
Xti2 nti2 0 0 vdd_logic vdd_logic ti2 sky130_fd_sc_hd__inv_1
Xti3 nti3 0 0 vdd_logic vdd_logic ti3 sky130_fd_sc_hd__inv_1
Xti4 nti4 0 0 vdd_logic vdd_logic ti4 sky130_fd_sc_hd__inv_1
Xti5 nti5 0 0 vdd_logic vdd_logic ti5 sky130_fd_sc_hd__inv_1
Xtq0 ntq0 0 0 vdd_logic vdd_logic tq0 sky130_fd_sc_hd__inv_1
Xtq1 ntq1 0 0 vdd_logic vdd_logic tq1 sky130_fd_sc_hd__inv_1
Xtq2 ntq2 0 0 vdd_logic vdd_logic tq2 sky130_fd_sc_hd__inv_1
Xtq3 ntq3 0 0 vdd_logic vdd_logic tq3 sky130_fd_sc_hd__inv_1
Xtq4 ntq4 0 0 vdd_logic vdd_logic tq4 sky130_fd_sc_hd__inv_1
Xtq5 ntq5 0 0 vdd_logic vdd_logic tq5 sky130_fd_sc_hd__inv_1
Ven nen 0 0
Xen nen 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__inv_1

* tail_short high shorts the tail filters, as before Lock. With the filters in, the
* tail gates ride up by about 16 mV as the oscillation starts and return with a time
* constant of 0.8 us, longer than the run.
Vtail_short tail_short 0 {vdd}

* Oscillator
Xqvco vddq 0 ip in qp qn vctrl vvar b0 b1 b2 b3 b4 ti0 ti1 ti2 ti3 ti4 ti5 tq0 tq1 tq2 tq3 tq4 tq5
+ ib_swi ib_cpli ib_swq ib_cplq en tail_short qvco

* Tank loads, the matched dividers, the output buffers and the phase-order detector
Xdivi vdd 0 ip in divip divin ib_div en cml_div2
Xdivq vdd 0 qp qn divqp divqn ib_dum en cml_div2
Xbufi vdd 0 ip in 0 ib_bufi en clki c2c
Xbufq vdd 0 qp qn 0 ib_bufq en clkq c2c
Xord vdd 0 ip in qp qn en q_lags ib_qord qorder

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

* Measure frequency and order over 10 cycles from 40 ns, after vvar and the swing settle
meas tran t1 when vi=0 rise=1 td=40n
meas tran t11 when vi=0 rise=11 td=40n
let period = (t11-t1)/10
let f_ghz = 1e-9/period
meas tran tq1 when vq=0 rise=1 td=$&t1
let lag = 360*(tq1-t1)/period
let q_lag_deg = lag-360*floor((lag+180)/360)
let q_lags = 0
if q_lag_deg > 0
  let q_lags = 1
end

* Measure levels and supply
meas tran cm_v avg cm from=40n to=44n
meas tran vi_max max vi from=40n to=44n
meas tran vi_min min vi from=40n to=44n
meas tran vq_max max vq from=40n to=44n
meas tran vq_min min vq from=40n to=44n
meas tran ivdd avg i(Vmeter) from=40n to=44n
meas tran vsup avg v(vdd) from=40n to=44n
meas tran vvar_v avg v(vvar) from=40n to=44n
let swing_i = (vi_max-vi_min)/2
let swing_q = (vq_max-vq_min)/2
let i_vdd_ma = ivdd*1e3
let power_mw = ivdd*vsup*1e3

* Find the settling time, the end of the last 10-cycle window off by more than 1 MHz
let settle_ns = 0
let start = 1n
while start < 36n
  let stop = start + 1n
  meas tran wa when vi=0 rise=1 td=$&start
  meas tran wb when vi=0 rise=11 td=$&start
  let fw = 10e-9/(wb-wa)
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
