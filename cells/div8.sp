* Johnson divide-by-8
.subckt div8 vdd vss ck rst_n fb ph0 ph1 ph2 ph3

* Shift register
Xbit0 ck d0 rst_n vss vss vdd vdd ph0 sky130_fd_sc_hd__dfrtp_1 $ smallest kit flip-flop with reset
Xbit1 ck ph0 rst_n vss vss vdd vdd ph1 sky130_fd_sc_hd__dfrtp_1 $ smallest kit flip-flop with reset
Xbit2 ck ph1 rst_n vss vss vdd vdd ph2 sky130_fd_sc_hd__dfrtp_1 $ smallest kit flip-flop with reset
Xbit3 ck ph2 rst_n vss vss vdd vdd ph3 sky130_fd_sc_hd__dfrtp_1 $ smallest kit flip-flop with reset

* Self-correcting feedback, d0 = ~ph3 & (ph0 | ~ph2)
Xinv0 ph0 vss vss vdd vdd ph0_n sky130_fd_sc_hd__inv_1 $ one gate load on ph0
Xfeed ph0_n ph2 ph3 vss vss vdd vdd d0 sky130_fd_sc_hd__a21oi_1 $ single gate keeps the loop inside 1.25 ns at slow

* Feedback output buffer
* A slow fb edge reaches the detector's flip-flop late: with buf_1 it rose in 190 ps at ss
* and the loop locked with fb 113 ps early, against 63 ps with buf_4 (about the reference's edge).
Xfb ph3 vss vss vdd vdd fb sky130_fd_sc_hd__buf_4 $ an edge as fast as the reference's at the detector

.ends div8
