* Tri-state phase-frequency detector
.subckt pfd vdd vss ref fb up upb dn dnb

* Junction areas are layout estimates: ad = as = 0.29*W, pd = ps = 2*(W + 0.29)

* Edge flip-flops
Xfup ref vdd rstb vss vss vdd vdd qup sky130_fd_sc_hd__dfrtp_1 $ smallest kit flip-flop with reset
Xfdn fb vdd rstb vss vss vdd vdd qdn sky130_fd_sc_hd__dfrtp_1 $ same cell on both sides for matched delay

* Reset path, taken from the driven outputs
* Two gates with swapped inputs give up and dn the same load and the same kick when the
* reset fires. Taking them from qup and qdn slowed the later flip-flop by about 10 ps.
Xand1 up dn vss vss vdd vdd both_n sky130_fd_sc_hd__nand2_1 $ up on the top input
Xand2 dn up vss vss vdd vdd both_n sky130_fd_sc_hd__nand2_1 $ dn on the top input
Xdly both_n vss vss vdd vdd both_late sky130_fd_sc_hd__dlygate4sd2_1 $ longer middle stages set most of the delay
Xbuf both_late vss vss vdd vdd rstb sky130_fd_sc_hd__buf_1 $ keeps the reset delay above 150 ps at fast

* Dummy gates load upb and dnb like up and dn
Xload1 upb dnb vss vss vdd vdd spare sky130_fd_sc_hd__nand2_1 $ load match only
Xload2 dnb upb vss vss vdd vdd spare sky130_fd_sc_hd__nand2_1 $ load match only

* UP splitter
* The pass gate and the inversion make the two phases, and two cross-coupled pairs pull
* their crossings together. Sizes were set in the PFD testbench with the pump as the load.
Xuip mup qup vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the kit Q output is too weak to drive the pass gate
Xuin mup qup vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer, half the PMOS width
Xutp xup vss mup vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.22 as=1.22 pd=8.98 ps=8.98 $ pass gate stands in for one inversion
Xutn xup vdd mup vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.304 as=0.304 pd=2.68 ps=2.68 $ pass gate, NMOS side
Xuap yup mup vdd vdd sky130_fd_pr__pfet_01v8 w=2.75 l=0.15 nf=1 ad=0.797 as=0.797 pd=6.08 ps=6.08 $ complement inversion, matched to the pass gate in the testbench
Xuan yup mup vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.304 as=0.304 pd=2.68 ps=2.68 $ complement inversion
Xukp1 yup xup vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ long channel so the pair nudges the crossing without latching
Xukn1 yup xup vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ cross-coupled pair
Xukp2 xup yup vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ cross-coupled pair
Xukn2 xup yup vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ cross-coupled pair
Xuop up xup vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=1 ad=1.88 as=1.88 pd=13.6 ps=13.6 $ the pump's UP switch gates are about 100 fF
Xuon up xup vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sets the UP fall equal to the DN fall
Xubp upb yup vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.6 ps=18.6 $ upb rises with up falling
Xubn upb yup vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ narrow, the complement path runs early
Xulp1 upb up vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about half the drivers, holds the crossing over the corners
Xuln1 upb up vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output pair
Xulp2 up upb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output pair
Xuln2 up upb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output pair

* DN splitter
Xdip mdn qdn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the kit Q output is too weak to drive the pass gate
Xdin mdn qdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer, half the PMOS width
Xdtp xdn vss mdn vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.22 as=1.22 pd=8.98 ps=8.98 $ pass gate stands in for one inversion
Xdtn xdn vdd mdn vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.304 as=0.304 pd=2.68 ps=2.68 $ pass gate, NMOS side
Xdap ydn mdn vdd vdd sky130_fd_pr__pfet_01v8 w=2.75 l=0.15 nf=1 ad=0.797 as=0.797 pd=6.08 ps=6.08 $ complement inversion, matched to the pass gate in the testbench
Xdan ydn mdn vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.304 as=0.304 pd=2.68 ps=2.68 $ complement inversion
Xdkp1 ydn xdn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ long channel so the pair nudges the crossing without latching
Xdkn1 ydn xdn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ cross-coupled pair
Xdkp2 xdn ydn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ cross-coupled pair
Xdkn2 xdn ydn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ cross-coupled pair
Xdop dn xdn vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.15 nf=1 ad=0.681 as=0.681 pd=5.28 ps=5.28 $ the pump's DN switch gates are about 20 fF, rise set equal to UP
Xdon dn xdn vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ fall set equal to UP
Xdbp dnb ydn vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.01 as=1.01 pd=7.58 ps=7.58 $ dnb rises with dn falling
Xdbn dnb ydn vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ narrow, the complement path runs early
Xdlp1 dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=1.45 l=0.15 nf=1 ad=0.42 as=0.42 pd=3.48 ps=3.48 $ UP pair scaled by the driver ratio
Xdln1 dnb dn vss vss sky130_fd_pr__nfet_01v8 w=0.72 l=0.15 nf=1 ad=0.209 as=0.209 pd=2.02 ps=2.02 $ output pair
Xdlp2 dn dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.45 l=0.15 nf=1 ad=0.42 as=0.42 pd=3.48 ps=3.48 $ output pair
Xdln2 dn dnb vss vss sky130_fd_pr__nfet_01v8 w=0.72 l=0.15 nf=1 ad=0.209 as=0.209 pd=2.02 ps=2.02 $ output pair

* Dummy inverters give the DN splitter the UP splitter's internal load
Xxdp spare_x xdn vdd vdd sky130_fd_pr__pfet_01v8 w=4.15 l=0.15 nf=1 ad=1.2 as=1.2 pd=8.88 ps=8.88 $ UP driver width less DN driver width
Xxdn spare_x xdn vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ UP driver width less DN driver width
Xydp spare_y ydn vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 nf=1 ad=1.59 as=1.59 pd=11.6 ps=11.6 $ UP driver width less DN driver width
Xydn spare_y ydn vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ UP driver width less DN driver width

.ends pfd
