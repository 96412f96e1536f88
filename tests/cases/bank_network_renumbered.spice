* The network of bank_network.spice as another build numbers and orders it, written by hand
.subckt bank outp outn vss
X2 a.t4 g.t2 outn.t1 vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.15
X1 outp.t1 g.t3 a.t7 vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.15
C9 a.n5 vss 1.000001f
R4 a.n2 a.t4 3
R1 outp.n3 outp 1
R7 a.n2 a.n5 5
C2 a.n2 vss 6f
R3 a.t7 a.n2 3
R2 outp.t1 outp.n3 2
C1 outp.n3 vss 2f
R6 g.t2 g.t3 4
R5 outn outn.t1 1
.ends
