* Phase-frequency detector testbench
.include header.spice
.include cells.spice
.options method=trap

V1 vdd 0 {vdd}
* Pump bias filters engaged, as after Lock
Vtail_short tail_short 0 0

* Reference and feedback edges every 10 ns through kit inverters
* fb lags ref by 0, 0, 5, -5, 20, -20, 50, -50, 1000 and -1000 ps in cycles 0 to 9
Vref refin 0 pwl(0 {vdd} 1985p {vdd} 2015p 0 6985p 0 7015p {vdd} 11985p {vdd} 12015p 0 16985p 0 17015p {vdd} 21985p {vdd} 22015p 0 26985p 0 27015p {vdd} 31985p {vdd} 32015p 0 36985p 0 37015p {vdd} 41985p {vdd} 42015p 0 46985p 0 47015p {vdd} 51985p {vdd} 52015p 0 56985p 0 57015p {vdd} 61985p {vdd} 62015p 0 66985p 0 67015p {vdd} 71985p {vdd} 72015p 0 76985p 0 77015p {vdd} 81985p {vdd} 82015p 0 86985p 0 87015p {vdd} 91985p {vdd} 92015p 0 96985p 0 97015p {vdd})
Vfb fbin 0 pwl(0 {vdd} 1985p {vdd} 2015p 0 6985p 0 7015p {vdd} 11985p {vdd} 12015p 0 16985p 0 17015p {vdd} 21990p {vdd} 22020p 0 26990p 0 27020p {vdd} 31980p {vdd} 32010p 0 36980p 0 37010p {vdd} 42005p {vdd} 42035p 0 47005p 0 47035p {vdd} 51965p {vdd} 51995p 0 56965p 0 56995p {vdd} 62035p {vdd} 62065p 0 67035p 0 67065p {vdd} 71935p {vdd} 71965p 0 76935p 0 76965p {vdd} 82985p {vdd} 83015p 0 87985p 0 88015p {vdd} 90985p {vdd} 91015p 0 95985p 0 96015p {vdd})
Xdrvr refin 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
Xdrvf fbin 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2

* Detector on its own supply sense
Vsense vdd vddp 0
Xpfd vddp 0 ref fb up upb dn dnb pfd

* Charge pump and loop filter as the load
Xpump vdd 0 up upb dn dnb ib icp0 icp1 icp2 preset vmid vpump vctrl vlo vhi tail_short pump
Xfilter vctrl 0 lpf
.ic v(vctrl)={vdd/2} v(xfilter.zero)={vdd/2}

* Pump bias from a kit PMOS mirror of a 20 uA reference
Iref bias_diode 0 20u
XMbias_d bias_diode bias_diode vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMbias_o ib bias_diode vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Pump references from kit resistor dividers
XRmid_t vdd vmid 0 sky130_fd_pr__res_high_po w=0.35 l=107
XRmid_b vmid 0 0 sky130_fd_pr__res_high_po w=0.35 l=107
XRpump_t vdd vpump 0 sky130_fd_pr__res_high_po w=0.35 l=214
XRpump_b vpump 0 0 sky130_fd_pr__res_high_po w=0.35 l=71

* Pump code 3 and preset off through kit inverters
Vcode_on code_on 0 0
Vcode_off code_off 0 {vdd}
Xc0 code_on 0 0 vdd vdd icp0 sky130_fd_sc_hd__inv_1
Xc1 code_on 0 0 vdd vdd icp1 sky130_fd_sc_hd__inv_1
Xc2 code_off 0 0 vdd vdd icp2 sky130_fd_sc_hd__inv_1
Xpre code_off 0 0 vdd vdd preset sky130_fd_sc_hd__inv_1

.tran 10p 102n

.control
run
echo "pfd: measuring"
let vsup = v(vdd)[0]
let half = vsup/2

* Measure UP and DN widths in every cycle
meas tran upw0 trig v(up) val=half rise=1 targ v(up) val=half fall=1
meas tran dnw0 trig v(dn) val=half rise=1 targ v(dn) val=half fall=1
meas tran upw1 trig v(up) val=half rise=2 targ v(up) val=half fall=2
meas tran dnw1 trig v(dn) val=half rise=2 targ v(dn) val=half fall=2
meas tran upw2 trig v(up) val=half rise=3 targ v(up) val=half fall=3
meas tran dnw2 trig v(dn) val=half rise=3 targ v(dn) val=half fall=3
meas tran upw3 trig v(up) val=half rise=4 targ v(up) val=half fall=4
meas tran dnw3 trig v(dn) val=half rise=4 targ v(dn) val=half fall=4
meas tran upw4 trig v(up) val=half rise=5 targ v(up) val=half fall=5
meas tran dnw4 trig v(dn) val=half rise=5 targ v(dn) val=half fall=5
meas tran upw5 trig v(up) val=half rise=6 targ v(up) val=half fall=6
meas tran dnw5 trig v(dn) val=half rise=6 targ v(dn) val=half fall=6
meas tran upw6 trig v(up) val=half rise=7 targ v(up) val=half fall=7
meas tran dnw6 trig v(dn) val=half rise=7 targ v(dn) val=half fall=7
meas tran upw7 trig v(up) val=half rise=8 targ v(up) val=half fall=8
meas tran dnw7 trig v(dn) val=half rise=8 targ v(dn) val=half fall=8
meas tran upw8 trig v(up) val=half rise=9 targ v(up) val=half fall=9
meas tran dnw8 trig v(dn) val=half rise=9 targ v(dn) val=half fall=9
meas tran upw9 trig v(up) val=half rise=10 targ v(up) val=half fall=10
meas tran dnw9 trig v(dn) val=half rise=10 targ v(dn) val=half fall=10

* Report the minimum pulse at lock
let up_lock = upw1*1e12
let dn_lock = dnw1*1e12
let min_lock = (up_lock + dn_lock)/2
echo "up_width_lock_ps = $&up_lock"
echo "dn_width_lock_ps = $&dn_lock"
meas tran up_peak max v(up) from=11n to=15n
meas tran dn_peak max v(dn) from=11n to=15n
echo "up_peak_lock_v = $&up_peak"
echo "dn_peak_lock_v = $&dn_peak"

* Measure the reset delay from the later output to the flip-flop reset pins
meas tran tqup when v(up)=half rise=2
meas tran tqdn when v(dn)=half rise=2
meas tran trst when v(xpfd.rstb)=half fall=2
let later = tqup
if tqdn > tqup
  let later = tqdn
end
let reset_delay = (trst - later)*1e12
echo "reset_delay_ps = $&reset_delay"

* Measure the UP and DN mismatch at lock
meas tran tupr when v(up)=half rise=2
meas tran tdnr when v(dn)=half rise=2
meas tran tupf when v(up)=half fall=2
meas tran tdnf when v(dn)=half fall=2
let rise_skew = (tupr - tdnr)*1e12
let fall_skew = (tupf - tdnf)*1e12
echo "up_dn_rise_skew_ps = $&rise_skew"
echo "up_dn_fall_skew_ps = $&fall_skew"

* Measure true to complement alignment at lock
meas tran tubf when v(upb)=half fall=2
meas tran tubr when v(upb)=half rise=2
meas tran tdbf when v(dnb)=half fall=2
meas tran tdbr when v(dnb)=half rise=2
let up_on = (tupr - tubf)*1e12
let up_off = (tupf - tubr)*1e12
let dn_on = (tdnr - tdbf)*1e12
let dn_off = (tdnf - tdbr)*1e12
echo "up_upb_skew_on_ps = $&up_on"
echo "up_upb_skew_off_ps = $&up_off"
echo "dn_dnb_skew_on_ps = $&dn_on"
echo "dn_dnb_skew_off_ps = $&dn_off"

* Check the transfer through zero for a dead zone
let net = (upw2 - dnw2)*1e12
echo "net_up_minus_dn_p5ps_ps = $&net"
let net = (upw3 - dnw3)*1e12
echo "net_up_minus_dn_m5ps_ps = $&net"
let net = (upw4 - dnw4)*1e12
echo "net_up_minus_dn_p20ps_ps = $&net"
let net = (upw5 - dnw5)*1e12
echo "net_up_minus_dn_m20ps_ps = $&net"
let net = (upw6 - dnw6)*1e12
echo "net_up_minus_dn_p50ps_ps = $&net"
let net = (upw7 - dnw7)*1e12
echo "net_up_minus_dn_m50ps_ps = $&net"
let net = (upw8 - dnw8)*1e12
echo "net_up_minus_dn_p1ns_ps = $&net"
let wide = dnw8*1e12
echo "dn_width_p1ns_ps = $&wide"
let net = (upw9 - dnw9)*1e12
echo "net_up_minus_dn_m1ns_ps = $&net"
let wide = upw9*1e12
echo "up_width_m1ns_ps = $&wide"

* Report gain and offset from pairs of opposite errors, a dead zone pulls the gain toward zero
let gain_5 = (upw2 - dnw2 - upw3 + dnw3)/10e-12
let gain_20 = (upw4 - dnw4 - upw5 + dnw5)/40e-12
let gain_50 = (upw6 - dnw6 - upw7 + dnw7)/100e-12
let offset = (upw2 - dnw2 + upw3 - dnw3)*1e12/2
echo "gain_5ps = $&gain_5"
echo "gain_20ps = $&gain_20"
echo "gain_50ps = $&gain_50"
echo "offset_at_5ps_ps = $&offset"

* Measure supply current over the lock cycle
meas tran isup avg i(Vsense) from=11n to=21n
let i_ua = isup*1e6
echo "i_vdd_100mhz_ua = $&i_ua"
echo "pfd: done"
.endc
.end
