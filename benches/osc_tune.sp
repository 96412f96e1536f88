* QVCO band choice and gain at vmid
.include header.spice
.include cells.spice

.param band=16 vc=0.9 trimi=0 trimq=0
.param kicki=0.0006 kickdir=1 cmic=0.9 ftarget=3.2

* Supplies, with an ammeter on the oscillator
V1 vdd 0 {vdd}
Vmeter vdd vddq 0
Vlogic vdd_logic 0 {vdd}

* Bias block, enabled from the start as in the PLL
Xbias vdd 0 en ib_swi ib_cpli ib_swq ib_cplq ib_div ib_dum ib_bufd ib_bufi ib_bufq ib_qord
+ ib_pump vmid vvar vpump bias

* Receiving diodes for the bias outputs that feed no block here
XDdiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDdum ib_dum ib_dum 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDbufd ib_bufd ib_bufd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDbufi ib_bufi ib_bufi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDbufq ib_bufq ib_bufq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDqord ib_qord ib_qord 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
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

* Tank loads, an estimate for the divider, buffer and phase-order inputs
Clip ip 0 40f
Clin in 0 40f
Clqp qp 0 40f
Clqn qn 0 40f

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
.csparam ftarget={ftarget}
.csparam vddset={vdd}

.control
* Keep every result in vectors made before the first run
let vmid_set = vddset/2
let code = 0
let bit = 16
let trial = 0
let f = 0
let fpick = vector(2)*0
let fk = vector(2)*0
let lag = vector(2)*0
let swing = vector(2)*0
let vvar_run = vector(2)*0
let vmid_run = vector(2)*0
let band_pick = 0
let f_pick = 0
let k = 0

* Search the band as the logic does, five binary steps at vmid over short runs
alterparam vc = $&vmid_set
while bit >= 1
  let trial = code + bit
  alterparam band = $&trial
  reset
  tran 3p 19n 0 3p
  let vi = v(ip)-v(in)
  let ta = 0
  let tb = 0
  meas tran ta when vi=0 rise=1 td=14n
  meas tran tb when vi=0 rise=11 td=14n
  let f = 0
  if tb > ta
    let f = 10/(tb-ta)/1e9
  end
  set name = "$&trial"
  echo "search_band{$name}_ghz = $&f"
  if f <= ftarget
    let code = trial
  end
  destroy
  let bit = bit/2
end

* Settled runs read 10 cycles from 40 ns, once the swing and the frequency have settled
* Compare the found band with the one above and keep the closer.
let k = 0
while k < 2
  let trial = code + k
  if trial > 31
    let trial = 31
  end
  alterparam band = $&trial
  reset
  tran 3p 44n 0 3p
  let vi = v(ip)-v(in)
  let ta = 0
  let tb = 0
  meas tran ta when vi=0 rise=1 td=40n
  meas tran tb when vi=0 rise=11 td=40n
  if tb > ta
    let fpick[k] = 10/(tb-ta)/1e9
  end
  destroy
  let k = k + 1
end
let band_pick = code
let f_pick = fpick[0]
if abs(fpick[1]-ftarget) < abs(fpick[0]-ftarget)
  let band_pick = code + 1
  let f_pick = fpick[1]
end
if band_pick > 31
  let band_pick = 31
end

* Take Kvco at the chosen band from 50 mV either side of vmid
alterparam band = $&band_pick
let k = 0
while k < 2
  let vcset = vmid_set - 0.05 + 0.1*k
  alterparam vc = $&vcset
  reset
  tran 3p 44n 0 3p
  let vi = v(ip)-v(in)
  let vq = v(qp)-v(qn)
  let ta = 0
  let tb = 0
  let tq = 0
  meas tran ta when vi=0 rise=1 td=40n
  meas tran tb when vi=0 rise=11 td=40n
  meas tran tq when vq=0 rise=1 td=$&ta
  meas tran vimax max vi from=40n to=44n
  meas tran vvavg avg v(vvar) from=40n to=44n
  meas tran vmavg avg v(vmid) from=40n to=44n
  if tb > ta
    let fk[k] = 10/(tb-ta)/1e9
    let lagdeg = 360*(tq-ta)*fk[k]*1e9
    let lag[k] = lagdeg-360*floor((lagdeg+180)/360)
  end
  let swing[k] = vimax
  let vvar_run[k] = vvavg
  let vmid_run[k] = vmavg
  destroy
  let k = k + 1
end
let kvco_mhz_per_v = 0
if fk[0] > 0 and fk[1] > 0
  let kvco_mhz_per_v = (fk[1]-fk[0])/0.1*1e3
end
let f_vmid_ghz = (fk[0]+fk[1])/2
let q_lag_deg = (lag[0]+lag[1])/2
let q_lags = 0
if lag[0] > 0 and lag[1] > 0
  let q_lags = 1
end
let swing_diff_peak_v = (swing[0]+swing[1])/2
let vvar_v = (vvar_run[0]+vvar_run[1])/2
let vmid_v = (vmid_run[0]+vmid_run[1])/2
let vvar_minus_vmid_v = vvar_v - vmid_v
echo "vmid_v = $&vmid_v"
echo "vvar_v = $&vvar_v"
echo "vvar_minus_vmid_v = $&vvar_minus_vmid_v"
echo "band = $&band_pick"
echo "f_band_ghz = $&f_pick"
echo "f_vmid_ghz = $&f_vmid_ghz"
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
echo "q_lag_deg = $&q_lag_deg"
echo "q_lags = $&q_lags"
echo "swing_i_diff_peak_v = $&swing_diff_peak_v"
.endc
.end
