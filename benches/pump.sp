* Charge pump DC currents and matching
.include header.spice
.include cells.spice

.options method=trap

V1 vdd 0 {vdd}
* Pump bias filters engaged, as after Lock
Vtail_short tail_short 0 0

* Bias output as a kit PMOS mirror of a 20 uA reference
Iref_bias bias_diode 0 20u
XMbias_d bias_diode bias_diode vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMbias_o ib bias_diode vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Dividers as in the bias block, about 50 kohm each
XRmid_t vdd vmid 0 sky130_fd_pr__res_high_po w=0.35 l=107
XRmid_b vmid 0 0 sky130_fd_pr__res_high_po w=0.35 l=107
XRpump_t vdd vpump 0 sky130_fd_pr__res_high_po w=0.35 l=214
XRpump_b vpump 0 0 sky130_fd_pr__res_high_po w=0.35 l=71

* Steering inputs from kit inverters, as the PFD drives them
Vup_in up_in 0 0
Vdn_in dn_in 0 0
Xup_b up_in 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
Xup upb 0 0 vdd vdd up sky130_fd_sc_hd__inv_2
Xdn_b dn_in 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2
Xdn dnb 0 0 vdd vdd dn sky130_fd_sc_hd__inv_2

* Code and preset from kit inverters
Vcode0 c0_in 0 0
Vcode1 c1_in 0 0
Vcode2 c2_in 0 {vdd}
Vpreset_in preset_in 0 {vdd}
Xc0 c0_in 0 0 vdd vdd icp0 sky130_fd_sc_hd__inv_1
Xc1 c1_in 0 0 vdd vdd icp1 sky130_fd_sc_hd__inv_1
Xc2 c2_in 0 0 vdd vdd icp2 sky130_fd_sc_hd__inv_1
Xpre preset_in 0 0 vdd vdd preset sky130_fd_sc_hd__inv_1

* Resistor drawn like R1 of the loop filter, to read Icp x R1
Vr1_check r1_check 0 1
XR1_check r1_check 0 0 sky130_fd_pr__res_high_po w=1.41 l=50.9

* vctrl held by a source
Vhold vctrl 0 0.9

* Supply of the pump alone
Vsense vdd vdd_pump 0

Xpump vdd_pump 0 up upb dn dnb ib icp0 icp1 icp2 preset vmid vpump vctrl vlo vhi tail_short pump

.control
set noaskquit
echo "pump: operating point at code 3"
op
let vsupply = v(vdd)
let vtop = vsupply - 0.45
let vstep = (vtop - 0.45) / 9
let vhalf = vsupply / 2
set vs = $&vsupply
set vt = $&vtop
set vd = $&vstep
set vh = $&vhalf
echo "vdd_v = $vs"
echo "vpump_v = $&v(vpump)"
echo "vmid_v = $&v(vmid)"
let r1_kohm = -1 / i(vr1_check) / 1000
set r1k = $&r1_kohm
echo "r1_kohm = $r1k"

* Sweep the window in four steering states
echo "pump: window sweep, both on"
alter vup_in dc = $vs
alter vdn_in dc = $vs
dc vhold 0.45 $vt $vd
let both_current = i(vhold)
echo "pump: window sweep, UP alone"
alter vdn_in dc = 0
dc vhold 0.45 $vt $vd
let up_current = i(vhold)
echo "pump: window sweep, DN alone"
alter vup_in dc = 0
alter vdn_in dc = $vs
dc vhold 0.45 $vt $vd
let dn_current = -i(vhold)
echo "pump: window sweep, both steered to the dummy node"
alter vdn_in dc = 0
dc vhold 0.45 $vt $vd
let dummy_error = v(xpump.dummy) - v(vctrl)
let replica_error = v(xpump.replica) - v(vctrl)
let window = v(vctrl)
let up_current = dc2.up_current
let dn_current = dc3.dn_current
let both_current = dc1.both_current

* Tabulate the window
echo "pump: vctrl (V), I_up, I_dn, both-on net (uA), dummy error (mV)"
let npoints = length(window)
let k = 0
while k < npoints
  let vk = window[k]
  let iup_k = up_current[k] * 1e6
  let idn_k = dn_current[k] * 1e6
  let net_k = both_current[k] * 1e6
  let err_k = dummy_error[k] * 1e3
  echo "  $&vk $&iup_k $&idn_k $&net_k $&err_k"
  let k = k + 1
end

* Worst figures across the window
let average = (up_current + dn_current) / 2
let split = 100 * abs(up_current - dn_current) / average
let net = 100 * abs(both_current) / average
let mismatch_pct = vecmax(split)
let both_on_net_pct = vecmax(net)
let i_up_min_ua = vecmin(up_current) * 1e6
let i_up_max_ua = vecmax(up_current) * 1e6
let i_dn_min_ua = vecmin(dn_current) * 1e6
let i_dn_max_ua = vecmax(dn_current) * 1e6
let dummy_error_mv = vecmax(abs(dummy_error)) * 1e3
let replica_error_mv = vecmax(abs(replica_error)) * 1e3
echo "points = $&npoints"
echo "mismatch_pct = $&mismatch_pct"
echo "both_on_net_pct = $&both_on_net_pct"
echo "i_up_min_ua = $&i_up_min_ua"
echo "i_up_max_ua = $&i_up_max_ua"
echo "i_dn_min_ua = $&i_dn_min_ua"
echo "i_dn_max_ua = $&i_dn_max_ua"
echo "dummy_error_mv = $&dummy_error_mv"
echo "replica_error_mv = $&replica_error_mv"

* Find the flag thresholds
echo "pump: flag thresholds"
let vlo_start = 0.2778 * $vs - 0.05
let vlo_stop = 0.2778 * $vs + 0.05
let vhi_start = 0.7222 * $vs - 0.05
let vhi_stop = 0.7222 * $vs + 0.05
set lo1 = $&vlo_start
set lo2 = $&vlo_stop
set hi1 = $&vhi_start
set hi2 = $&vhi_stop
dc vhold $lo1 $lo2 2m
meas dc vlo_threshold when v(vlo)=$vh fall=1
let vlo_threshold_v = vlo_threshold
echo "vlo_threshold_v = $&vlo_threshold_v"
dc vhold $hi1 $hi2 2m
meas dc vhi_threshold when v(vhi)=$vh rise=1
let vhi_threshold_v = vhi_threshold
let vhi_margin_v = $vs - vhi_threshold
echo "vhi_threshold_v = $&vhi_threshold_v"
echo "vhi_below_vdd_v = $&vhi_margin_v"

* Read the current at vmid for codes 0, 3 and 6
alter vhold dc = $vh
foreach code 0 3 6
  echo "pump: code $code at vmid"
  let b0 = $code % 2
  let b1 = floor($code / 2) % 2
  let b2 = floor($code / 4) % 2
  let in0 = (1 - b0) * $vs
  let in1 = (1 - b1) * $vs
  let in2 = (1 - b2) * $vs
  set c0 = $&in0
  set c1 = $&in1
  set c2 = $&in2
  alter vcode0 dc = $c0
  alter vcode1 dc = $c1
  alter vcode2 dc = $c2
  alter vup_in dc = $vs
  alter vdn_in dc = 0
  op
  let iup_code = i(vhold) * 1e6
  set iup = $&iup_code
  alter vup_in dc = 0
  alter vdn_in dc = $vs
  op
  let idn_code = -i(vhold) * 1e6
  set idn = $&idn_code
  alter vdn_in dc = 0
  op
  let idle_supply = i(vsense) * 1e6
  let icp_code = ($iup + $idn) / 2
  let split_code = 100 * ($iup - $idn) / icp_code
  echo "i_up_ua_code$code = $iup"
  echo "i_dn_ua_code$code = $idn"
  echo "icp_ua_code$code = $&icp_code"
  let icp_r1 = icp_code * $r1k / 1000
  echo "icp_r1_v_code$code = $&icp_r1"
  echo "mismatch_pct_code$code = $&split_code"
  echo "supply_idle_ua_code$code = $&idle_supply"
end

* Read the steering overdrive and the reference loop's headroom at vmid, code 3
echo "pump: steering and reference operating point"
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = $vs
alter vup_in dc = $vs
alter vdn_in dc = 0
op
let up_gate = v(vctrl) - @m.xpump.xmsuo.msky130_fd_pr__pfet_01v8_lvt[vgs]
let up_overdrive = v(xpump.nup) - up_gate - @m.xpump.xmsuo.msky130_fd_pr__pfet_01v8_lvt[vth]
let follower_vds = v(xpump.vbp) - v(xpump.rsense)
let amplifier_top = v(xpump.atail) - v(xpump.agate)
echo "steer_up_overdrive_v = $&up_overdrive"
echo "reference_follower_vds_v = $&follower_vds"
echo "reference_amplifier_top_v = $&amplifier_top"
alter vup_in dc = 0
alter vdn_in dc = $vs
op
let dn_gate = v(vctrl) + @m.xpump.xmsdo.msky130_fd_pr__nfet_01v8_lvt[vgs]
let dn_overdrive = dn_gate - v(xpump.ndn) - @m.xpump.xmsdo.msky130_fd_pr__nfet_01v8_lvt[vth]
echo "steer_dn_overdrive_v = $&dn_overdrive"
.endc

.end
