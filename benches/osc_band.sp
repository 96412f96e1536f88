* QVCO frequency points on one band
.include header.spice
.include cells.spice

* The bench script sets the band, the mode (1: Q lags, -1: Q leads) and the points
.param band=16 mode=1 vc0=0.9 span=0.2 npoints=3 vcap=0
.param vc=0.9 ramp=0 trimi=0 trimq=0 tstop=44n tmeas=40n tstep=6p
.csparam npoints={npoints}
.csparam vc0={vc0}
.csparam span={span}
.csparam vcap={vcap}
.csparam tstop={tstop}
.csparam tmeas={tmeas}
.csparam tstep={tstep}

* Supplies, with an ammeter on the oscillator
V1 vdd 0 {vdd}
Vmeter vdd vddq 0
Vlogic vdd_logic 0 {vdd}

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

* Control voltage through 1 kohm, as the pump's preset path holds it
* The ramp run moves it by 25 mV in 40 ns three times after the oscillator has
* settled; see the control block.
Vc vcsrc 0 pwl(0 {vc} 40n {vc} 80n {vc+ramp} 120n {vc} 160n {vc+ramp})
XRc vcsrc vctrl 0 sky130_fd_pr__res_high_po_0p69 l=2 $ about 1 kohm
XCc2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ the filter's C2
Vcmeter vctrl vctrl_core 0

* Codes from kit inverters, as the logic drives them
.param bb0={floor(band/1)-2*floor(band/2)} bb1={floor(band/2)-2*floor(band/4)}
.param bb2={floor(band/4)-2*floor(band/8)} bb3={floor(band/8)-2*floor(band/16)}
.param bb4={floor(band/16)-2*floor(band/32)}
.param ti0={floor(trimi/1)-2*floor(trimi/2)} ti1={floor(trimi/2)-2*floor(trimi/4)}
.param ti2={floor(trimi/4)-2*floor(trimi/8)} ti3={floor(trimi/8)-2*floor(trimi/16)}
.param ti4={floor(trimi/16)-2*floor(trimi/32)} ti5={floor(trimi/32)-2*floor(trimi/64)}
.param tq0={floor(trimq/1)-2*floor(trimq/2)} tq1={floor(trimq/2)-2*floor(trimq/4)}
.param tq2={floor(trimq/4)-2*floor(trimq/8)} tq3={floor(trimq/8)-2*floor(trimq/16)}
.param tq4={floor(trimq/16)-2*floor(trimq/32)} tq5={floor(trimq/32)-2*floor(trimq/64)}
Vb0 nb0 0 {vdd*(1-bb0)}
Vb1 nb1 0 {vdd*(1-bb1)}
Vb2 nb2 0 {vdd*(1-bb2)}
Vb3 nb3 0 {vdd*(1-bb3)}
Vb4 nb4 0 {vdd*(1-bb4)}
Xb0 nb0 0 0 vdd_logic vdd_logic b0 sky130_fd_sc_hd__inv_1
Xb1 nb1 0 0 vdd_logic vdd_logic b1 sky130_fd_sc_hd__inv_1
Xb2 nb2 0 0 vdd_logic vdd_logic b2 sky130_fd_sc_hd__inv_1
Xb3 nb3 0 0 vdd_logic vdd_logic b3 sky130_fd_sc_hd__inv_1
Xb4 nb4 0 0 vdd_logic vdd_logic b4 sky130_fd_sc_hd__inv_1
Vti0 nti0 0 {vdd*(1-ti0)}
Vti1 nti1 0 {vdd*(1-ti1)}
Vti2 nti2 0 {vdd*(1-ti2)}
Vti3 nti3 0 {vdd*(1-ti3)}
Vti4 nti4 0 {vdd*(1-ti4)}
Vti5 nti5 0 {vdd*(1-ti5)}
Xti0 nti0 0 0 vdd_logic vdd_logic ti0 sky130_fd_sc_hd__inv_1
Xti1 nti1 0 0 vdd_logic vdd_logic ti1 sky130_fd_sc_hd__inv_1
Xti2 nti2 0 0 vdd_logic vdd_logic ti2 sky130_fd_sc_hd__inv_1
Xti3 nti3 0 0 vdd_logic vdd_logic ti3 sky130_fd_sc_hd__inv_1
Xti4 nti4 0 0 vdd_logic vdd_logic ti4 sky130_fd_sc_hd__inv_1
Xti5 nti5 0 0 vdd_logic vdd_logic ti5 sky130_fd_sc_hd__inv_1
Vtq0 ntq0 0 {vdd*(1-tq0)}
Vtq1 ntq1 0 {vdd*(1-tq1)}
Vtq2 ntq2 0 {vdd*(1-tq2)}
Vtq3 ntq3 0 {vdd*(1-tq3)}
Vtq4 ntq4 0 {vdd*(1-tq4)}
Vtq5 ntq5 0 {vdd*(1-tq5)}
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
Xqvco vddq 0 ip in qp qn vctrl_core vvar b0 b1 b2 b3 b4 ti0 ti1 ti2 ti3 ti4 ti5 tq0 tq1 tq2 tq3 tq4 tq5
+ ib_swi ib_cpli ib_swq ib_cplq en tail_short qvco

* Tank loads, an estimate for the divider, buffer and phase-order inputs and their wires
* The estimate puts the band's frequency within a few MHz of the clocks block's.
.param cload=79f
Clip ip 0 {cload}
Clin in 0 {cload}
Clqp qp 0 {cload}
Clqn qn 0 {cload}

* Start in the chosen quadrature mode (mode = 1: Q lags, -1: Q leads)
* The .ic leaves a small current in the I coil and a 30 ps current pulse then
* charges the Q tank a quarter period later, which starts one mode only. The
* pulse sources carry no current afterwards, so nothing stays on the tanks.
.ic v(ip)=0.9006 v(in)=0.8994 v(qp)=0.9 v(qn)=0.9
Ikick_p 0 qp pulse(0 {mode*0.6m} 20p 1p 1p 30p 1)
Ikick_n qn 0 pulse(0 {mode*0.6m} 20p 1p 1p 30p 1)

* Step as in the tuning sweep, so that the search and the band table read alike
* The trapezoidal rule turns an oscillation at f into one at atan(pi*f*h)/(pi*h),
* 0.12 % (3.9 MHz) slow at 3.2 GHz and 6 ps, so each reading is mapped back. Runs at
* 2, 3 and 5 ps agreed with that law within 2 %, which shows the steps stay at h.
.options method=trap
.tran {tstep} {tstop} 0 {tstep}
.save v(ip) v(in) v(qp) v(qn) v(vvar) v(vdd) i(vmeter) i(vcmeter)

.control
* Read the frequency at each vctrl point, after the swing and vvar settle
let frequency = vector(npoints + 1) * 0
let level = vector(npoints + 1) * 0
let k = 0
while k < npoints
  let point = vc0
  if npoints > 1
    let point = vc0 + span * (k / (npoints - 1) - 0.5)
  end
  let level[k] = point
  alterparam vc = $&point
  alterparam ramp = 0
  reset
  run
  let vi = v(ip) - v(in)
  meas tran start when vi=0 rise=1 td=$&tmeas
  meas tran stop when vi=0 rise=11 td=$&tmeas
  let warped = 10 / (stop - start)
  let frequency[k] = tan(pi * warped * tstep) / (pi * tstep)
  if k = 0
    meas tran supply_current avg i(Vmeter) from=$&tmeas to=$&tstop
    let power = 1e3 * supply_current * v(vdd)[0]
    meas tran vvar_level avg v(vvar) from=$&tmeas to=$&tstop
    meas tran lag_time when v(qp)=v(qn) rise=1 td=$&tmeas
    let lag = 360 * (lag_time - start) * frequency[k]
    meas tran tank_top max v(ip) from=$&tmeas to=$&tstop
    meas tran tank_bottom min v(ip) from=$&tmeas to=$&tstop
    let tank_level = (tank_top + tank_bottom) / 2
    let tank_peak = (tank_top - tank_bottom) / 2
    set qvco_power_mw = "$&power"
    set vvar_v = "$&vvar_level"
    set q_lag_deg = "$&lag"
    set tank_cm_v = "$&tank_level"
    set tank_peak_v = "$&tank_peak"
  end
  destroy
  let k = k + 1
end

* Print the points
let k = 0
while k < npoints
  let f_ghz = frequency[k] / 1e9
  let v_v = level[k]
  echo "point $&k: vctrl_v = $&v_v f_ghz = $&f_ghz"
  let k = k + 1
end
if npoints > 0
  echo "qvco_power_mw = $qvco_power_mw"
  echo "vvar_v = $vvar_v"
  echo "q_lag_deg = $q_lag_deg"
  echo "tank_cm_v = $tank_cm_v"
  echo "tank_peak_v = $tank_peak_v"
end

* Take the capacitance on vctrl from a ramp of 25 mV in 40 ns, up, down and up
* The ramps are slow against the 6 ns of the varactor gates' bias network, so the
* reading is the capacitance that the loop sees. Combining the three segments
* cancels a baseline current that drifts linearly.
* The capacitance run takes 4 ps steps. Its reading scatters by about 2 % between
* 2, 3 and 4 ps, and falls by 6 % at 6 ps.
if vcap > 0
  alterparam vc = $&vc0
  alterparam ramp = 0.025
  alterparam tstop = 160n
  alterparam tstep = 4p
  reset
  run
  meas tran rise_current avg i(Vcmeter) from=40n to=80n
  meas tran fall_current avg i(Vcmeter) from=80n to=120n
  meas tran again_current avg i(Vcmeter) from=120n to=160n
  let vctrl_cap_pf = 1e12 * ((rise_current + again_current) / 2 - fall_current) / 2 / 0.625e6
  echo "vctrl_cap_pf = $&vctrl_cap_pf"
end
.endc
.end
