* QVCO tank quality factor
.include header.spice
.include cells.spice

.param band=15 vvarshare=0.672 cdev=250f

* Supply and static levels
V1 vdd 0 {vdd}
Vvar vvar 0 {vvarshare*vdd}
Vc vctrl 0 {vdd/2}
Vcm cm 0 {vdd/2}

* Band code from kit inverters, trim at code 0
.param bb0={floor(band/1)-2*floor(band/2)} bb1={floor(band/2)-2*floor(band/4)}
.param bb2={floor(band/4)-2*floor(band/8)} bb3={floor(band/8)-2*floor(band/16)}
.param bb4={floor(band/16)-2*floor(band/32)}
Vb0 nb0 0 {vdd-vdd*bb0}
Vb1 nb1 0 {vdd-vdd*bb1}
Vb2 nb2 0 {vdd-vdd*bb2}
Vb3 nb3 0 {vdd-vdd*bb3}
Vb4 nb4 0 {vdd-vdd*bb4}
Xb0 nb0 0 0 vdd vdd b0 sky130_fd_sc_hd__inv_1
Xb1 nb1 0 0 vdd vdd b1 sky130_fd_sc_hd__inv_1
Xb2 nb2 0 0 vdd vdd b2 sky130_fd_sc_hd__inv_1
Xb3 nb3 0 0 vdd vdd b3 sky130_fd_sc_hd__inv_1
Xb4 nb4 0 0 vdd vdd b4 sky130_fd_sc_hd__inv_1
Vtrimoff t0 0 0

* Tank with the varactor branch: coil, core wiring, bank, varactor branch and load
Rap ap lap 1.675
La lap lan 2n
Ran lan an 1.675
Coxap ap xap 50f
Rsubap xap 0 300
Coxan an xan 50f
Rsuban xan 0 300
Rcmap ap cm 1e9
Rcman an cm 1e9
Cwap ap 0 10f $ core wire estimate
Cwan an 0 10f $ core wire estimate
Cdap ap 0 {cdev} $ core transistors, an estimate that puts the tank near 3.2 GHz
Cdan an 0 {cdev} $ core transistors, an estimate
Clap ap 0 40f $ divider, buffer and phase-order input estimate
Clan an 0 40f $ divider, buffer and phase-order input estimate
Xbanka ap an b0 b1 b2 b3 b4 t0 t0 t0 t0 t0 t0 vdd 0 bank
XCap ap gap sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCan an gan sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRap gap vvar 0 sky130_fd_pr__res_high_po_0p35 l=4
XRan gan vvar 0 sky130_fd_pr__res_high_po_0p35 l=4
XVap gap vctrl 0 sky130_fd_pr__cap_var_lvt w=8.4 l=0.25 vm=22
XVan gan vctrl 0 sky130_fd_pr__cap_var_lvt w=8.4 l=0.25 vm=22
Ia an ap dc 0 ac 1

* The same tank without the varactor branch
Rbp bp lbp 1.675
Lb lbp lbn 2n
Rbn lbn bn 1.675
Coxbp bp xbp 50f
Rsubbp xbp 0 300
Coxbn bn xbn 50f
Rsubbn xbn 0 300
Rcmbp bp cm 1e9
Rcmbn bn cm 1e9
Cwbp bp 0 10f $ core wire estimate
Cwbn bn 0 10f $ core wire estimate
Cdbp bp 0 {cdev} $ core transistors, an estimate
Cdbn bn 0 {cdev} $ core transistors, an estimate
Clbp bp 0 40f $ divider, buffer and phase-order input estimate
Clbn bn 0 40f $ divider, buffer and phase-order input estimate
Xbankb bp bn b0 b1 b2 b3 b4 t0 t0 t0 t0 t0 t0 vdd 0 bank
Ib bn bp dc 0 ac 1

.control
ac lin 4001 2.4g 4.4g

* Read each tank's peak and its -3 dB width
foreach tank a b
  let z = mag(v({$tank}p)-v({$tank}n))
  let zmax = vecmax(z)
  let half = zmax/sqrt(2)
  meas ac f0 max_at z
  meas ac flo when z=half rise=1
  meas ac fhi when z=half fall=1
  let q = f0/(fhi-flo)
  let f0_ghz = f0/1e9
  let r_ohm = zmax
  echo "tank_{$tank}_f0_ghz = $&f0_ghz"
  echo "tank_{$tank}_q = $&q"
  echo "tank_{$tank}_rp_diff_ohm = $&r_ohm"
end
.endc
.end
