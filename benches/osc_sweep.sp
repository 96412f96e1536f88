* QVCO band sweep in one transient
.include header.spice
.include cells.spice

* mode = 1 starts the Q-lagging mode and -1 the Q-leading one. midpass = 1 adds a third
* pass at vmid for the tuning table, and early = 1 reads the first four points alone.
.param mode=1 midpass=0 early=0 tstep=6p trimi=0 trimq=0
.param kicki=0.0006 kickdir={mode} cmic=0.9 vclo=0.45 vchi={vdd-0.45} vcmid={vdd/2}
.param tstop={early > 0.5 ? 60n : (midpass > 0.5 ? 908.5n : 593.5n)}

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
Vc vcsrc 0 pwl(0 {vclo} 320n {vclo} 320.1n {vchi} 593n {vchi} 593.1n {vcmid})
XRc vcsrc vctrl 0 sky130_fd_pr__res_high_po_0p69 l=2
XCc2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Trim codes and enable from kit inverters, as the logic drives them
.param ti0={floor(trimi/1)-2*floor(trimi/2)} ti1={floor(trimi/2)-2*floor(trimi/4)}
.param ti2={floor(trimi/4)-2*floor(trimi/8)} ti3={floor(trimi/8)-2*floor(trimi/16)}
.param ti4={floor(trimi/16)-2*floor(trimi/32)} ti5={floor(trimi/32)-2*floor(trimi/64)}
.param tq0={floor(trimq/1)-2*floor(trimq/2)} tq1={floor(trimq/2)-2*floor(trimq/4)}
.param tq2={floor(trimq/4)-2*floor(trimq/8)} tq3={floor(trimq/8)-2*floor(trimq/16)}
.param tq4={floor(trimq/16)-2*floor(trimq/32)} tq5={floor(trimq/32)-2*floor(trimq/64)}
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
Vtail_short tail_short 0 {vdd}

* Band code from kit inverters, up at the low control voltage and down at the high one
* A set bit keeps part of its capacitance while its switch nodes charge, so a point that
* sets bit 4, 3 or 2 waits 18, 12 or 6 ns longer.
Vb0 nb0 0 pwl(0 {vdd} 36.9n {vdd} 36.95n {0} 43.9n {0} 43.95n {vdd}
+ 50.9n {vdd} 50.95n {0} 57.9n {0} 57.95n {vdd} 70.9n {vdd} 70.95n {0}
+ 77.9n {0} 77.95n {vdd} 84.9n {vdd} 84.95n {0} 91.9n {0} 91.95n {vdd}
+ 110.9n {vdd} 110.95n {0} 117.9n {0} 117.95n {vdd} 124.9n {vdd} 124.95n {0}
+ 131.9n {0} 131.95n {vdd} 144.9n {vdd} 144.95n {0} 151.9n {0} 151.95n {vdd}
+ 158.9n {vdd} 158.95n {0} 165.9n {0} 165.95n {vdd} 190.9n {vdd} 190.95n {0}
+ 197.9n {0} 197.95n {vdd} 204.9n {vdd} 204.95n {0} 211.9n {0} 211.95n {vdd}
+ 224.9n {vdd} 224.95n {0} 231.9n {0} 231.95n {vdd} 238.9n {vdd} 238.95n {0}
+ 245.9n {0} 245.95n {vdd} 264.9n {vdd} 264.95n {0} 271.9n {0} 271.95n {vdd}
+ 278.9n {vdd} 278.95n {0} 285.9n {0} 285.95n {vdd} 298.9n {vdd} 298.95n {0}
+ 305.9n {0} 305.95n {vdd} 312.9n {vdd} 312.95n {0} 351.9n {0} 351.95n {vdd}
+ 358.9n {vdd} 358.95n {0} 365.9n {0} 365.95n {vdd} 372.9n {vdd} 372.95n {0}
+ 379.9n {0} 379.95n {vdd} 386.9n {vdd} 386.95n {0} 393.9n {0} 393.95n {vdd}
+ 400.9n {vdd} 400.95n {0} 413.9n {0} 413.95n {vdd} 420.9n {vdd} 420.95n {0}
+ 427.9n {0} 427.95n {vdd} 434.9n {vdd} 434.95n {0} 441.9n {0} 441.95n {vdd}
+ 448.9n {vdd} 448.95n {0} 455.9n {0} 455.95n {vdd} 462.9n {vdd} 462.95n {0}
+ 481.9n {0} 481.95n {vdd} 488.9n {vdd} 488.95n {0} 495.9n {0} 495.95n {vdd}
+ 502.9n {vdd} 502.95n {0} 509.9n {0} 509.95n {vdd} 516.9n {vdd} 516.95n {0}
+ 523.9n {0} 523.95n {vdd} 530.9n {vdd} 530.95n {0} 543.9n {0} 543.95n {vdd}
+ 550.9n {vdd} 550.95n {0} 557.9n {0} 557.95n {vdd} 564.9n {vdd} 564.95n {0}
+ 571.9n {0} 571.95n {vdd} 578.9n {vdd} 578.95n {0} 585.9n {0} 585.95n {vdd}
+ 624.9n {vdd} 624.95n {0} 631.9n {0} 631.95n {vdd} 638.9n {vdd} 638.95n {0}
+ 645.9n {0} 645.95n {vdd} 658.9n {vdd} 658.95n {0} 665.9n {0} 665.95n {vdd}
+ 672.9n {vdd} 672.95n {0} 679.9n {0} 679.95n {vdd} 698.9n {vdd} 698.95n {0}
+ 705.9n {0} 705.95n {vdd} 712.9n {vdd} 712.95n {0} 719.9n {0} 719.95n {vdd}
+ 732.9n {vdd} 732.95n {0} 739.9n {0} 739.95n {vdd} 746.9n {vdd} 746.95n {0}
+ 753.9n {0} 753.95n {vdd} 778.9n {vdd} 778.95n {0} 785.9n {0} 785.95n {vdd}
+ 792.9n {vdd} 792.95n {0} 799.9n {0} 799.95n {vdd} 812.9n {vdd} 812.95n {0}
+ 819.9n {0} 819.95n {vdd} 826.9n {vdd} 826.95n {0} 833.9n {0} 833.95n {vdd}
+ 852.9n {vdd} 852.95n {0} 859.9n {0} 859.95n {vdd} 866.9n {vdd} 866.95n {0}
+ 873.9n {0} 873.95n {vdd} 886.9n {vdd} 886.95n {0} 893.9n {0} 893.95n {vdd}
+ 900.9n {vdd} 900.95n {0})
Vb1 nb1 0 pwl(0 {vdd} 43.9n {vdd} 43.95n {0} 57.9n {0} 57.95n {vdd}
+ 77.9n {vdd} 77.95n {0} 91.9n {0} 91.95n {vdd} 117.9n {vdd} 117.95n {0}
+ 131.9n {0} 131.95n {vdd} 151.9n {vdd} 151.95n {0} 165.9n {0} 165.95n {vdd}
+ 197.9n {vdd} 197.95n {0} 211.9n {0} 211.95n {vdd} 231.9n {vdd} 231.95n {0}
+ 245.9n {0} 245.95n {vdd} 271.9n {vdd} 271.95n {0} 285.9n {0} 285.95n {vdd}
+ 305.9n {vdd} 305.95n {0} 358.9n {0} 358.95n {vdd} 372.9n {vdd} 372.95n {0}
+ 386.9n {0} 386.95n {vdd} 400.9n {vdd} 400.95n {0} 420.9n {0} 420.95n {vdd}
+ 434.9n {vdd} 434.95n {0} 448.9n {0} 448.95n {vdd} 462.9n {vdd} 462.95n {0}
+ 488.9n {0} 488.95n {vdd} 502.9n {vdd} 502.95n {0} 516.9n {0} 516.95n {vdd}
+ 530.9n {vdd} 530.95n {0} 550.9n {0} 550.95n {vdd} 564.9n {vdd} 564.95n {0}
+ 578.9n {0} 578.95n {vdd} 631.9n {vdd} 631.95n {0} 645.9n {0} 645.95n {vdd}
+ 665.9n {vdd} 665.95n {0} 679.9n {0} 679.95n {vdd} 705.9n {vdd} 705.95n {0}
+ 719.9n {0} 719.95n {vdd} 739.9n {vdd} 739.95n {0} 753.9n {0} 753.95n {vdd}
+ 785.9n {vdd} 785.95n {0} 799.9n {0} 799.95n {vdd} 819.9n {vdd} 819.95n {0}
+ 833.9n {0} 833.95n {vdd} 859.9n {vdd} 859.95n {0} 873.9n {0} 873.95n {vdd}
+ 893.9n {vdd} 893.95n {0})
Vb2 nb2 0 pwl(0 {vdd} 57.9n {vdd} 57.95n {0} 91.9n {0} 91.95n {vdd}
+ 131.9n {vdd} 131.95n {0} 165.9n {0} 165.95n {vdd} 211.9n {vdd} 211.95n {0}
+ 245.9n {0} 245.95n {vdd} 285.9n {vdd} 285.95n {0} 372.9n {0} 372.95n {vdd}
+ 400.9n {vdd} 400.95n {0} 434.9n {0} 434.95n {vdd} 462.9n {vdd} 462.95n {0}
+ 502.9n {0} 502.95n {vdd} 530.9n {vdd} 530.95n {0} 564.9n {0} 564.95n {vdd}
+ 645.9n {vdd} 645.95n {0} 679.9n {0} 679.95n {vdd} 719.9n {vdd} 719.95n {0}
+ 753.9n {0} 753.95n {vdd} 799.9n {vdd} 799.95n {0} 833.9n {0} 833.95n {vdd}
+ 873.9n {vdd} 873.95n {0})
Vb3 nb3 0 pwl(0 {vdd} 91.9n {vdd} 91.95n {0} 165.9n {0} 165.95n {vdd}
+ 245.9n {vdd} 245.95n {0} 400.9n {0} 400.95n {vdd} 462.9n {vdd} 462.95n {0}
+ 530.9n {0} 530.95n {vdd} 679.9n {vdd} 679.95n {0} 753.9n {0} 753.95n {vdd}
+ 833.9n {vdd} 833.95n {0})
Vb4 nb4 0 pwl(0 {vdd} 165.9n {vdd} 165.95n {0} 462.9n {0} 462.95n {vdd}
+ 753.9n {vdd} 753.95n {0})
Xb0 nb0 0 0 vdd_logic vdd_logic b0 sky130_fd_sc_hd__inv_1
Xb1 nb1 0 0 vdd_logic vdd_logic b1 sky130_fd_sc_hd__inv_1
Xb2 nb2 0 0 vdd_logic vdd_logic b2 sky130_fd_sc_hd__inv_1
Xb3 nb3 0 0 vdd_logic vdd_logic b3 sky130_fd_sc_hd__inv_1
Xb4 nb4 0 0 vdd_logic vdd_logic b4 sky130_fd_sc_hd__inv_1

* Oscillator
Xqvco vddq 0 ip in qp qn vctrl vvar b0 b1 b2 b3 b4 ti0 ti1 ti2 ti3 ti4 ti5 tq0 tq1 tq2 tq3 tq4 tq5
+ ib_swi ib_cpli ib_swq ib_cplq en tail_short qvco

* Tank loads, an estimate for the divider, buffer and phase-order inputs and their wires
* The estimate puts a band's frequency within a few MHz of the clocks block's.
.param cload=79f
Clip ip 0 {cload}
Clin in 0 {cload}
Clqp qp 0 {cload}
Clqn qn 0 {cload}

* Start in the mode with Q lagging (kickdir = -1 aims at the other mode)
* The .ic sets a small current in the I coil and a 30 ps current pulse then puts a
* charge on the Q tank, which makes the start a quarter period apart in phase. A kick
* of one tank alone excites both quadrature modes equally and their contest can last
* tens of ns. The pulse sources carry no current afterwards, so nothing stays on the tanks.
.ic v(ip)={cmic+kicki} v(in)={cmic-kicki} v(qp)={cmic} v(qn)={cmic}
Ikick_p 0 qp pulse(0 {kickdir*0.6m} 20p 1p 1p 30p 1)
Ikick_n qn 0 pulse(0 {kickdir*0.6m} 20p 1p 1p 30p 1)

* The trapezoidal rule turns an oscillation at f into one at atan(pi*f*h)/(pi*h),
* 0.12 % slow at 3.2 GHz and 6 ps, so each reading is mapped back
.options method=trap
.csparam mode={mode}
.csparam midpass={midpass}
.csparam early={early}
.csparam tstep={tstep}
.tran {tstep} {tstop} 0 {tstep}
.save v(ip) v(in) v(qp) v(qn)

.control
run
let vi = v(ip)-v(in)
let vq = v(qp)-v(qn)

* Read each point over 10 cycles after its settle
compose pband values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 31 30 29 28 27 26 25 24 23 22 21 20 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
compose pstart values 30 37 44 51 64 71 78 85 104 111 118 125 138 145 152 159 184 191 198 205 218 225 232 239 258 265 272 279 292 299 306 313 345 352 359 366 373 380 387 394 407 414 421 428 435 442 449 456 475 482 489 496 503 510 517 524 537 544 551 558 565 572 579 586 618 625 632 639 652 659 666 673 692 699 706 713 726 733 740 747 772 779 786 793 806 813 820 827 846 853 860 867 880 887 894 901
let flo = vector(32)*0
let fhi = vector(32)*0
let fmid = vector(32)*0
let wrongmode = 0
let count = 64
if midpass > 0.5
  let count = 96
end
if early > 0.5
  let count = 4
end
let n = 0
while n < count
  let band = pband[n]
  let tread = (pstart[n]+3)*1n
  let ta = 0
  let tb = 0
  let tq = 0
  meas tran ta when vi=0 rise=1 td=$&tread
  meas tran tb when vi=0 rise=11 td=$&tread
  meas tran tq when vq=0 rise=1 td=$&ta
  let f = 0
  let lag = 0
  if tb > ta
    let warped = 10/(tb-ta)
    let f = tan(pi*warped*tstep)/(pi*tstep)/1e9
    let lag = 360*(tq-ta)*f*1e9
    let lag = lag-360*floor((lag+180)/360)
  end
  let inmode = 0
  if tb > ta and lag*mode > 0
    let inmode = 1
  end
  if inmode = 0
    let wrongmode = wrongmode + 1
  end
  set name = "$&band"
  if n < 32
    let flo[band] = f
    echo "f_b{$name}_lo_ghz = $&f"
    echo "mode_b{$name}_lo = $&inmode"
  end
  if n >= 32 and n < 64
    let fhi[band] = f
    echo "f_b{$name}_hi_ghz = $&f"
    echo "mode_b{$name}_hi = $&inmode"
  end
  if n >= 64
    let fmid[band] = f
    echo "f_b{$name}_mid_ghz = $&f"
  end
  let n = n + 1
end

* Find the least overlap of each band with the next one up in frequency
let overlap = 1e3
let b = 0
while b < 32
  let next = -1
  let fnext = 1e3
  let c = 0
  while c < 32
    if flo[c] > flo[b] and flo[c] < fnext
      let fnext = flo[c]
      let next = c
    end
    let c = c + 1
  end
  if next >= 0
    let ov = (fhi[b]-flo[next])*1e3
    if ov < overlap
      let overlap = ov
    end
  end
  let b = b + 1
end
let f_low_ghz = flo[0]
let f_high_ghz = fhi[31]
let missing = 0
let n = 0
while n < 32
  if flo[n] = 0 or fhi[n] = 0
    let missing = missing + 1
  end
  let n = n + 1
end
echo "f_low_ghz = $&f_low_ghz"
echo "f_high_ghz = $&f_high_ghz"
echo "overlap_mhz = $&overlap"
echo "wrong_mode_points = $&wrongmode"
echo "failed_points = $&missing"
.endc
.end
