* Small extracted network for the reduction test, written by hand
.subckt bank outp outn vss
X1 outp.t0 g.t0 a.t0 vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.15
X2 a.t1 g.t1 outn.t0 vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.15
R1 outp outp.n0 1
R2 outp.n0 outp.t0 2
R3 a.t0 a.n0 3
R4 a.n0 a.t1 3
R5 a.n0 a.n1 5
C1 outp.n0 vss 2f
C2 a.n0 vss 6f
C3 a.n1 vss 1f
R6 g.t0 g.t1 4
R7 outn.t0 outn 1
.ends
