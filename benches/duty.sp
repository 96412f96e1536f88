* Output buffer duty bench
.include header.spice
.include cells.spice

.param band=16 vctrl={vdd/2}
.param vcmi=0.9 vcmq=0.9 apki=0.6 apkq=0.6 fclk=3.2g
.param tstop=26n step=3p

* Supplies
V1 vdd 0 {vdd}
Ven en 0 {vdd}

* Bias on transistors
* Keep it the first instance of both runs, so that a seed draws the same mismatch
* for it in the oscillator run and in the buffer run.
Xbias vdd 0 en ib_swi ib_cpli ib_swq ib_cplq ib_div ib_dum ib_bufd ib_bufi ib_bufq ib_qord
+ ib_pump vmid vvar vpump bias

* Receiving diodes for the bias outputs that feed no block in either run
XDbufd ib_bufd ib_bufd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDqord ib_qord ib_qord 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDpump ib_pump ib_pump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

*@ oscillator run

* Receiving diodes for the buffer bias outputs
XDbufi ib_bufi ib_bufi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDbufq ib_bufq ib_bufq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Band code and trim code 0
.param bb0={floor(band/1)-2*floor(band/2)} bb1={floor(band/2)-2*floor(band/4)}
.param bb2={floor(band/4)-2*floor(band/8)} bb3={floor(band/8)-2*floor(band/16)}
.param bb4={floor(band/16)-2*floor(band/32)}
Vb0 b0 0 {vdd*bb0}
Vb1 b1 0 {vdd*bb1}
Vb2 b2 0 {vdd*bb2}
Vb3 b3 0 {vdd*bb3}
Vb4 b4 0 {vdd*bb4}
Vtrim trim 0 0
Vtune vctrl 0 {vctrl}

* tail_short high shorts the tail filters, as before Lock. With the filters in, the
* tail gates ride up by about 16 mV as the oscillation starts and return with a time
* constant of 0.8 us, longer than the run.
Vtail_short tail_short 0 {vdd}

* Oscillator
Xqvco vdd 0 ip in qp qn vctrl vvar b0 b1 b2 b3 b4 trim trim trim trim trim trim
+ trim trim trim trim trim trim ib_swi ib_cpli ib_swq ib_cplq en tail_short qvco

* Divider on I and matched load on Q, as in the clocks block
Xdiv vdd 0 ip in div2p div2n ib_div en cml_div2
Xdummy vdd 0 qp qn dummyp dummyn ib_dum en cml_div2
Cdiv2p div2p 0 6f $ c2c input estimate
Cdiv2n div2n 0 6f $ c2c input estimate
Cdummyp dummyp 0 6f $ c2c input estimate
Cdummyn dummyn 0 6f $ c2c input estimate

* Wire, phase-order and output buffer inputs on each tank node, estimates
Cw_ip ip 0 30f $ 10 fF of wire, 8 fF of phase-order gates, 12 fF of buffer input
Cw_in in 0 30f
Cw_qp qp 0 30f
Cw_qn qn 0 30f

* Start in the mode with Q lagging, as the oscillator bench does
.ic v(ip)=0.9006 v(in)=0.8994 v(qp)=0.9 v(qn)=0.9
Vkick kup 0 pwl(0 0 20p 0 50p {vdd})
Ekick kdn 0 kup 0 -1
Ckqp kup qp 10f
Ckqn kdn qn 10f
Ckip 0 ip 10f
Ckin 0 in 10f

.save v(ip) v(in) v(qp) v(qn) v(xbias.pg)
.control
set wr_singlescale
set wr_vecnames
echo "progress: oscillator transient"
run
wrdata duty.txt v(ip) v(in) v(qp) v(qn) v(xbias.pg)
.endc

*@ buffer run

* Receiving diodes for the oscillator and divider bias outputs
XDswi ib_swi ib_swi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDcpli ib_cpli ib_cpli 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDswq ib_swq ib_swq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDcplq ib_cplq ib_cplq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDdiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDdum ib_dum ib_dum 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* One ammeter a buffer
Vmi vdd vdd_i 0
Vmq vdd vdd_q 0

* Tanks at the levels of the oscillator run, Q a quarter period behind I
* Each side has 175 ohm behind it, half the tank's differential resistance at 3.2 GHz.
Vip_source ip_source 0 sin({vcmi} {apki} {fclk} 0 0 0)
Vin_source in_source 0 sin({vcmi} {apki} {fclk} 0 0 180)
Vqp_source qp_source 0 sin({vcmq} {apkq} {fclk} 0 0 -90)
Vqn_source qn_source 0 sin({vcmq} {apkq} {fclk} 0 0 90)
Rip ip_source ip 175
Rin in_source in 175
Rqp qp_source qp 175
Rqn qn_source qn 175

* Output buffers as in the clocks block, Q after the phase-order swap
Xbufi vdd_i 0 ip in 0 ib_bufi en clk_i c2c
Xbufq vdd_q 0 qp qn vdd ib_bufq en clk_q c2c

* Loads of the outputs, a clkbuf_16 input and the wire
Xloadi clk_i 0 0 vdd vdd clk_i_load sky130_fd_sc_hd__clkbuf_16
Xloadq clk_q 0 0 vdd vdd clk_q_load sky130_fd_sc_hd__clkbuf_16
Cwire_i clk_i 0 100f $ wire estimate
Cwire_q clk_q 0 100f $ wire estimate

.save v(clk_i) v(clk_q) v(clk_i_load) v(clk_q_load) i(Vmi) i(Vmq) v(xbias.pg)
.control
set wr_singlescale
set wr_vecnames
echo "progress: buffer transient"
run
wrdata duty.txt v(clk_i) v(clk_q) v(clk_i_load) v(clk_q_load) i(Vmi) i(Vmq) v(xbias.pg)
.endc

*@ both runs

.tran {step} {tstop} 0 {step}
.options method=trap

.end
