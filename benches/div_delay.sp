HIMQO divider delay from the I tank to fb
.include header.spice
.include cells.spice

.param ftank=3.2g
.param vcm=0.9
.param amplitude=0.55

* Supplies
Vdd vdd 0 {vdd}

* Tanks at 3.2 GHz, Q a quarter period behind I, through about 100 ohm of kit resistor a side
Vip_source ip_source 0 sin({vcm} {amplitude} {ftank} 0 0 0)
Vin_source in_source 0 sin({vcm} {amplitude} {ftank} 0 0 180)
Vqp_source qp_source 0 sin({vcm} {amplitude} {ftank} 0 0 -90)
Vqn_source qn_source 0 sin({vcm} {amplitude} {ftank} 0 0 90)
XRip ip_source ip 0 sky130_fd_pr__res_high_po w=10 l=1.8
XRin in_source in 0 sky130_fd_pr__res_high_po w=10 l=1.8
XRqp qp_source qp 0 sky130_fd_pr__res_high_po w=10 l=1.8
XRqn qn_source qn 0 sky130_fd_pr__res_high_po w=10 l=1.8

* Reset held for 3 ns, released through a kit inverter
Ven en 0 {vdd}
Vrst_source rst_source 0 pwl(0 {vdd} 3n {vdd} 3.06n 0)
Xrst_drive rst_source 0 0 vdd vdd rst_n sky130_fd_sc_hd__inv_1

* Bias on transistors
Xbias vdd 0 en ib_swi ib_cpli ib_swq ib_cplq ib_div ib_dum ib_bufd ib_bufi ib_bufq ib_qord
+ ib_pump vmid vvar vpump bias

* Loads of the unused bias outputs, as the blocks' diodes
XDswi ib_swi ib_swi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDcpli ib_cpli ib_cpli 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDswq ib_swq ib_swq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDcplq ib_cplq ib_cplq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDbufi ib_bufi ib_bufi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDbufq ib_bufq ib_bufq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDqord ib_qord ib_qord 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDpump ib_pump ib_pump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5

* Divider chain as in the clocks cell, matched load on Q
Xdiv vdd 0 ip in div2p div2n ib_div en cml_div2
Xdummy vdd 0 qp qn dummyp dummyn ib_dum en cml_div2
Cdummyp dummyp 0 6f $ c2c input estimate
Cdummyn dummyn 0 6f $ c2c input estimate
Xbufd vdd 0 div2p div2n 0 ib_bufd en clk_div c2c
Xrst rst_n 0 0 vdd vdd rst sky130_fd_sc_hd__inv_1
Xtspc vdd 0 clk_div rst clk_800 tspc_div2
Xdiv8 vdd 0 clk_800 rst_n fb ph0 ph1 ph2 ph3 div8

* Detector flip-flop clock pin and wire on fb
Xfb_load fb vdd vdd 0 0 vdd vdd fb_load_q sky130_fd_sc_hd__dfrtp_1
Cfb_wire fb 0 5f $ wire estimate

.tran 2p 64n 0 6p
.options method=trap

.control
set noaskquit
echo "div_delay: transient, 64 ns"
run
echo "div_delay: measuring"
let half = v(vdd)[0] / 2
meas tran tank_high max v(ip) from=40n to=41n
meas tran tank_low min v(ip) from=40n to=41n
let tank_peak_differential_v = tank_high - tank_low

* Check that every fb period is 32 tank periods, within half a tank period
let count_ok = 1
let edge = 1
meas tran previous when v(fb)=half rise=1
while edge < 6
  let next_rise = edge + 1
  meas tran later when v(fb)=half rise=$&next_rise
  let period = later - previous
  if abs(period - 32 / 3.2e9) > 0.5 / 3.2e9
    let count_ok = 0
  end
  let previous = later
  let edge = edge + 1
end

* Trace each of the last four fb edges back through the chain to its tank edge
* Each step takes the last rising edge of the stage before, which holds while every stage
* delay is shorter than the period of its input. Only rising edges are taken, because an
* edge of either sense would pick the wrong one wherever a delay exceeds half that period.
let total = 0
let total_cml = 0
let total_c2c = 0
let total_tspc = 0
let total_div8 = 0
let shortest = 1
let longest = 0
let edge = 3
while edge < 7
  meas tran t_fb when v(fb)=half rise=$&edge
  meas tran t_800 when v(clk_800)=half rise=last to=$&t_fb
  meas tran t_div when v(clk_div)=half rise=last to=$&t_800
  meas tran t_half when v(div2p)=v(div2n) rise=last to=$&t_div
  meas tran t_tank when v(ip)=v(in) rise=last to=$&t_half
  let delay = t_fb - t_tank
  let total = total + delay
  let total_cml = total_cml + t_half - t_tank
  let total_c2c = total_c2c + t_div - t_half
  let total_tspc = total_tspc + t_800 - t_div
  let total_div8 = total_div8 + t_fb - t_800
  if delay < shortest
    let shortest = delay
  end
  if delay > longest
    let longest = delay
  end
  let edge = edge + 1
end
let div_delay_ps = total / 4 * 1e12
let div_delay_spread_ps = (longest - shortest) * 1e12
let cml_ps = total_cml / 4 * 1e12
let c2c_ps = total_c2c / 4 * 1e12
let tspc_ps = total_tspc / 4 * 1e12
let div8_ps = total_div8 / 4 * 1e12
echo "tank_peak_differential_v = $&tank_peak_differential_v"
echo "cml_stage_ps = $&cml_ps"
echo "c2c_stage_ps = $&c2c_ps"
echo "tspc_stage_ps = $&tspc_ps"
echo "div8_stage_ps = $&div8_ps"
echo "div_delay_spread_ps = $&div_delay_spread_ps"
echo "div_delay_ps = $&div_delay_ps"
echo "count_ok = $&count_ok"
.endc
.end
