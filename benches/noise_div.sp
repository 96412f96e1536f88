* Divider chain and output buffer: edge slopes and noise at the switching points
.include header.spice
.include cells.spice

* The script sets the tank's common mode and peak, and the oscillator frequency
.param vcm=0.9 amplitude=0.65 f0=3.2g
.options sparse

Vdd vdd 0 {vdd}
Vdc vdd_dc 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Ven en 0 {vdd}

* Tank drive through 50 ohm
Vip ip_source 0 sin({vcm} {amplitude} {f0} 0 0 0)
Vin in_source 0 sin({vcm} {amplitude} {f0} 0 0 180)
Rip ip_source ip 50
Rin in_source in 50

Xbias vdd 0 en ib_swi ib_cpli ib_swq ib_cplq ib_div ib_dum ib_bufd ib_bufi ib_bufq ib_qord
+ ib_pump vmid vvar vpump bias
XDswi ib_swi ib_swi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDcpli ib_cpli ib_cpli 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDswq ib_swq ib_swq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDcplq ib_cplq ib_cplq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDpump ib_pump ib_pump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5

* Chain as the clocks block has it, reset released after 1 ns
Vrst rst_source 0 pwl(0 0 1n 0 1.05n {vdd})
Xrstb rst_source 0 0 vdd_logic vdd_logic rst sky130_fd_sc_hd__inv_1
Xrstn rst 0 0 vdd_logic vdd_logic rst_n sky130_fd_sc_hd__inv_1
Xdiv vdd 0 ip in div2p div2n ib_div en cml_div2
Xbufd vdd 0 div2p div2n 0 ib_bufd en clk_div c2c
Xtspc vdd 0 clk_div rst clk_800 tspc_div2
Xdiv8 vdd 0 clk_800 rst_n fb ph0 ph1 ph2 ph3 div8
Xbufi vdd 0 ip in 0 ib_bufi en clk_i c2c
Cw_div2p div2p 0 5f
Cw_div2n div2n 0 5f
Cw_clk_div clk_div 0 5f
Cw_clk_800 clk_800 0 5f
Cfb fb 0 5f
Cclk_i clk_i 0 100f

* Copies held at their switching points on a supply of their own, each input
* from a noiseless source so that a copy's noise is its own
* Each cell's jitter is read at its first switching node (the self-biased
* inverter of c2c, qb of the TSPC stage, fb of div8), because later nodes at
* DC carry the earlier stages' noise times a small-signal gain that the
* slew-limited edges never reach. The CML divider's DC point is latched, so its
* figure is low.
Vck_p dc_ckp 0 dc {vcm} ac 1
Vck_n dc_ckn 0 {vcm}
Xdc_div vdd_dc 0 dc_ckp dc_ckn dc_div2p dc_div2n ib_dum en cml_div2
Rdf_p dc_div2p dc_fp 1 noisy=0
Cdf_p dc_fp 0 1
Rdf_n dc_div2n dc_fn 1 noisy=0
Cdf_n dc_fn 0 1
Edp dc_bdp 0 dc_fp 0 1
Vbd_in dc_bdn_in dc_fn dc 0 ac 1
Edn dc_bdn 0 dc_bdn_in 0 1
Xdc_bufd vdd_dc 0 dc_bdp dc_bdn 0 ib_bufq en dc_clk_div c2c
Vtspc_ck dc_tck 0 dc {vdd/2} ac 1
Xdc_tspc vdd_dc 0 dc_tck 0 dc_clk_800 tspc_div2
Vdiv8_ck dc_8ck 0 dc {vdd/2} ac 1
Xdc_div8 vdd_dc 0 dc_8ck vdd_dc dc_fb dc_ph0 dc_ph1 dc_ph2 dc_ph3 div8
Vbi_p dc_bip 0 dc {vcm} ac 1
Vbi_n dc_bin 0 {vcm}
Xdc_bufi vdd_dc 0 dc_bip dc_bin 0 ib_qord en dc_clk_i c2c

.tran 4p 22n 0 4p
.options method=trap

.control
set wr_singlescale
set wr_vecnames
run
wrdata chain_wave.txt v(div2p) v(div2n) v(xbufd.w) v(xtspc.qb) v(fb) v(xbufi.w)
meas tran chain_current avg i(vdd) from=12n to=22n
let chain_power_mw = -1e3 * v(vdd)[0] * chain_current
echo "chain_power_mw = $&chain_power_mw"
* Integrate the output noise of each copy at its first switching node
noise v(dc_div2p,dc_div2n) Vck_p dec 10 1k 100g
setplot noise2
let vnoise = onoise_total
echo "vnoise_cml_v = $&vnoise"
noise v(xdc_bufd.w) Vbd_in dec 10 1k 100g
setplot noise4
let vnoise = onoise_total
echo "vnoise_bufd_w_v = $&vnoise"
noise v(xdc_tspc.qb) Vtspc_ck dec 10 1k 100g
setplot noise6
let vnoise = onoise_total
echo "vnoise_tspc_qb_v = $&vnoise"
noise v(dc_fb) Vdiv8_ck dec 10 1k 100g
setplot noise8
let vnoise = onoise_total
echo "vnoise_div8_fb_v = $&vnoise"
noise v(xdc_bufi.w) Vbi_p dec 10 1k 100g
setplot noise10
let vnoise = onoise_total
echo "vnoise_bufi_w_v = $&vnoise"
.endc
.end
