HIMQO loop parameters at the preset band
.include header.spice
.include cells.spice
.include preset.spice

* Supplies
Vdd vdd 0 {vdd}
Vload_supply vdd_load 0 {vdd}

* Register outputs held at the preset codes
Ven en 0 {vdd}
Vrst rst_n 0 pwl(0 0 {reset_ns*1n} 0 {reset_ns*1n+50p} {vdd})
Vpreset preset 0 0
Vb0 b0 0 {band0}
Vb1 b1 0 {band1}
Vb2 b2 0 {band2}
Vb3 b3 0 {band3}
Vb4 b4 0 {band4}
Vti0 ti0 0 {ti0}
Vti1 ti1 0 {ti1}
Vti2 ti2 0 {ti2}
Vti3 ti3 0 {ti3}
Vti4 ti4 0 {ti4}
Vtq0 tq0 0 {tq0}
Vtq1 tq1 0 {tq1}
Vtq2 tq2 0 {tq2}
Vtq3 tq3 0 {tq3}
Vtq4 tq4 0 {tq4}
Vicp0 icp0 0 {icp0}
Vicp1 icp1 0 {icp1}
Vicp2 icp2 0 {icp2}
Xswap q_lags 0 0 vdd vdd swap sky130_fd_sc_hd__inv_1

* Bias and clocks as in the PLL, vctrl held by a source
Xbias vdd 0 en ib_swi ib_cpli ib_swq ib_cplq ib_div ib_dum ib_bufd ib_bufi ib_bufq ib_qord
+ ib_pump vmid vvar vpump bias
Xclocks vdd 0 en vctrl vvar ib_swi ib_cpli ib_swq ib_cplq ib_div ib_dum ib_bufd
+ ib_bufi ib_bufq ib_qord b0 b1 b2 b3 b4 ti0 ti1 ti2 ti3 ti4 tq0 tq1 tq2 tq3 tq4
+ rst_n swap clk_i clk_q fb ph0 ph1 ph2 ph3 q_lags clocks
* Offset and ramp are altered between the three runs below
.param offset=-0.05 ramp=0 stop_ns=20
Vtune vctrl 0 pwl(0 {vctrl+offset} 12n {vctrl+offset} 16n {vctrl+offset+ramp} 20n {vctrl+offset}
+ 24n {vctrl+offset+ramp})
Xload_i clk_i 0 0 vdd_load vdd_load clk_i_load sky130_fd_sc_hd__clkbuf_16
Xload_q clk_q 0 0 vdd_load vdd_load clk_q_load sky130_fd_sc_hd__clkbuf_16
Cwire_i clk_i_load 0 100f
Cwire_q clk_q_load 0 100f

* Pump into a source at vmid, UP alone then DN alone
Vup up 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
Vupb upb 0 pwl(0 0 10n 0 10.05n {vdd})
Vdn dn 0 pwl(0 0 10n 0 10.05n {vdd})
Vdnb dnb 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
Xpump vdd 0 up upb dn dnb ib_pump icp0 icp1 icp2 preset vmid vpump pump_out vlo vhi pump
Vpump_out pump_out 0 {vdd/2}

* Start in the mode with Q lagging
* A small current in the I coil and a charge step on the Q tank start the two
* tanks a quarter period apart. A kick of one tank alone excites both modes.
.ic v(xclocks.ip)=0.9006 v(xclocks.in)=0.8994 v(xclocks.qp)=0.9 v(xclocks.qn)=0.9
Vkick_up kick_up 0 pwl(0 0 20p 0 50p {vdd})
Vkick_down kick_down 0 pwl(0 0 20p 0 50p {-vdd})
Ckick_qp kick_up xclocks.qp 10f
Ckick_qn kick_down xclocks.qn 10f
Ckick_ip 0 xclocks.ip 10f
Ckick_in 0 xclocks.in 10f
.tran {step_ps*1p} {stop_ns*1n} 0 {step_ps*1p}
.options method=trap

.control
* Run at vctrl - 50 mV, with UP then DN into the pump's source
run
meas tran up_current avg i(vpump_out) from=5n to=10n
meas tran dn_current avg i(vpump_out) from=15n to=20n
meas tran low_start when v(xclocks.ip)=v(xclocks.in) rise=1 td=12n
meas tran low_end when v(xclocks.ip)=v(xclocks.in) rise=21 td=12n
let f_low = 20 / (low_end - low_start)
let icp_ua = 0.5e6 * (up_current - dn_current)
let icp_mismatch_pct = 200 * (up_current + dn_current) / (up_current - dn_current)

* Keep the figures of this run, because the next run starts a new plot
set f_low_value = "$&f_low"
set icp_value = "$&icp_ua"
set mismatch_value = "$&icp_mismatch_pct"

* Run at vctrl + 50 mV
alterparam offset=0.05
reset
run
meas tran high_start when v(xclocks.ip)=v(xclocks.in) rise=1 td=12n
meas tran high_end when v(xclocks.ip)=v(xclocks.in) rise=21 td=12n
let f_high = 20 / (high_end - high_start)
let kvco_mhz_per_v = (f_high - $f_low_value) / 0.1 / 1e6
let f_preset_ghz = (f_high + $f_low_value) / 2e9
set kvco_value = "$&kvco_mhz_per_v"
set preset_value = "$&f_preset_ghz"

* Ramp 50 mV up, down and up again, 4 ns each, with the oscillator running
* Combining the three segments cancels a baseline current that drifts
* linearly while the swing settles.
alterparam offset=-0.025
alterparam ramp=0.05
alterparam stop_ns=24
reset
run
meas tran rise_current avg i(vtune) from=12n to=16n
meas tran fall_current avg i(vtune) from=16n to=20n
meas tran again_current avg i(vtune) from=20n to=24n
let vctrl_cap_pf = -1e12 * ((rise_current + again_current) / 4 - fall_current / 2) / 12.5e6

echo "f_preset_ghz = $preset_value"
echo "kvco_mhz_per_v = $kvco_value"
echo "vctrl_cap_pf = $&vctrl_cap_pf"
echo "icp_ua = $icp_value"
echo "icp_mismatch_pct = $mismatch_value"
.endc
.end
