* Charge pump pulses, preset and flags
.include header.spice
.include cells.spice

.options method=trap

V1 vdd 0 {vdd}
* Pump bias filters shorted, as before Lock
Vtail_short tail_short 0 {vdd}

* Bias outputs as kit PMOS mirrors of a 20 uA reference
Iref_bias bias_diode 0 20u
XMbias_d bias_diode bias_diode vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMbias_a ib_a bias_diode vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMbias_b ib_b bias_diode vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMbias_c ib_c bias_diode vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Dividers as in the bias block, about 50 kohm each
XRmid_t vdd vmid 0 sky130_fd_pr__res_high_po w=0.35 l=107
XRmid_b vmid 0 0 sky130_fd_pr__res_high_po w=0.35 l=107
XRpump_t vdd vpump 0 sky130_fd_pr__res_high_po w=0.35 l=214
XRpump_b vpump 0 0 sky130_fd_pr__res_high_po w=0.35 l=71

* Code 3 from kit inverters
Vcode_on code_on 0 0
Vcode_off code_off 0 {vdd}
Xc0 code_on 0 0 vdd vdd icp0 sky130_fd_sc_hd__inv_1
Xc1 code_on 0 0 vdd vdd icp1 sky130_fd_sc_hd__inv_1
Xc2 code_off 0 0 vdd vdd icp2 sky130_fd_sc_hd__inv_1

* Idle steering for the preset pumps
Vidle_low idle_low 0 0
Vidle_high idle_high 0 {vdd}
Xidle_up idle_low 0 0 vdd vdd idle_upb sky130_fd_sc_hd__inv_2
Xidle_upn idle_high 0 0 vdd vdd idle_up sky130_fd_sc_hd__inv_2
Xidle_dn idle_low 0 0 vdd vdd idle_dnb sky130_fd_sc_hd__inv_2
Xidle_dnn idle_high 0 0 vdd vdd idle_dn sky130_fd_sc_hd__inv_2

* Preset from 10 ns on, for the pumps starting at the window edges
Vpreset_edge preset_edge_src 0 PWL(0 {vdd} 10n {vdd} 10.03n 0)
Xpreset_edge preset_edge_src 0 0 vdd vdd preset_edge sky130_fd_sc_hd__inv_1

* Pump a starts at the bottom of the window
Xpump_a vdd 0 idle_up idle_upb idle_dn idle_dnb ib_a icp0 icp1 icp2 preset_edge vmid vpump vctrl_a vlo_a vhi_a tail_short pump
Xfilter_a vctrl_a 0 lpf
Cvaractor_a vctrl_a 0 1p

* Pump b starts at the top of the window
Xpump_b vdd 0 idle_up idle_upb idle_dn idle_dnb ib_b icp0 icp1 icp2 preset_edge vmid vpump vctrl_b vlo_b vhi_b tail_short pump
Xfilter_b vctrl_b 0 lpf
Cvaractor_b vctrl_b 0 1p

.ic v(vctrl_a)=0.45 v(xfilter_a.zero)=0.45 v(vctrl_b)={vdd-0.45} v(xfilter_b.zero)={vdd-0.45}

* UP pulses, 1 ns alone, then 0.3 ns with DN
Vup_src up_src 0 PWL(
+ 0 0
+ 250n 0 250.03n {vdd} 251n {vdd} 251.03n 0
+ 260n 0 260.03n {vdd} 261n {vdd} 261.03n 0
+ 270n 0 270.03n {vdd} 271n {vdd} 271.03n 0
+ 280n 0 280.03n {vdd} 281n {vdd} 281.03n 0
+ 290n 0 290.03n {vdd} 291n {vdd} 291.03n 0
+ 450n 0 450.03n {vdd} 450.3n {vdd} 450.33n 0
+ 460n 0 460.03n {vdd} 460.3n {vdd} 460.33n 0
+ 470n 0 470.03n {vdd} 470.3n {vdd} 470.33n 0
+ 480n 0 480.03n {vdd} 480.3n {vdd} 480.33n 0
+ 490n 0 490.03n {vdd} 490.3n {vdd} 490.33n 0
+ )
Vup_src_n up_src_n 0 PWL(
+ 0 {vdd}
+ 250n {vdd} 250.03n 0 251n 0 251.03n {vdd}
+ 260n {vdd} 260.03n 0 261n 0 261.03n {vdd}
+ 270n {vdd} 270.03n 0 271n 0 271.03n {vdd}
+ 280n {vdd} 280.03n 0 281n 0 281.03n {vdd}
+ 290n {vdd} 290.03n 0 291n 0 291.03n {vdd}
+ 450n {vdd} 450.03n 0 450.3n 0 450.33n {vdd}
+ 460n {vdd} 460.03n 0 460.3n 0 460.33n {vdd}
+ 470n {vdd} 470.03n 0 470.3n 0 470.33n {vdd}
+ 480n {vdd} 480.03n 0 480.3n 0 480.33n {vdd}
+ 490n {vdd} 490.03n 0 490.3n 0 490.33n {vdd}
+ )

* DN pulses, 1 ns alone, then 0.3 ns with UP
Vdn_src dn_src 0 PWL(
+ 0 0
+ 350n 0 350.03n {vdd} 351n {vdd} 351.03n 0
+ 360n 0 360.03n {vdd} 361n {vdd} 361.03n 0
+ 370n 0 370.03n {vdd} 371n {vdd} 371.03n 0
+ 380n 0 380.03n {vdd} 381n {vdd} 381.03n 0
+ 390n 0 390.03n {vdd} 391n {vdd} 391.03n 0
+ 450n 0 450.03n {vdd} 450.3n {vdd} 450.33n 0
+ 460n 0 460.03n {vdd} 460.3n {vdd} 460.33n 0
+ 470n 0 470.03n {vdd} 470.3n {vdd} 470.33n 0
+ 480n 0 480.03n {vdd} 480.3n {vdd} 480.33n 0
+ 490n 0 490.03n {vdd} 490.3n {vdd} 490.33n 0
+ )
Vdn_src_n dn_src_n 0 PWL(
+ 0 {vdd}
+ 350n {vdd} 350.03n 0 351n 0 351.03n {vdd}
+ 360n {vdd} 360.03n 0 361n 0 361.03n {vdd}
+ 370n {vdd} 370.03n 0 371n 0 371.03n {vdd}
+ 380n {vdd} 380.03n 0 381n 0 381.03n {vdd}
+ 390n {vdd} 390.03n 0 391n 0 391.03n {vdd}
+ 450n {vdd} 450.03n 0 450.3n 0 450.33n {vdd}
+ 460n {vdd} 460.03n 0 460.3n 0 460.33n {vdd}
+ 470n {vdd} 470.03n 0 470.3n 0 470.33n {vdd}
+ 480n {vdd} 480.03n 0 480.3n 0 480.33n {vdd}
+ 490n {vdd} 490.03n 0 490.3n 0 490.33n {vdd}
+ )

* PFD-like drive through kit inverters
Xup_drive up_src 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
Xup_drive_n up_src_n 0 0 vdd vdd up sky130_fd_sc_hd__inv_2
Xdn_drive dn_src 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2
Xdn_drive_n dn_src_n 0 0 vdd vdd dn sky130_fd_sc_hd__inv_2

* Preset for the first 150 ns, then the pulse trains
Vpreset_start preset_start_src 0 PWL(0 0 150n 0 150.03n {vdd})
Xpreset_start preset_start_src 0 0 vdd vdd preset_start sky130_fd_sc_hd__inv_1

* Pump c drives the filter through an ammeter
Xpump_c vdd 0 up upb dn dnb ib_c icp0 icp1 icp2 preset_start vmid vpump out_c vlo_c vhi_c tail_short pump
Vmeter out_c vctrl_c 0
Xfilter_c vctrl_c 0 lpf
Cvaractor_c vctrl_c 0 1p

.ic v(vctrl_c)={vdd/2} v(xfilter_c.zero)={vdd/2}

.control
set noaskquit
echo "pump: transient, 520 ns"
tran 5p 520n 0 50p
echo "pump: measuring"

* Settle from the window edges within 5 mV of vmid
let error_a = abs(v(vctrl_a) - v(vmid))
let error_b = abs(v(vctrl_b) - v(vmid))
meas tran settle_a when error_a=5m cross=last
meas tran settle_b when error_b=5m cross=last
meas tran error_a_210n find error_a at=210n
meas tran error_b_210n find error_b at=210n
let t_preset_low_ns = (settle_a - 10n) * 1e9
let t_preset_high_ns = (settle_b - 10n) * 1e9
let preset_error_low_mv = error_a_210n * 1e3
let preset_error_high_mv = error_b_210n * 1e3
echo "t_preset_low_ns = $&t_preset_low_ns"
echo "t_preset_high_ns = $&t_preset_high_ns"
echo "preset_error_low_mv = $&preset_error_low_mv"
echo "preset_error_high_mv = $&preset_error_high_mv"

* Flags before and after preset
meas tran vlo_low_start find v(vlo_a) at=8n
meas tran vlo_low_end find v(vlo_a) at=500n
meas tran vhi_high_start find v(vhi_b) at=8n
meas tran vhi_high_end find v(vhi_b) at=500n
meas tran vhi_low_start find v(vhi_a) at=8n
meas tran vlo_high_start find v(vlo_b) at=8n
echo "vlo_at_bottom_v = $&vlo_low_start"
echo "vlo_after_preset_v = $&vlo_low_end"
echo "vhi_at_top_v = $&vhi_high_start"
echo "vhi_after_preset_v = $&vhi_high_end"
echo "vhi_at_bottom_v = $&vhi_low_start"
echo "vlo_at_top_v = $&vlo_high_start"

* Charge per pulse into the filter
meas tran q_up integ i(vmeter) from=245n to=300n
meas tran q_dn integ i(vmeter) from=345n to=400n
meas tran q_both integ i(vmeter) from=445n to=500n
meas tran q_idle integ i(vmeter) from=190n to=245n
let q_up_fc = q_up / 5 * 1e15
let q_dn_fc = -q_dn / 5 * 1e15
let q_both_fc = q_both / 5 * 1e15
let q_idle_fc = q_idle * 1e15
let q_mismatch_pct = 100 * (q_up_fc - q_dn_fc) / ((q_up_fc + q_dn_fc) / 2)
echo "q_up_fc = $&q_up_fc"
echo "q_dn_fc = $&q_dn_fc"
echo "q_mismatch_pct = $&q_mismatch_pct"
echo "q_both_net_fc = $&q_both_fc"
echo "q_idle_55ns_fc = $&q_idle_fc"

* Dummy node during the trains
let dummy_error = v(xpump_c.dummy) - v(out_c)
meas tran dummy_max max dummy_error from=245n to=500n
meas tran dummy_min min dummy_error from=245n to=500n
let dummy_max_mv = dummy_max * 1e3
let dummy_min_mv = dummy_min * 1e3
echo "dummy_error_max_mv = $&dummy_max_mv"
echo "dummy_error_min_mv = $&dummy_min_mv"
meas tran vctrl_c_end find v(vctrl_c) at=519n
echo "vctrl_end_v = $&vctrl_c_end"
.endc

.end
