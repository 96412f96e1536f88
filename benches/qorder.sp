* Quadrature order detector bench
.include header.spice
.include cells.spice
.options method=trap

.param fghz=3.2
.param qphase=-90
.param vcm={vdd/2}
.param apk=0.55

* supplies, one ammeter on the detector
V1 vdd 0 {vdd}
Vmq vdd vdd_q 0

* I and Q tank-like sources, 175 ohm per side
Vtip tip 0 sin({vcm} {apk} {fghz*1e9} 0 0 0)
Vtin tin 0 sin({vcm} {apk} {fghz*1e9} 0 0 180)
Vtqp tqp 0 sin({vcm} {apk} {fghz*1e9} 0 0 {qphase})
Vtqn tqn 0 sin({vcm} {apk} {fghz*1e9} 0 0 {qphase+180})
Rip tip ip 175
Rin tin in 175
Rqp tqp qp 175
Rqn tqn qn 175

* bias output modeled as a 20 uA current source
Iib vdd ib 20u

* detector, its output into a kit flip-flop input estimate
Xord vdd_q 0 ip in qp qn vdd q_lags ib qorder
Cl q_lags 0 5f $ logic input and wire estimate

.control
set num_threads=1

echo "progress: Q lagging I by 90 degrees"
tran 5.2p 6n 0
meas tran vsup avg v(vdd) from=1n to=2n
meas tran lag_level avg v(q_lags) from=5n to=6n
meas tran iq avg i(Vmq) from=3.125n to=5.625n
let iload_i = (v(tip) - v(ip))/175
let iload_q = (v(tqp) - v(qp))/175
meas tran irms_i rms iload_i from=3.125n to=5.625n
meas tran irms_q rms iload_q from=3.125n to=5.625n
let q_lags_when_lagging = lag_level gt vsup/2
let i_qorder_ma = iq*1e3
let p_qorder_mw = iq*vsup*1e3
let vip = v(ip) - vsup/2
let vqp = v(qp) - vsup/2
meas tran vrms_i rms vip from=3.125n to=5.625n
meas tran vrms_q rms vqp from=3.125n to=5.625n
let tank_i_load_ff = 1e15*irms_i/(2*pi*3.2e9*vrms_i)
let tank_q_load_ff = 1e15*irms_q/(2*pi*3.2e9*vrms_q)
let tank_i_load_ua_rms = irms_i*1e6
let tank_q_load_ua_rms = irms_q*1e6
echo "q_lags_when_lagging = $&q_lags_when_lagging"
echo "q_lags_level_lagging_v = $&lag_level"
echo "i_qorder_ma = $&i_qorder_ma"
echo "p_qorder_mw = $&p_qorder_mw"
echo "tank_i_load_ua_rms = $&tank_i_load_ua_rms"
echo "tank_q_load_ua_rms = $&tank_q_load_ua_rms"
echo "tank_i_load_ff = $&tank_i_load_ff"
echo "tank_q_load_ff = $&tank_q_load_ff"
set halfv = "$&vsup"

echo "progress: Q leading I by 90 degrees"
alterparam qphase=90
reset
tran 5.2p 6n 0
meas tran lead_level avg v(q_lags) from=5n to=6n
let q_lags_when_leading = lead_level gt $halfv/2
echo "q_lags_when_leading = $&q_lags_when_leading"
echo "q_lags_level_leading_v = $&lead_level"
rusage totalcputime
.endc
.end
