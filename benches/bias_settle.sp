* Bias and tail current settling from enable
.include header.spice
.include cells.spice

* The script may set tail_short = 0 to show the tail filters without their switches, and a
* longer tstop to check the settled values against the operating point
.param tail_short=1 tstop=1.4u tvco=1u
.param settled=0

* Supply
V1 vdd 0 {vdd}

* Enable, the cores' enable and tail_short with the sequencer's timing
* The operating point is taken with everything enabled (settled = 1) and gives the
* settled currents. The transient then starts from en low (settled = 0), asserts en at
* 0, vco_en at the Start step (1.0 us) and keeps tail_short as set throughout (high until Lock).
Ven en 0 pwl(0 {vdd*settled} 1n {vdd})
Vvco vco_en 0 pwl(0 {vdd*settled} {tvco} {vdd*settled} {tvco+1n} {vdd})
Vtail_short tail_short 0 {vdd*tail_short}

* Bias block, with the outputs for other blocks loaded by their diodes
Xbias vdd 0 en ib_swi ib_cpli ib_swq ib_cplq ib_div ib_dum ib_bufd ib_bufi ib_bufq ib_qord
+ ib_pump vmid vvar vpump bias
XDdiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDdum ib_dum ib_dum 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDbufd ib_bufd ib_bufd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDbufi ib_bufi ib_bufi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDbufq ib_bufq ib_bufq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDqord ib_qord ib_qord 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDpump ib_pump ib_pump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Band 16, trim 0 and vctrl at vmid
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 {vdd}
Vtrim trim 0 0
Vc vctrl 0 {vdd/2}

* Both cores, their tail mirrors and filters on transistors
Xqvco vdd 0 ip in qp qn vctrl vvar b0 b1 b2 b3 b4 trim trim trim trim trim trim
+ trim trim trim trim trim trim ib_swi ib_cpli ib_swq ib_cplq vco_en tail_short qvco

* Hold the tanks at their DC common mode
* Ideal sources keep the cores from oscillating, which keeps the run to a few seconds.
* Each hold is open (1 GOhm) for the operating point, and the control block then sets
* its source to the enabled cores' DC level and closes it. The tail currents are read
* from the devices.
Rhip ip hip 1g
Vhip hip 0 0
Rhin in hin 1g
Vhin hin 0 0
Rhqp qp hqp 1g
Vhqp hqp 0 0
Rhqn qn hqn 1g
Vhqn hqn 0 0

.options method=trap
.csparam tstop={tstop}
.csparam tvco={tvco}

.control
* Read the settled currents and the tanks' level with everything enabled
alterparam settled=1
reset
op
let value = @m.xqvco.xcorei.xt1.msky130_fd_pr__nfet_01v8[id]
set settled_sw_i = "$&value"
let value = @m.xqvco.xcorei.xt2.msky130_fd_pr__nfet_01v8[id]
set settled_cpl_i = "$&value"
let value = @m.xqvco.xcoreq.xt1.msky130_fd_pr__nfet_01v8[id]
set settled_sw_q = "$&value"
let value = @m.xqvco.xcoreq.xt2.msky130_fd_pr__nfet_01v8[id]
set settled_cpl_q = "$&value"
let value = @m.xddiv.msky130_fd_pr__nfet_01v8[id]
set settled_div = "$&value"
let value = @m.xdpump.msky130_fd_pr__nfet_01v8[id]
set settled_pump = "$&value"
foreach node ip in qp qn
  let value = v($node)
  set level_$node = "$&value"
end
echo "settled: switching tail $settled_sw_i A, coupling tail $settled_cpl_i A, bias output $settled_div A, tanks at $level_ip V"

* Run from en low with the tanks held at that level
alterparam settled=0
reset
alter vhip dc = $level_ip
alter vhin dc = $level_in
alter vhqp dc = $level_qp
alter vhqn dc = $level_qn
alter rhip = 1
alter rhin = 1
alter rhqp = 1
alter rhqn = 1
save v(en) v(vco_en) v(tail_short) v(xqvco.xcorei.gate_sw) v(ib_swi)
save @m.xqvco.xcorei.xt1.msky130_fd_pr__nfet_01v8[id] @m.xqvco.xcorei.xt2.msky130_fd_pr__nfet_01v8[id]
save @m.xqvco.xcoreq.xt1.msky130_fd_pr__nfet_01v8[id] @m.xqvco.xcoreq.xt2.msky130_fd_pr__nfet_01v8[id]
save @m.xddiv.msky130_fd_pr__nfet_01v8[id] @m.xdpump.msky130_fd_pr__nfet_01v8[id]
tran 1n $&tstop 0 2n
let isw_i = @m.xqvco.xcorei.xt1.msky130_fd_pr__nfet_01v8[id]
let icpl_i = @m.xqvco.xcorei.xt2.msky130_fd_pr__nfet_01v8[id]
let isw_q = @m.xqvco.xcoreq.xt1.msky130_fd_pr__nfet_01v8[id]
let icpl_q = @m.xqvco.xcoreq.xt2.msky130_fd_pr__nfet_01v8[id]
let idiv = @m.xddiv.msky130_fd_pr__nfet_01v8[id]
let ipump = @m.xdpump.msky130_fd_pr__nfet_01v8[id]

* Read the tails where the search starts counting and the bias at the end of its step
let tsearch = tvco + 0.3e-6
meas tran sw_i find isw_i at=$&tsearch
meas tran cpl_i find icpl_i at=$&tsearch
meas tran sw_q find isw_q at=$&tsearch
meas tran cpl_q find icpl_q at=$&tsearch
meas tran div_end find idiv at=$&tvco
meas tran pump_end find ipump at=$&tvco
meas tran sw_i_last find isw_i at=$&tstop
let tail_sw_i_error_pct = 100 * abs(sw_i / $settled_sw_i - 1)
let tail_cpl_i_error_pct = 100 * abs(cpl_i / $settled_cpl_i - 1)
let tail_sw_q_error_pct = 100 * abs(sw_q / $settled_sw_q - 1)
let tail_cpl_q_error_pct = 100 * abs(cpl_q / $settled_cpl_q - 1)
let errors = vector(4)
let errors[0] = tail_sw_i_error_pct
let errors[1] = tail_cpl_i_error_pct
let errors[2] = tail_sw_q_error_pct
let errors[3] = tail_cpl_q_error_pct
let tail_error_pct = vecmax(errors)
let errors = vector(2)
let errors[0] = 100 * abs(div_end / $settled_div - 1)
let errors[1] = 100 * abs(pump_end / $settled_pump - 1)
let bias_error_pct = vecmax(errors)
let last_error_pct = 100 * abs(sw_i_last / $settled_sw_i - 1)
echo "tail_sw_i_error_pct = $&tail_sw_i_error_pct"
echo "tail_cpl_i_error_pct = $&tail_cpl_i_error_pct"
echo "tail_sw_q_error_pct = $&tail_sw_q_error_pct"
echo "tail_cpl_q_error_pct = $&tail_cpl_q_error_pct"
echo "tail_error_pct = $&tail_error_pct"
echo "bias_error_pct = $&bias_error_pct"
echo "switching tail I at the end of the run: error $&last_error_pct %"
.endc
.end
