* Output buffer duty bench
.include header.spice
.include cells.spice

.param fclk=3.2g
.param vcm=0.899
.param apk=0.634
.param tstop=16n
.param step=1.5p

* Supplies, one ammeter per buffer
V1 vdd 0 {vdd}
Vmi vdd vdd_i 0
Vmq vdd vdd_q 0
Ven en 0 {vdd}

* Tanks, Q a quarter period behind I
* Each side has 175 ohm behind it, half the tank's differential resistance at 3.2 GHz.
Vip_source ip_source 0 sin({vcm} {apk} {fclk} 0 0 0)
Vin_source in_source 0 sin({vcm} {apk} {fclk} 0 0 180)
Vqp_source qp_source 0 sin({vcm} {apk} {fclk} 0 0 -90)
Vqn_source qn_source 0 sin({vcm} {apk} {fclk} 0 0 90)
Rip ip_source ip 175
Rin in_source in 175
Rqp qp_source qp 175
Rqn qn_source qn 175

* Bias outputs as 20 uA sources
* The bias cell gives 20.0, 20.3 and 19.6 uA at tt, ss and ff.
Iibi vdd ib_bufi 20u
Iibq vdd ib_bufq 20u

* Output buffers as in the clocks cell, Q after the phase-order swap
Xbufi vdd_i 0 ip in 0 ib_bufi en clk_i c2c
Xbufq vdd_q 0 qp qn vdd ib_bufq en clk_q c2c

* Loads of the outputs, a clkbuf_16 input and the wire
Xloadi clk_i 0 0 vdd vdd clk_i_load sky130_fd_sc_hd__clkbuf_16
Xloadq clk_q 0 0 vdd vdd clk_q_load sky130_fd_sc_hd__clkbuf_16
Cwire_i clk_i 0 100f $ wire estimate
Cwire_q clk_q 0 100f $ wire estimate

.tran {step} {tstop} 0 {step}
.save v(clk_i) v(clk_q) v(clk_i_load) v(clk_q_load) i(Vmi) i(Vmq)
.options method=trap

.control
set wr_singlescale
set wr_vecnames
echo "progress: transient of the two buffers"
run
wrdata duty.txt v(clk_i) v(clk_q) v(clk_i_load) v(clk_q_load) i(Vmi) i(Vmq)
.endc
.end
