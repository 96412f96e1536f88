* Clock buffer operating point over input common mode
.include header.spice
.include cells.spice

* Supplies and enable
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* Input common mode with a differential offset on each side
Vcm cm 0 0.9
Vdp inp cm 0
Vdn cm inn 0

* Bias on transistors, unused outputs loaded as the blocks' diodes
Xbias vdd 0 en ib_swi ib_cpli ib_swq ib_cplq ib_div ib_dum ib_bufd ib_bufi ib_bufq ib_qord
+ ib_pump vmid vvar vpump bias
XDswi ib_swi ib_swi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDcpli ib_cpli ib_cpli 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDswq ib_swq ib_swq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDcplq ib_cplq ib_cplq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDdiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDdum ib_dum ib_dum 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDbufq ib_bufq ib_bufq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDqord ib_qord ib_qord 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDpump ib_pump ib_pump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5

* Buffers with swap low and high on the same inputs
Xa vdd 0 inp inn 0 ib_bufd en outa c2c
Xb vdd 0 inp inn vdd ib_bufi en outb c2c

.control
set num_threads=1
save all
+ @m.xa.xdiode.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xa.xtail.msky130_fd_pr__nfet_01v8_lvt[id] @m.xa.xtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xa.xnormp.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xa.xnormp.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* Sweep the common mode with the inputs balanced
echo "progress: balanced inputs, common mode 0.6 to 1.9 V"
dc Vcm 0.6 1.9 0.01
let i_unit_ua = @m.xa.xdiode.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let i_tail_ua = @m.xa.xtail.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let load_drop = v(vdd) - v(xa.x)
let vov_pair = v(cm) - v(xa.snorm) - @m.xa.xnormp.msky130_fd_pr__nfet_01v8_lvt[vth]
let vds_pair = v(xa.x) - v(xa.snorm)
let sat_pair = vds_pair - @m.xa.xnormp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let sat_tail = v(xa.tail) - @m.xa.xtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
meas dc i_unit find i_unit_ua at=0.9

* Read the tank common mode
meas dc tank_i_tail find i_tail_ua at=0.9
meas dc tank_vx find v(xa.x) at=0.9
meas dc tank_vs find v(xa.snorm) at=0.9
meas dc tank_load_drop find load_drop at=0.9
meas dc tank_vov_pair find vov_pair at=0.9
meas dc tank_vds_pair find vds_pair at=0.9
meas dc tank_sat_pair find sat_pair at=0.9
meas dc tank_sat_tail find sat_tail at=0.9

* Read the divider common mode
meas dc div_i_tail find i_tail_ua at=1.46
meas dc div_vx find v(xa.x) at=1.46
meas dc div_vs find v(xa.snorm) at=1.46
meas dc div_load_drop find load_drop at=1.46
meas dc div_vov_pair find vov_pair at=1.46
meas dc div_vds_pair find vds_pair at=1.46
meas dc div_sat_pair find sat_pair at=1.46
meas dc div_sat_tail find sat_tail at=1.46

* Find the least saturation margin of the pair over the tank and divider common modes
meas dc pair_sat_min min sat_pair from=0.8 to=1.55

echo "i_unit_ua = $&i_unit"
echo "tank_i_tail_ua = $&tank_i_tail"
echo "tank_vx_v = $&tank_vx"
echo "tank_vsource_v = $&tank_vs"
echo "tank_load_drop_v = $&tank_load_drop"
echo "tank_vov_pair_v = $&tank_vov_pair"
echo "tank_vds_pair_v = $&tank_vds_pair"
echo "tank_sat_pair_v = $&tank_sat_pair"
echo "tank_sat_tail_v = $&tank_sat_tail"
echo "div_i_tail_ua = $&div_i_tail"
echo "div_vx_v = $&div_vx"
echo "div_vsource_v = $&div_vs"
echo "div_load_drop_v = $&div_load_drop"
echo "div_vov_pair_v = $&div_vov_pair"
echo "div_vds_pair_v = $&div_vds_pair"
echo "div_sat_pair_v = $&div_sat_pair"
echo "div_sat_tail_v = $&div_sat_tail"
echo "pair_sat_min_v = $&pair_sat_min"

* Offset the inputs by 0.3 V each way and read the load output
set halfstep = 0.15
alter Vdp dc=$halfstep
alter Vdn dc=$halfstep
echo "progress: inp above inn by 0.3 V"
dc Vcm 0.6 1.9 0.01
let ya_high = v(xa.y)
let yb_high = v(xb.y)
setplot dc1
alter Vdp dc=-$halfstep
alter Vdn dc=-$halfstep
echo "progress: inp below inn by 0.3 V"
dc Vcm 0.6 1.9 0.01
let swing_a = dc2.ya_high - v(xa.y)
let swing_b = v(xb.y) - dc2.yb_high
meas dc tank_swing_a find swing_a at=0.9
meas dc tank_swing_b find swing_b at=0.9
meas dc div_swing_a find swing_a at=1.46
meas dc div_swing_b find swing_b at=1.46
meas dc least_swing_a min swing_a from=0.8 to=1.55
meas dc least_swing_b min swing_b from=0.8 to=1.55
echo "tank_y_swing_swap0_v = $&tank_swing_a"
echo "tank_y_swing_swap1_v = $&tank_swing_b"
echo "div_y_swing_swap0_v = $&div_swing_a"
echo "div_y_swing_swap1_v = $&div_swing_b"
echo "y_swing_min_swap0_v = $&least_swing_a"
echo "y_swing_min_swap1_v = $&least_swing_b"
.endc
.end
