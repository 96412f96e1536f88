* Switch of two fingers for the reduction test, written by hand
.subckt bank outp outn vss
X1 outp.t0 g.t0 outn.t0 vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.15
X2 outn.t1 g.t1 outp.t1 vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.15
R1 outp outp.t0 2
R2 outp outp.t1 2
R3 outn outn.t0 2
R4 outn outn.t1 2
R5 g.t0 g.t1 10
.ends
