* Behavioural loop sizing deck

* Loop parameters
.param kvco_mhz = 125
.param cvar_pf = 0.9
.param icp_ua = 300
.param r1_kohm = 12
.param c1_pf = 35
.param c2_pf = 0.1
.param ndiv = 32
.param fref = 100e6
.param vmid = 0.9
.param twopi = 6.283185307
.param phase_step_ns = 1
.param r_scale = 1
.param c_scale = 1
.param icp_scale = 1

.param icp = {icp_scale*icp_ua*1e-6}
.param r1 = {r_scale*r1_kohm*1e3}
.param c1 = {c_scale*c1_pf*1e-12}
.param c2tot = {(c_scale*c2_pf+cvar_pf)*1e-12}
.param kvco_rad = {twopi*kvco_mhz*1e6}

.options method=trap reltol=1e-4

* Open loop in the phase domain
* A 1 F integrator stands in for the oscillator's 1/s.
Vphase perr 0 dc 0 ac 1
Gpump 0 fz perr 0 {icp/twopi}
Rfz fz fzc {r1}
Rfzleak fz 0 1e15
Cfz fzc 0 {c1}
Cfp fz 0 {c2tot}
Gosc 0 theta fz 0 {kvco_rad}
Cosc theta 0 1
Rosc theta 0 1e15
Ediv fb 0 theta 0 {1/ndiv}

* Reference and feedback clocks
* The oscillator's excess phase is integrated apart from its 3.2 GHz carrier, so the
* phase error keeps picosecond resolution over microseconds.
Bref ref 0 v = 0.5+0.5*tanh(80*sin(2*pi*(fref*time-0.3)))
Bfb fbclk 0 v = 0.5+0.5*tanh(80*sin(2*pi*(fref*time-0.3+v(excess))))

* Tri-state PFD with reset delay
Aadc [ref fbclk] [dref dfb] adcbridge
Aup one dref nul reset up upb dffmodel
Adn one dfb nul reset dn dnb dffmodel
Areset [up dn] reset andmodel
Aone one tiehigh
Adac [up dn] [upv dnv] dacbridge
.model adcbridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
.model dffmodel d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 rise_delay=10e-12 fall_delay=10e-12)
.model andmodel d_and(rise_delay=150e-12 fall_delay=10e-12)
.model tiehigh d_pullup
.model dacbridge dac_bridge(out_low=0 out_high=1 t_rise=20e-12 t_fall=20e-12)
Anul nul tielow
.model tielow d_pulldown

* Pump and filter
Gup 0 vctrl upv 0 {icp}
Gdn vctrl 0 dnv 0 {icp}
R1 vctrl vc1 {r1}
C1 vc1 0 {c1}
C2 vctrl 0 {c2tot}

* Hold vctrl at vmid for the operating point only
Rleak vctrl vhold 1e15
Vhold vhold 0 {vmid}

* Oscillator excess phase in reference cycles
Gexcess 0 excess cur = {kvco_mhz*1e6/ndiv}*(v(vctrl)-vmid)
Cexcess excess 0 1
Rexcess excess 0 1e15

* Phase error in picoseconds, wrapped to half a reference cycle
Berror error 0 v = abs(v(excess)-floor(v(excess)+0.5))*1e12/fref

.ic v(vctrl)={vmid} v(vc1)={vmid} v(excess)={-phase_step_ns*1e-9*fref}

.control
set noaskquit

* Keep the figures in the constant plot so that every analysis sees them
let bandwidth_mhz = 0
let phase_margin_deg = 0
let bandwidth_min_mhz = 0
let bandwidth_max_mhz = 0
let phase_margin_min_deg = 0
let settle_us = 0
let index = 0

* Open-loop cases: varactor ends, gain ends, worst pairs, spreads
* The lists hold absolute Kvco (MHz/V) and Cvar (pF) and scale factors on R, C and Icp, with
* 125 MHz/V and 0.9 pF as mid values. Edit them together with the parameters above.
* The spread cases move R1 by its corner and temperature shift (+18 %, -16.5 %), the MIM by
* 11.5 % against it, and the supply by 5 %, toward the ends of the range. Icp is a share of VDD
* across a res_high_po resistor, so Icp follows VDD/R and Icp*R1 moves with VDD only.
set names = ( cvar065 cvar120 kvco100 kvco150 kvco150_cvar120 kvco100_cvar065 spread_high spread_low )
compose kvco_list values 125 125 100 150 150 100 150 100
compose cvar_list values 0.65 1.2 0.9 0.9 1.2 0.65 1.2 0.65
compose r_list values 1 1 1 1 1 1 1.18 0.835
compose c_list values 1 1 1 1 1 1 0.885 1.115
compose icp_list values 1 1 1 1 1 1 0.890 1.138

* Measure the open loop at the parameters above
echo "loop: open loop at the deck parameters"
ac dec 200 10k 1g
let gain_db = db(v(fb))
let phase_deg = 180/pi*cph(v(fb))
let fc_hz = 0
let phase_at_fc = 0
meas ac fc_hz when gain_db=0
meas ac phase_at_fc find phase_deg when gain_db=0
let bandwidth_mhz = fc_hz/1e6
let phase_margin_deg = 180+phase_at_fc
echo "bandwidth_mhz = $&bandwidth_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
let bandwidth_min_mhz = bandwidth_mhz
let bandwidth_max_mhz = bandwidth_mhz
let phase_margin_min_deg = phase_margin_deg

* Settle from the phase step at the same parameters
echo "loop: transient from the phase step"
tran 20p 3u 0 20p uic
let settle_s = 1
let error_end_ps = 1e6
meas tran settle_s when v(error)=10 fall=last
meas tran error_end_ps find v(error) at=3u
let settle_us = settle_s*1e6
echo "settle_us = $&settle_us"
echo "error_end_ps = $&error_end_ps"

* Sweep the open loop over the cases
foreach name $names
  echo "loop: case $name"
  let kvco_case = kvco_list[index]
  let cvar_case = cvar_list[index]
  let r_case = r_list[index]
  let c_case = c_list[index]
  let icp_case = icp_list[index]
  alterparam kvco_mhz = $&kvco_case
  alterparam cvar_pf = $&cvar_case
  alterparam r_scale = $&r_case
  alterparam c_scale = $&c_case
  alterparam icp_scale = $&icp_case
  reset
  ac dec 200 10k 1g
  let gain_db = db(v(fb))
  let phase_deg = 180/pi*cph(v(fb))
  let fc_hz = 0
  let phase_at_fc = 0
  meas ac fc_hz when gain_db=0
  meas ac phase_at_fc find phase_deg when gain_db=0
  let bandwidth_case = fc_hz/1e6
  let margin_case = 180+phase_at_fc
  echo "bandwidth_mhz_$name = $&bandwidth_case"
  echo "phase_margin_deg_$name = $&margin_case"
  let bandwidth_min_mhz = min(bandwidth_min_mhz, bandwidth_case)
  let bandwidth_max_mhz = max(bandwidth_max_mhz, bandwidth_case)
  let phase_margin_min_deg = min(phase_margin_min_deg, margin_case)
  let index = index + 1
end
echo "bandwidth_min_mhz = $&bandwidth_min_mhz"
echo "bandwidth_max_mhz = $&bandwidth_max_mhz"
echo "phase_margin_min_deg = $&phase_margin_min_deg"
.endc

.end
