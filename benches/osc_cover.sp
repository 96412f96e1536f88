* QVCO coverage bench
.include header.spice
.include cells.spice

.param band=16 vc=0.9 trimi=16 trimq=16 varshare=0.79
.param tstop=12n tsettle=8n kicki=0.0006 kickdir=1 cmic=0.9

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

.control
* Run the band edges, three band pairs for overlap and Kvco at band 15
* The last two points sit 50 mV either side of VDD/2.
compose pb values 0 0 1 15 15 16 30 31 31 15 15
compose pm values 450 1350 450 450 1350 450 1350 450 1350 850 950
let f = vector(11)*0
let n = 0
while n < 11
  let bset = pb[n]
  let vcset = pm[n]/1000
  if n > 8
    let vcset = $vsupply/2 + (pm[n]-900)/1000
  end
  alterparam band = $&bset
  alterparam vc = $&vcset
  reset
  tran 3p 16n 0 3p
  let vi = v(ip)-v(in)
  let ta = 0
  let tb = 0
  meas tran ta when vi=0 rise=1 td=12n
  meas tran tb when vi=0 rise=11 td=12n
  if tb > ta
    let f[n] = 10e-9/(tb-ta)
  end
  if n = 0
    let vsup = v(vdd)[0]
    set vsupply = "$&vsup"
  end
  destroy
  let n = n + 1
end

* Report the edges, the overlaps and the gain
let f_low_ghz = f[0]
let f_high_ghz = f[8]
let span_band0_mhz = (f[1]-f[0])*1e3
let span_band15_mhz = (f[4]-f[3])*1e3
let overlap_band0_1_mhz = (f[1]-f[2])*1e3
let overlap_band15_16_mhz = (f[4]-f[5])*1e3
let overlap_band30_31_mhz = (f[6]-f[7])*1e3
let kvco_band15_mhz_per_v = (f[10]-f[9])/0.1*1e3
let f_band15_vmid_ghz = (f[9]+f[10])/2
let missing = 0
let n = 0
while n < 11
  if f[n] = 0
    let missing = missing + 1
  end
  let n = n + 1
end
echo "f_low_ghz = $&f_low_ghz"
echo "f_high_ghz = $&f_high_ghz"
echo "span_band0_mhz = $&span_band0_mhz"
echo "span_band15_mhz = $&span_band15_mhz"
echo "overlap_band0_1_mhz = $&overlap_band0_1_mhz"
echo "overlap_band15_16_mhz = $&overlap_band15_16_mhz"
echo "overlap_band30_31_mhz = $&overlap_band30_31_mhz"
echo "f_band15_vmid_ghz = $&f_band15_vmid_ghz"
echo "kvco_band15_mhz_per_v = $&kvco_band15_mhz_per_v"
echo "failed_points = $&missing"
.endc
.end
