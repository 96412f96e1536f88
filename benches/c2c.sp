* Clock buffer bench
.include header.spice
.include cells.spice
.options method=trap

.param fclk=3.2g
.param vcm={vdd/2}
.param apk=0.55
.param enable=1

* supplies, one ammeter per block
V1 vdd 0 {vdd}
Vmi vdd vdd_i 0
Vmq vdd vdd_q 0
Vmd vdd vdd_d 0
Vmdiv vdd vdd_div 0

* tank-like source, 175 ohm per side
Vtp tp 0 sin({vcm} {apk} {fclk} 0 0 0)
Vtn tn 0 sin({vcm} {apk} {fclk} 0 0 180)
Rtp tp ckp 175
Rtn tn ckn 175

* enable
Ven en 0 {enable*vdd}

* bias outputs modeled as 20 uA current sources
Iibi vdd ibi 20u
Iibq vdd ibq 20u
Iibd vdd ibd 20u
Iibdiv vdd ibdiv 20u

* I buffer, swap low, and Q-style buffer with swap high, on the same tank
* Each output carries a clkbuf_16 input and 100 fF of wire, and the clkbuf_16 drives nothing
Xi vdd_i 0 ckp ckn 0 ibi en outi c2c
Xq vdd_q 0 ckp ckn vdd ibq en outq c2c
Xbufi outi 0 0 vdd vdd clki sky130_fd_sc_hd__clkbuf_16
Xbufq outq 0 0 vdd vdd clkq sky130_fd_sc_hd__clkbuf_16
Cli outi 0 100f $ wire estimate
Clq outq 0 100f $ wire estimate

* divider buffer fed by the real divider, into a TSPC-like load
Xdiv vdd_div 0 ckp ckn dp dn ibdiv vdd cml_div2
Xd vdd_d 0 dp dn 0 ibd en outd c2c
Cld outd 0 10f $ TSPC clock input estimate

.control
set num_threads=1

* Simulate 20 ns with steps fine enough for duty, and read after 16 ns, when the
* AC-coupled stages have settled
tran 1.5p 20n 0 1.5p
meas tran vsup avg v(vdd) from=1n to=2n
let half = vsup/2

echo "progress: measuring the output swings"
meas tran outi_high max v(outi) from=16n to=19.5n
meas tran outi_low min v(outi) from=16n to=19.5n
meas tran outd_high max v(outd) from=16n to=19.5n
meas tran outd_low min v(outd) from=16n to=19.5n
meas tran clki_high max v(clki) from=16n to=19.5n
meas tran clki_low min v(clki) from=16n to=19.5n
let swing_outi_v = outi_high - outi_low
let swing_outd_v = outd_high - outd_low
let swing_clki_v = clki_high - clki_low
echo "swing_outi_v = $&swing_outi_v"
echo "swing_outd_v = $&swing_outd_v"
echo "swing_clki_v = $&swing_clki_v"

echo "progress: measuring the 3.2 GHz buffers"
meas tran ir1 when v(ckp)=v(ckn) rise=1 td=16n
meas tran ir2 when v(ckp)=v(ckn) rise=2 td=16n
meas tran or1 when v(outi)=half rise=1 td=$&ir1
meas tran of1 when v(outi)=half fall=1 td=$&or1
meas tran or2 when v(outi)=half rise=2 td=$&ir1
meas tran cr1 when v(clki)=half rise=1 td=$&or1
meas tran cf1 when v(clki)=half fall=1 td=$&cr1
meas tran cr2 when v(clki)=half rise=2 td=$&or1
meas tran qr1 when v(clkq)=half rise=1 td=$&cr1
meas tran qf1 when v(clkq)=half fall=1 td=$&qr1
meas tran qr2 when v(clkq)=half rise=2 td=$&cr1
let period_ps = (ir2 - ir1)*1e12
let duty_clki_pct = 100*(cf1 - cr1)/(cr2 - cr1)
let duty_clkq_pct = 100*(qf1 - qr1)/(qr2 - qr1)
let duty_outi_pct = 100*(of1 - or1)/(or2 - or1)
let delay_i_ps = (cr1 - ir1)*1e12
let delay_clkbuf_ps = (cr1 - or1)*1e12
let delay_i_c2c_ps = (or1 - ir1)*1e12
let q_after_i_ps = (qr1 - cr1)*1e12

echo "progress: measuring the divider buffer"
meas tran dr1 when v(outd)=half rise=1 td=16n
meas tran df1 when v(outd)=half fall=1 td=$&dr1
meas tran dr2 when v(outd)=half rise=2 td=16n
let duty_div_pct = 100*(df1 - dr1)/(dr2 - dr1)
let fdiv_ghz = 1e-9/(dr2 - dr1)

echo "progress: measuring currents"
meas tran avg_i avg i(Vmi) from=16n to=19.5n
meas tran avg_q avg i(Vmq) from=16n to=19.5n
meas tran avg_d avg i(Vmd) from=16n to=19.5n
meas tran avg_div avg i(Vmdiv) from=16n to=19.5n
meas tran avg_all avg i(V1) from=16n to=19.5n
let i_c2c_3g2_ma = avg_i*1e3
let i_c2c_swap_ma = avg_q*1e3
let i_c2c_1g6_ma = avg_d*1e3
let i_clkbuf_pair_ma = (-avg_all - avg_i - avg_q - avg_d - avg_div)*1e3
let p_c2c_3g2_mw = avg_i*vsup*1e3
let p_c2c_1g6_mw = avg_d*vsup*1e3

echo "period_ps = $&period_ps"
echo "duty_clki_pct = $&duty_clki_pct"
echo "duty_clkq_pct = $&duty_clkq_pct"
echo "duty_outi_pct = $&duty_outi_pct"
echo "delay_i_ps = $&delay_i_ps"
echo "delay_i_c2c_ps = $&delay_i_c2c_ps"
echo "delay_clkbuf_ps = $&delay_clkbuf_ps"
echo "q_after_i_ps = $&q_after_i_ps"
echo "duty_div_pct = $&duty_div_pct"
echo "fdiv_ghz = $&fdiv_ghz"
echo "i_c2c_3g2_ma = $&i_c2c_3g2_ma"
echo "i_c2c_swap_ma = $&i_c2c_swap_ma"
echo "i_c2c_1g6_ma = $&i_c2c_1g6_ma"
echo "i_clkbuf_pair_ma = $&i_clkbuf_pair_ma"
echo "p_c2c_3g2_mw = $&p_c2c_3g2_mw"
echo "p_c2c_1g6_mw = $&p_c2c_1g6_mw"

* Repeat the duty at the ends of the tank amplitude
set halfv = "$&half"
echo "progress: tank amplitude 0.4 V"
alterparam apk=0.4
reset
tran 1.5p 18n 0 1.5p
meas tran ar1 when v(outi)=$halfv rise=1 td=16n
meas tran acr1 when v(clki)=$halfv rise=1 td=$&ar1
meas tran acf1 when v(clki)=$halfv fall=1 td=$&acr1
meas tran acr2 when v(clki)=$halfv rise=2 td=$&ar1
let duty_clki_amp0p40_pct = 100*(acf1 - acr1)/(acr2 - acr1)
echo "duty_clki_amp0p40_pct = $&duty_clki_amp0p40_pct"

echo "progress: tank amplitude 0.7 V"
alterparam apk=0.7
reset
tran 1.5p 18n 0 1.5p
meas tran ar1 when v(outi)=$halfv rise=1 td=16n
meas tran acr1 when v(clki)=$halfv rise=1 td=$&ar1
meas tran acf1 when v(clki)=$halfv fall=1 td=$&acr1
meas tran acr2 when v(clki)=$halfv rise=2 td=$&ar1
let duty_clki_amp0p70_pct = 100*(acf1 - acr1)/(acr2 - acr1)
echo "duty_clki_amp0p70_pct = $&duty_clki_amp0p70_pct"

* Check the supply current with the buffers disabled
echo "progress: disabled buffers"
alterparam apk=0.55
alterparam enable=0
reset
op
let i_c2c_off_ua = i(Vmi)*1e6
echo "i_c2c_off_ua = $&i_c2c_off_ua"
rusage totalcputime
.endc
.end
