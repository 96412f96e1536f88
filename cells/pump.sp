* Charge pump with replica amplifier
.subckt pump vdd vss up upb dn dnb ib icp0 icp1 icp2 preset vmid vpump vctrl vlo vhi tail_short
* Junction areas and perimeters are layout estimates (ad=as=0.29*W, pd=ps=2*(W+0.29)).

* Bias from ib
XMB0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ takes the 20 uA from the bias block
XMB1 pb ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA for the PMOS bias line
XMB2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS bias diode at 10 uA

* Enable logic for the current groups
XMI0P presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter
XMI0N presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic inverter
XMG0PA pgate0 icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand of code bit and presetb
XMG0PB pgate0 presetb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand of code bit and presetb
XMG0NA pgate0 icp0 gstack0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand stack
XMG0NB gstack0 presetb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand stack
XMG0IP ngate0 pgate0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter
XMG0IN ngate0 pgate0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic inverter
XMG1PA pgate1 icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand of code bit and presetb
XMG1PB pgate1 presetb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand of code bit and presetb
XMG1NA pgate1 icp1 gstack1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand stack
XMG1NB gstack1 presetb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand stack
XMG1IP ngate1 pgate1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter
XMG1IN ngate1 pgate1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic inverter
XMG2PA pgate2 icp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand of code bit and presetb
XMG2PB pgate2 presetb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand of code bit and presetb
XMG2NA pgate2 icp2 gstack2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand stack
XMG2NB gstack2 presetb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand stack
XMG2IP ngate2 pgate2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter
XMG2IN ngate2 pgate2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic inverter

* Reference current vpump/Rref, 25 uA at vpump = VDD/4
XMA0T atail pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA tail
XMA0A adiode vpump atail atail sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair, standard Vth leaves room for the follower gate
XMA0B agate rsense atail atail sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair
XMA0C adiode adiode vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XMA0D agate adiode vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XCA0 agate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ dominant pole of the reference loop
XMF0 vbp agate rsense vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide follower keeps its gate low at ss
XRREF rsense vss vss sky130_fd_pr__res_high_po w=1.41 l=76.4 $ same width as R1, 18 kohm
XMPD vbp vbp pdsrc vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one UP finger, 25 uA
XMPDS pdsrc vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ always on, matches the group switches
XCBP vbp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ holds vbp against switching

* UP groups, 2 fingers a unit
XMUFX nup vbpf usFX vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=6 $ 6 fingers of 25 uA
XMUFXS usFX preset vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6 $ group enable
XMUB0 nup vbpf usB0 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2 $ 2 fingers of 25 uA
XMUB0S usB0 pgate0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ group enable
XMUB1 nup vbpf usB1 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4 $ 4 fingers of 25 uA
XMUB1S usB1 pgate1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ group enable
XMUB2 nup vbpf usB2 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=8 $ 8 fingers of 25 uA
XMUB2S usB2 pgate2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 $ group enable

* DN groups
XMDFX ndn vbnf dsFX vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=6 $ 6 fingers of 25 uA
XMDFXS dsFX presetb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=6 $ group enable
XMDB0 ndn vbnf dsB0 vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 $ 2 fingers of 25 uA
XMDB0S dsB0 ngate0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2 $ group enable
XMDB1 ndn vbnf dsB1 vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 $ 4 fingers of 25 uA
XMDB1S dsB1 ngate1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 $ group enable
XMDB2 ndn vbnf dsB2 vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8 $ 8 fingers of 25 uA
XMDB2S dsB2 ngate2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8 $ group enable

* Bias filters of the output groups
* The groups copy one 25 uA unit twelve times at code 3, so the reference loop's and the
* replica's noise reaches vctrl with 22 dB of gain. A pole near 1.7 kHz, below the 10 kHz
* where the jitter's band starts, removes it; the resistor's own noise falls as 1/f^2
* above that pole. tail_short shorts each resistor until Lock, because the pole alone
* takes about half a millisecond to settle and the replica's vbn must follow vctrl while it moves.
XRFP vbp vbpf vss sky130_fd_pr__res_xhigh_po w=0.35 l=640 $ 4.8 Mohm at tt; its own noise left above 10 kHz goes as 1/(R C^2)
XCFP vdd vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=8 $ 20 pF of gate at tt, inverted at vbp; with XRFP a pole near 1.7 kHz
XSFP vbp tail_short vbpf vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes vbp, about 0.56 V at tt, with a gate at VDD
XRFN vbn vbnf vss sky130_fd_pr__res_xhigh_po w=0.35 l=640 $ matches XRFP
XCFN vss vbnf vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=8 $ 23 pF of gate at tt, inverted at vbn, matches XCFP
XSFN vbn tail_short vbnf vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XSFP

* Steering switches
XMSUO nup upb vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=5.33 l=0.35 ad=1.5457 as=1.5457 pd=11.24 ps=11.24 m=6 $ UP into vctrl, sized for 6 units
XMSUD nup up dummy vdd sky130_fd_pr__pfet_01v8_lvt w=5.33 l=0.35 ad=1.5457 as=1.5457 pd=11.24 ps=11.24 m=6 $ UP into the dummy node
XMSDO ndn dn vctrl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 $ DN from vctrl
XMSDD ndn dnb dummy vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 $ DN from the dummy node

* Replica branch, one unit with switches held on
XMRU rup vbp rus vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2 $ one UP unit
XMRUS rus vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ matches the group switch
XMRUW rup vss replica vdd sky130_fd_pr__pfet_01v8_lvt w=5.33 l=0.35 ad=1.5457 as=1.5457 pd=11.24 ps=11.24 $ steering switch per unit
XMRDW rdn vdd replica vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering switch per unit
XMRD rdn vbn rds vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 $ one DN unit
XMRDS rds vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2 $ matches the group switch

XCC replica vbn sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ Miller capacitor of the replica loop

* Replica amplifier, sets vbn so the replica node sits at vctrl
XMRNT MRns ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA tail
XMRPT MRps pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA tail
XMRN1 MRd1 replica MRns vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low-Vth NMOS pair for the upper window
XMRN2 MRd2 vctrl MRns vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low-Vth NMOS pair
XMRP1 MRd3 replica MRps MRps sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low-Vth PMOS pair for the lower window
XMRP2 MRd4 vctrl MRps MRps sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low-Vth PMOS pair
XMRL1 MRd1 MRd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sums N1 and P2
XMRL2 MRd2 MRd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load of N2
XMRL2C MRd3 MRd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ folds N2 onto the sink side
XMRL3 MRd3 MRd3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sums P1 and N2
XMRL4 MRd4 MRd4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load of P2
XMRL4C MRd1 MRd4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ folds P2 onto the source side
XMROP vbn MRd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output source, ratio 1
XMRON vbn MRd3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output sink, ratio 1

* Dummy amplifier, unity-gain follower
XMBNT MBns ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA tail
XMBPT MBps pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA tail
XMBN1 MBd1 follow MBns vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low-Vth NMOS pair for the upper window
XMBN2 MBd2 sense MBns vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low-Vth NMOS pair
XMBP1 MBd3 follow MBps MBps sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ low-Vth PMOS pair for the lower window
XMBP2 MBd4 sense MBps MBps sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ low-Vth PMOS pair
XMBL1 MBd1 MBd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sums N1 and P2
XMBL2 MBd2 MBd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load of N2
XMBL2C MBd3 MBd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ folds N2 onto the sink side
XMBL3 MBd3 MBd3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sums P1 and N2
XMBL4 MBd4 MBd4 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load of P2
XMBL4C MBd1 MBd4 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ folds P2 onto the source side
XMBOP dummy MBd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6 $ output source, ratio 6
XMBON dummy MBd3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 $ output sink, ratio 6
XCD dummy vss sky130_fd_pr__cap_mim_m3_1 w=63.2 l=63.2 $ absorbs the one-sided pulses

* Tail and output boost during preset
XMBNX MBns ib bnx vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 40 uA more
XMBNXS bnx preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boost enable
XMBPX MBps pb bpx vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 40 uA more
XMBPXS bpx presetb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost enable
XMBXP dummy MBd1 bop vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12 $ triples the output source in preset
XMBXPS bop presetb vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ output boost enable, wide for a small drop
XMBXN dummy MBd3 bon vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=12 $ triples the output sink in preset
XMBXNS bon preset vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ output boost enable, wide for a small drop

* Preset path
XMFIN follow presetb vctrl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input from vctrl
XMFIP follow preset vctrl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input from vctrl
XMFMN follow preset vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input from vmid
XMFMP follow presetb vmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input from vmid
XMSNN sense presetb dummy vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feedback from the dummy node
XMSNP sense preset dummy vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ feedback from the dummy node
XMSVN sense preset vctrl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feedback from vctrl in preset
XMSVP sense presetb vctrl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ feedback from vctrl in preset
XMPRN vctrl preset dummy vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ joins vctrl to the follower, about 130 ohm
XMPRP vctrl presetb dummy vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ joins vctrl to the follower, about 130 ohm

* Window thresholds, 5:8:5 of VDD
XRT0 vdd thigh vss sky130_fd_pr__res_high_po w=0.35 l=107 $ 5 parts
XRT1 thigh tlow vss sky130_fd_pr__res_high_po w=0.35 l=172 $ 8 parts
XRT2 tlow vss vss sky130_fd_pr__res_high_po w=0.35 l=107 $ 5 parts

* Low flag, PMOS input
XMLT ltail pb vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 2 uA tail
XMLA lda tlow ltail ltail sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input pair
XMLB ldb vctrl ltail ltail sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input pair
XMLC lda lda vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
XMLD ldb lda vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
XMLE lsec ldb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second stage, twice the load
XMLF lsec pb vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 2 uA load
XMLIP vlo lsec vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output inverter
XMLIN vlo lsec vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ output inverter

* High flag, NMOS input
XMHT htail ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 uA tail
XMHA hda vctrl htail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input pair
XMHB hdb thigh htail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input pair
XMHC hda hda vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XMHD hdb hda vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XMHE hsec hdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second stage, twice the load
XMHF hsec ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 uA load
XMHIP vhi hsec vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output inverter
XMHIN vhi hsec vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ output inverter

.ends pump
