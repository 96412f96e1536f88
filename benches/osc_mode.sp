* QVCO quadrature mode hold
.include header.spice
.include cells.spice

* mode = 1 starts with Q lagging and -1 with Q leading. By default the band and vctrl
* steps move the frequency up from a Q-leading start and down from a Q-lagging one,
* because the Q-leading mode is lost first at high frequency. A band step that would
* leave bands 0 to 31 is taken the other way.
.param mode=1 band=16 bandstep={-4*mode} vcdir={-mode} tstep=5p trimi=0 trimq=0 cload=40f
.param kicki=0.0006 kickdir={mode} cmic=0.9 vcmid={vdd/2}
.param tband=150n tvc=280n tramp=20n tprobe=340n twin=10n tstop=440n
.param band2={band+bandstep > 31 || band+bandstep < 0 ? band-bandstep : band+bandstep}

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
XDpump ib_pump ib_pump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Control voltage through 1 kOhm, as the pump holds it, with one loop-speed ramp
Vc vcsrc 0 pwl(0 {vcmid} {tvc} {vcmid} {tvc+tramp} {vcmid+vcdir*0.15})
XRc vcsrc vctrl 0 sky130_fd_pr__res_high_po_0p69 l=2
XCc2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Codes and enable from kit inverters, as the logic drives them
.param bb0={floor(band/1)-2*floor(band/2)} bb1={floor(band/2)-2*floor(band/4)}
.param bb2={floor(band/4)-2*floor(band/8)} bb3={floor(band/8)-2*floor(band/16)}
.param bb4={floor(band/16)-2*floor(band/32)}
.param cb0={floor(band2/1)-2*floor(band2/2)} cb1={floor(band2/2)-2*floor(band2/4)}
.param cb2={floor(band2/4)-2*floor(band2/8)} cb3={floor(band2/8)-2*floor(band2/16)}
.param cb4={floor(band2/16)-2*floor(band2/32)}
.param ti0={floor(trimi/1)-2*floor(trimi/2)} ti1={floor(trimi/2)-2*floor(trimi/4)}
.param ti2={floor(trimi/4)-2*floor(trimi/8)} ti3={floor(trimi/8)-2*floor(trimi/16)}
.param ti4={floor(trimi/16)-2*floor(trimi/32)} ti5={floor(trimi/32)-2*floor(trimi/64)}
.param tq0={floor(trimq/1)-2*floor(trimq/2)} tq1={floor(trimq/2)-2*floor(trimq/4)}
.param tq2={floor(trimq/4)-2*floor(trimq/8)} tq3={floor(trimq/8)-2*floor(trimq/16)}
.param tq4={floor(trimq/16)-2*floor(trimq/32)} tq5={floor(trimq/32)-2*floor(trimq/64)}
Vb0 nb0 0 pwl(0 {vdd-vdd*bb0} {tband} {vdd-vdd*bb0} {tband+50p} {vdd-vdd*cb0})
Vb1 nb1 0 pwl(0 {vdd-vdd*bb1} {tband} {vdd-vdd*bb1} {tband+50p} {vdd-vdd*cb1})
Vb2 nb2 0 pwl(0 {vdd-vdd*bb2} {tband} {vdd-vdd*bb2} {tband+50p} {vdd-vdd*cb2})
Vb3 nb3 0 pwl(0 {vdd-vdd*bb3} {tband} {vdd-vdd*bb3} {tband+50p} {vdd-vdd*cb3})
Vb4 nb4 0 pwl(0 {vdd-vdd*bb4} {tband} {vdd-vdd*bb4} {tband+50p} {vdd-vdd*cb4})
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

* Phase-order detector on its bias output, its result into a kit inverter as the logic reads it
Xqord vdd 0 ip in qp qn en q_lags ib_qord qorder
Xlags q_lags 0 0 vdd_logic vdd_logic q_lags_b sky130_fd_sc_hd__inv_1

* Tank loads, an estimate for the divider and buffer inputs and their wires
Clip ip 0 {cload}
Clin in 0 {cload}
Clqp qp 0 {cload}
Clqn qn 0 {cload}

* Start in the chosen mode
* The .ic sets a small current in the I coil and a 30 ps current pulse then puts a
* charge on the Q tank a quarter period later in phase, which starts one mode only. The
* pulse sources carry no current afterwards.
.ic v(ip)={cmic+kicki} v(in)={cmic-kicki} v(qp)={cmic} v(qn)={cmic}
Ikick_p 0 qp pulse(0 {kickdir*0.6m} 20p 1p 1p 30p 1)
Ikick_n qn 0 pulse(0 {kickdir*0.6m} 20p 1p 1p 30p 1)

* Disturb the Q tank alone once more after the vctrl step
* A simulation has no noise, so a mode that has lost its stability can sit near
* quadrature for a hundred ns or more. This charge moves the I/Q phase by about 0.7
* degrees, and the windows after it show whether the error decays or grows.
Iprobe_p 0 qp pulse(0 0.6m {tprobe} 1p 1p 30p 1)
Iprobe_n qn 0 pulse(0 0.6m {tprobe} 1p 1p 30p 1)

.options method=trap
.csparam mode={mode}
.csparam band={band}
.csparam band2={band2}
.csparam twin={twin}
.csparam tstop={tstop}
.csparam vddset={vdd}
.tran {tstep} {tstop} 0 {tstep}

.control
echo "progress: mode $&mode, band $&band then $&band2"
run
let vi = v(ip)-v(in)
let vq = v(qp)-v(qn)
echo "progress: transient done, reading windows"

* Read every window after the start, from its first I crossing over 8 cycles
let nwin = floor(tstop/twin) - 2
let held = 1
let tchange = -1
let changes = 0
let least_lag = 90
let qerr = vector(60)*0
let k = 0
while k < nwin
  let tread = (k+2)*twin
  let tend = tread + twin
  let ta = 0
  let tb = 0
  let tq = 0
  let ai = 0
  let aq = 0
  let lq = 0
  meas tran ta when vi=0 rise=1 td=$&tread
  meas tran tb when vi=0 rise=9 td=$&tread
  meas tran tq when vq=0 rise=1 td=$&ta
  meas tran ai max vi from=$&tread to=$&tend
  meas tran aq max vq from=$&tread to=$&tend
  meas tran lq avg v(q_lags) from=$&tread to=$&tend
  let f = 0
  let lag = 0
  if tb > ta
    let f = 8/(tb-ta)/1e9
    let lag = 360*(tq-ta)*f*1e9
    let lag = lag-360*floor((lag+180)/360)
  end
  let order = 0
  if tb > ta and lag > 0
    let order = 1
  end
  if tb > ta and lag < 0
    let order = -1
  end
  let detector = 0
  if lq > vddset/2
    let detector = 1
  end
  if order = mode and abs(lag) < abs(least_lag)
    let least_lag = lag
  end
  if order <> mode
    let held = 0
    let changes = changes + 1
    if tchange < 0
      let tchange = tread*1e9
    end
  end
  let qerr[k] = abs(abs(lag)-90)
  if order <> mode
    let qerr[k] = 180
  end
  let tns = tread*1e9
  set tname = "$&tns"
  set oname = "lags"
  if order < 0
    set oname = "leads"
  end
  if order = 0
    set oname = "none"
  end
  echo "window $tname ns: q $oname, lag $&lag deg, f $&f GHz, swing i $&ai v, q $&aq v, q_lags $&detector"
  let k = k + 1
end

* Judge the quadrature error after the late disturbance
* The mode holds only if no window left it and the error in the last window is under
* 5 degrees and has not grown by more than 0.3 degrees over the last 50 ns.
let errend = qerr[nwin-1]
let errbefore = qerr[nwin-6]
let leaving = 0
if errend > 5 or errend > errbefore + 0.3
  let leaving = 1
  let held = 0
end
echo "windows_in_other_mode = $&changes"
echo "least_lag_deg = $&least_lag"
echo "quad_error_end_deg = $&errend"
echo "quad_error_50ns_before_deg = $&errbefore"
echo "leaving = $&leaving"
echo "mode_change_ns = $&tchange"
echo "mode_held = $&held"
.endc
.end
