* TSPC divide-by-2
.subckt tspc_div2 vdd vss ck rst out

* Junction areas are layout estimates: ad = as = 0.29*W, pd = ps = 2*(W + 0.29)

* First stage, transparent while ck is low
* rst opens the pull-up and clamps node a low, so the ring holds with no fight
Xrp n1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ third device of the pull-up stack, wide to keep its drop small
Xdp n2 qb n1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ data pull-up, three-high stack at 1.95 GHz slow
Xcp a ck n2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock pull-up next to a to limit charge sharing
Xdn a qb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ data pull-down, single device
Xrn a rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset clamp, static only

* Second stage, precharged while ck is low
Xpp b ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge has a full half period
Xen b a n3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate stack, two-high
Xcn n3 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clocked foot of the evaluate stack

* Third stage, evaluates while ck is high
Xop qb b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ single pull-up drives feedback and output inverter
Xoc qb ck n4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clocked pull-down
Xon n4 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ data pull-down
Xrq qb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset clamp keeps qb low while held

* Output inverter into the counter clock
Xip out qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ drives four flip-flop clock pins and wire
Xin out qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ half the pull-up width for equal edges

.ends tspc_div2
