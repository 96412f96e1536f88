* Bias start-up and outputs
.include header.spice
.include cells.spice

.options method=trap

V1 vdd 0 {vdd}

* Enable through a source resistance with 30 ps edges
* It rises at 200 ns, falls at 2.4 us and rises again at 3 us to repeat the start.
Ven enraw 0 pwl(0 0 200n 0 200.03n {vdd} 2.4u {vdd} 2.40003u 0 3u 0 3.00003u {vdd})
Ren enraw en 1k

Xbias vdd 0 en ib_swi ib_cpli ib_swq ib_cplq ib_div ib_dum ib_bufd ib_bufi ib_bufq ib_qord
+ ib_pump vmid vvar vpump bias

* Receiving diodes, one per output, with a series ammeter
Vm1 ib_swi g1 0
XMl1 g1 g1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm2 ib_cpli g2 0
XMl2 g2 g2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm3 ib_swq g3 0
XMl3 g3 g3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm4 ib_cplq g4 0
XMl4 g4 g4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm5 ib_div g5 0
XMl5 g5 g5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm6 ib_dum g6 0
XMl6 g6 g6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm7 ib_bufd g7 0
XMl7 g7 g7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm8 ib_bufi g8 0
XMl8 g8 g8 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm9 ib_bufq g9 0
XMl9 g9 g9 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm10 ib_qord g10 0
XMl10 g10 g10 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm11 ib_pump g11 0
XMl11 g11 g11 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Reference taps load gates only
Cvmid vmid 0 50f $ wire estimate
Cvvar vvar 0 50f $ wire estimate
Cvpump vpump 0 50f $ wire estimate

.control
set noaskquit
echo "bias: transient from en rising"
tran 1n 4.2u 0 1n
let start_time = 200n

* Average every current over a 40 to 100 ns window
* Trap integration makes source currents alternate from one time point to the next.

* Check the disabled state just before en rises
meas tran ivdd_off avg i(V1) from=150n to=190n
meas tran ioff_pump avg i(Vm11) from=150n to=190n
let idd_off_ua = -ivdd_off*1e6
let ioff_pump_ua = ioff_pump*1e6

* Check the state after en falls again
meas tran ivdd_disabled avg i(V1) from=2.8u to=2.9u
meas tran idisabled_pump avg i(Vm11) from=2.8u to=2.9u
let idd_disabled_ua = -ivdd_disabled*1e6
let idisabled_pump_ua = idisabled_pump*1e6

* Time the start as the pump output reaching 95 % of its final value
meas tran ipump_end avg i(Vm11) from=2.1u to=2.2u
let target = 0.95*ipump_end
meas tran t_start when i(Vm11)=target rise=1
let start_ns = (t_start-start_time)*1e9
meas tran ipump_peak max i(Vm11) from=200n to=2.2u
let overshoot_pct = (ipump_peak/ipump_end-1)*100

* Time the second start the same way
meas tran ipump_restart avg i(Vm11) from=4.1u to=4.2u
meas tran t_restart when i(Vm11)=target td=3u rise=1
let restart_ns = (t_restart-3u)*1e9
let restart_error_pct = (ipump_restart/ipump_end-1)*100

* Read every output and its diode at the end
set currents = ( swi_ua cpli_ua swq_ua cplq_ua div_ua dum_ua bufd_ua bufi_ua bufq_ua qord_ua pump_ua )
set diodes = ( swi_v cpli_v swq_v cplq_v div_v dum_v bufd_v bufi_v bufq_v qord_v pump_v )
let index = 1
let imin = 1
let imax = 0
foreach name $currents
  set k = "$&index"
  let iout = 0
  let vout = 0
  meas tran iout avg i(Vm$k) from=2.1u to=2.2u
  meas tran vout find v(g$k) at=2.2u
  let i_ua = iout*1e6
  echo "ib_$name = $&i_ua"
  echo "diode_$diodes[$k] = $&vout"
  let imin = min(imin, iout)
  let imax = max(imax, iout)
  let index = index + 1
end
let i_out_min_ua = imin*1e6
let i_out_max_ua = imax*1e6

* Read the taps and the supply current
meas tran vmid_end find v(vmid) at=2.2u
meas tran vvar_end find v(vvar) at=2.2u
meas tran vpump_end find v(vpump) at=2.2u
meas tran ivdd avg i(V1) from=2.1u to=2.2u
meas tran supply find v(vdd) at=2.2u
let idd_ua = -ivdd*1e6
let power_mw = -ivdd*supply*1e3
let vmid_share = vmid_end/supply
let vvar_share = vvar_end/supply
let vpump_share = vpump_end/supply

echo "i_out_min_ua = $&i_out_min_ua"
echo "i_out_max_ua = $&i_out_max_ua"
echo "start_ns = $&start_ns"
echo "overshoot_pct = $&overshoot_pct"
echo "restart_ns = $&restart_ns"
echo "restart_error_pct = $&restart_error_pct"
echo "idd_off_ua = $&idd_off_ua"
echo "ioff_pump_ua = $&ioff_pump_ua"
echo "idd_disabled_ua = $&idd_disabled_ua"
echo "idisabled_pump_ua = $&idisabled_pump_ua"
echo "vmid_v = $&vmid_end"
echo "vvar_v = $&vvar_end"
echo "vpump_v = $&vpump_end"
echo "vmid_share = $&vmid_share"
echo "vvar_share = $&vvar_share"
echo "vpump_share = $&vpump_share"
echo "idd_ua = $&idd_ua"
echo "power_mw = $&power_mw"
.endc

.end
