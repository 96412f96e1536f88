* TSPC divide-by-2 testbench
.include header.spice
.include cells.spice
.options method=trap

V1 vdd 0 {vdd}

* Reset released at 2 ns through a kit inverter
Vrst rstin 0 pwl(0 0 2n 0 2.03n {vdd})
Xrst rstin 0 0 vdd vdd rst sky130_fd_sc_hd__inv_1

* Clocks at 1.35, 1.6 and 1.95 GHz, 30 ps edges through kit inverters
.param tlo=1/1.35g tnom=1/1.6g thi=1/1.95g
Vcka cka 0 pulse(0 {vdd} 0 30p 30p {tlo/2-30p} {tlo})
Vckb ckb 0 pulse(0 {vdd} 0 30p 30p {tnom/2-30p} {tnom})
Vckc ckc 0 pulse(0 {vdd} 0 30p 30p {thi/2-30p} {thi})
Xdrva cka 0 0 vdd vdd ina sky130_fd_sc_hd__inv_2
Xdrvb ckb 0 0 vdd vdd inb sky130_fd_sc_hd__inv_2
Xdrvc ckc 0 0 vdd vdd inc sky130_fd_sc_hd__inv_2

* Dividers on their own supply sense
Vsa vdd vdda 0
Vsb vdd vddb 0
Vsc vdd vddc 0
Xdiva vdda 0 ina rst outa tspc_div2
Xdivb vddb 0 inb rst outb tspc_div2
Xdivc vddc 0 inc rst outc tspc_div2

* Load each divider with the Johnson counter it drives
Xcnta vdd 0 outa rstn fba pa0 pa1 pa2 pa3 div8
Xcntb vdd 0 outb rstn fbb pb0 pb1 pb2 pb3 div8
Xcntc vdd 0 outc rstn fbc pc0 pc1 pc2 pc3 div8
Xrstn rst 0 0 vdd vdd rstn sky130_fd_sc_hd__inv_1
Cwa outa 0 5f $ wire estimate
Cwb outb 0 5f $ wire estimate
Cwc outc 0 5f $ wire estimate

.tran 10p 26n

.control
run
echo "tspc_div2: measuring"
let vsup = v(vdd)[0]
let half = vsup/2

* Check that reset holds the output
meas tran rst_min_a min v(outa) from=0.5n to=1.9n
meas tran rst_max_a max v(outa) from=0.5n to=1.9n
let rst_swing_v = rst_max_a - rst_min_a
echo "reset_hold_swing_v = $&rst_swing_v"

* Measure the divide ratio over ten output periods
meas tran ta0 when v(outa)=half rise=5
meas tran ta1 when v(outa)=half rise=15
meas tran tb0 when v(outb)=half rise=5
meas tran tb1 when v(outb)=half rise=15
meas tran tc0 when v(outc)=half rise=5
meas tran tc1 when v(outc)=half rise=15
let ratio_a = (ta1 - ta0)*1.35e9/10
let ratio_b = (tb1 - tb0)*1.6e9/10
let ratio_c = (tc1 - tc0)*1.95e9/10
echo "ratio_1p35ghz = $&ratio_a"
echo "ratio_1p6ghz = $&ratio_b"
echo "ratio_1p95ghz = $&ratio_c"

* Measure the counter output, which must be the input over 16
meas tran fa0 when v(fba)=half rise=1
meas tran fa1 when v(fba)=half rise=2
meas tran fc0 when v(fbc)=half rise=2
meas tran fc1 when v(fbc)=half rise=3
let chain_a = (fa1 - fa0)*1.35e9
let chain_c = (fc1 - fc0)*1.95e9
echo "chain_ratio_1p35ghz = $&chain_a"
echo "chain_ratio_1p95ghz = $&chain_c"

* Measure the output swing at the fast end
meas tran lo_c min v(outc) from=12n to=24n
meas tran hi_c max v(outc) from=12n to=24n
echo "out_low_1p95ghz_v = $&lo_c"
echo "out_high_1p95ghz_v = $&hi_c"

* Measure duty cycle and clock-to-output delay at 1.6 GHz
meas tran tbr when v(outb)=half rise=10
meas tran tbr2 when v(outb)=half rise=11
meas tran tbf when v(outb)=half fall=11
let duty_b = 100*(tbf - tbr)/(tbr2 - tbr)
echo "duty_1p6ghz_pct = $&duty_b"
meas tran tckb when v(inb)=half rise=1 td=12n
meas tran toutb when v(outb)=half cross=1 td=12n
let delay_b = (toutb - tckb)*1e12
echo "ck_to_out_1p6ghz_ps = $&delay_b"

* Measure supply current over eight output periods
meas tran ia avg i(Vsa) from=12n to={12n+16/1.35g}
meas tran ib avg i(Vsb) from=12n to={12n+16/1.6g}
meas tran ic avg i(Vsc) from=12n to={12n+16/1.95g}
let ia_ua = ia*1e6
let ib_ua = ib*1e6
let ic_ua = ic*1e6
let pb_mw = ib*vsup*1e3
echo "i_vdd_1p35ghz_ua = $&ia_ua"
echo "i_vdd_1p6ghz_ua = $&ib_ua"
echo "i_vdd_1p95ghz_ua = $&ic_ua"
echo "p_1p6ghz_mw = $&pb_mw"
echo "tspc_div2: done"
.endc
.end
