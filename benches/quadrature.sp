HIMQO I/Q phase error and its trim search
.include header.spice
.include cells.spice
.include preset.spice

* Supplies
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vload_supply vdd_load 0 {vdd}

* Band, enable and reset from kit inverters, as the logic drives them
* The divider chain after its c2c is held in reset, since only the tanks and the
* output buffers bear on the I/Q phase.
.param bb0={floor(band/1)-2*floor(band/2)} bb1={floor(band/2)-2*floor(band/4)}
.param bb2={floor(band/4)-2*floor(band/8)} bb3={floor(band/8)-2*floor(band/16)}
.param bb4={floor(band/16)-2*floor(band/32)}
Ven nen 0 0
Xen nen 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__inv_1

* tail_short high shorts the tail filters, as before Lock. With the filters in, the
* tail gates ride up by about 16 mV as the oscillation starts and return with a time
* constant of 0.8 us, longer than the run.
Vtail_short tail_short 0 {vdd}
Vrst nrst 0 {vdd}
Xrst nrst 0 0 vdd_logic vdd_logic rst_n sky130_fd_sc_hd__inv_1
Vb0 nb0 0 {vdd-vdd*bb0}
Vb1 nb1 0 {vdd-vdd*bb1}
Vb2 nb2 0 {vdd-vdd*bb2}
Vb3 nb3 0 {vdd-vdd*bb3}
Vb4 nb4 0 {vdd-vdd*bb4}
Xb0 nb0 0 0 vdd_logic vdd_logic b0 sky130_fd_sc_hd__inv_1
Xb1 nb1 0 0 vdd_logic vdd_logic b1 sky130_fd_sc_hd__inv_1
Xb2 nb2 0 0 vdd_logic vdd_logic b2 sky130_fd_sc_hd__inv_1
Xb3 nb3 0 0 vdd_logic vdd_logic b3 sky130_fd_sc_hd__inv_1
Xb4 nb4 0 0 vdd_logic vdd_logic b4 sky130_fd_sc_hd__inv_1

* Trim bits from kit inverters, all clear for code 0 and set by the search below
Vti0 nti0 0 {vdd}
Vti1 nti1 0 {vdd}
Vti2 nti2 0 {vdd}
Vti3 nti3 0 {vdd}
Vti4 nti4 0 {vdd}
Vti5 nti5 0 {vdd}
Vtq0 ntq0 0 {vdd}
Vtq1 ntq1 0 {vdd}
Vtq2 ntq2 0 {vdd}
Vtq3 ntq3 0 {vdd}
Vtq4 ntq4 0 {vdd}
Vtq5 ntq5 0 {vdd}
Xti0 nti0 0 0 vdd_logic vdd_logic ti0 sky130_fd_sc_hd__inv_1
Xti1 nti1 0 0 vdd_logic vdd_logic ti1 sky130_fd_sc_hd__inv_1
Xti2 nti2 0 0 vdd_logic vdd_logic ti2 sky130_fd_sc_hd__inv_1
Xti3 nti3 0 0 vdd_logic vdd_logic ti3 sky130_fd_sc_hd__inv_1
Xti4 nti4 0 0 vdd_logic vdd_logic ti4 sky130_fd_sc_hd__inv_1
Xti5 nti5 0 0 vdd_logic vdd_logic ti5 sky130_fd_sc_hd__inv_1
Xtq0 ntq0 0 0 vdd_logic vdd_logic tq0 sky130_fd_sc_hd__inv_1
Xtq1 ntq1 0 0 vdd_logic vdd_logic tq1 sky130_fd_sc_hd__inv_1
Xtq2 ntq2 0 0 vdd_logic vdd_logic tq2 sky130_fd_sc_hd__inv_1
Xtq3 ntq3 0 0 vdd_logic vdd_logic tq3 sky130_fd_sc_hd__inv_1
Xtq4 ntq4 0 0 vdd_logic vdd_logic tq4 sky130_fd_sc_hd__inv_1
Xtq5 ntq5 0 0 vdd_logic vdd_logic tq5 sky130_fd_sc_hd__inv_1
Xswap q_lags 0 0 vdd_logic vdd_logic swap sky130_fd_sc_hd__inv_1

* Bias and clocks as in the PLL, vctrl held at the lock point by a source
Xbias vdd 0 en ib_swi ib_cpli ib_swq ib_cplq ib_div ib_dum ib_bufd ib_bufi ib_bufq ib_qord
+ ib_pump vmid vvar vpump bias
XDpump ib_pump ib_pump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xclocks vdd 0 en vctrl vvar ib_swi ib_cpli ib_swq ib_cplq ib_div ib_dum ib_bufd
+ ib_bufi ib_bufq ib_qord b0 b1 b2 b3 b4 ti0 ti1 ti2 ti3 ti4 ti5 tq0 tq1 tq2 tq3 tq4 tq5
+ rst_n swap clk_i clk_q fb ph0 ph1 ph2 ph3 q_lags tail_short clocks
Vtune vctrl 0 {vctrl}

* Output loads: a clkbuf_16 input and the wire estimate on each output
Xload_i clk_i 0 0 vdd_load vdd_load clk_i_load sky130_fd_sc_hd__clkbuf_16
Xload_q clk_q 0 0 vdd_load vdd_load clk_q_load sky130_fd_sc_hd__clkbuf_16
Cwire_i clk_i 0 100f
Cwire_q clk_q 0 100f

* Logic inputs, estimated
Cfb fb 0 5f
Cph0 ph0 0 3f
Cph1 ph1 0 3f
Cph2 ph2 0 3f
Cph3 ph3 0 3f

* Start in the mode with Q lagging
* The .ic leaves a small current in the I coil and a 30 ps current pulse then
* charges the Q tank a quarter period later, which starts that mode alone.
.ic v(xclocks.ip)=0.9006 v(xclocks.in)=0.8994 v(xclocks.qp)=0.9 v(xclocks.qn)=0.9
Ikick_p 0 xclocks.qp pulse(0 0.6m 20p 1p 1p 30p 1)
Ikick_n xclocks.qn 0 pulse(0 0.6m 20p 1p 1p 30p 1)

.options method=trap
.csparam vdd_level={vdd}
.csparam step_ps={step_ps}
.csparam stop_ns={stop_ns}
.csparam read_ns={read_ns}
.csparam cycles={cycles}
.csparam probe_step={probe_step}
.csparam probe_least={probe_least}
.csparam probe_most={probe_most}
.csparam code_max={code_max}
.csparam fixed_code={fixed_code}
.csparam band_start={band}
.csparam target_ghz={target_ghz}
.csparam band_step_mhz={band_step_mhz}
.csparam retunes_max={retunes_max}
.csparam retune_mhz={retune_mhz}

* Trim search
* Each run starts again from the operating point with new trim bits, so every
* trim unit starts settled, and the sample keeps its mismatch because the
* circuit is never parsed again. A positive code sets bits on tank I and lowers
* the error, a negative one sets bits on tank Q. The search runs code 0, then
* the probe that a step of probe_step degrees a code predicts, kept within
* probe_least to probe_most codes of the sign that lowers the error, then the
* code that the slope between the two predicts, within -code_max to code_max.
* A fixed_code other than 99 runs that code alone.
* Where the first run is more than retune_mhz from target_ghz, the band moves by
* the steps that the difference predicts and the first run is repeated, at most
* retunes_max times.
.control
set wr_singlescale
set wr_vecnames
save clk_i clk_q vvar xclocks.ip xclocks.in xclocks.qp xclocks.qn
let half = vdd_level / 2
let codes = vector(3) * 0
let errors = vector(3) * 0
let runs_done = 0
let code = 0
if fixed_code < 99
  let code = fixed_code
end
let searching = 1
let band_now = band_start
let retunes = 0
echo "band {$&band_now}"
while searching > 0

  * Set the bits of the trim magnitude on the tank its sign names
  let level_i = 0
  let level_q = 0
  if code > 0
    let level_i = code
  end
  if code < 0
    let level_q = -code
  end
  let bit = vdd_level * (1 - (floor(level_i / 1) % 2))
  alter vti0 dc = $&bit
  let bit = vdd_level * (1 - (floor(level_i / 2) % 2))
  alter vti1 dc = $&bit
  let bit = vdd_level * (1 - (floor(level_i / 4) % 2))
  alter vti2 dc = $&bit
  let bit = vdd_level * (1 - (floor(level_i / 8) % 2))
  alter vti3 dc = $&bit
  let bit = vdd_level * (1 - (floor(level_i / 16) % 2))
  alter vti4 dc = $&bit
  let bit = vdd_level * (1 - (floor(level_i / 32) % 2))
  alter vti5 dc = $&bit
  let bit = vdd_level * (1 - (floor(level_q / 1) % 2))
  alter vtq0 dc = $&bit
  let bit = vdd_level * (1 - (floor(level_q / 2) % 2))
  alter vtq1 dc = $&bit
  let bit = vdd_level * (1 - (floor(level_q / 4) % 2))
  alter vtq2 dc = $&bit
  let bit = vdd_level * (1 - (floor(level_q / 8) % 2))
  alter vtq3 dc = $&bit
  let bit = vdd_level * (1 - (floor(level_q / 16) % 2))
  alter vtq4 dc = $&bit
  let bit = vdd_level * (1 - (floor(level_q / 32) % 2))
  alter vtq5 dc = $&bit

  * Run from the operating point, keeping the waveform from just before the window
  let tran_step = step_ps * 1p
  let tran_stop = stop_ns * 1n
  let tran_keep = (read_ns - 1) * 1n
  tran $&tran_step $&tran_stop $&tran_keep $&tran_step
  let run_number = runs_done + 1
  wrdata quadrature_run{$&run_number}.txt clk_i clk_q vvar xclocks.ip xclocks.in xclocks.qp xclocks.qn

  * Read the lag over the window, edge by edge
  let start = read_ns * 1n
  let first = -1
  let lag_sum = 0
  let found = 0
  let edge = 1
  while edge <= cycles
    let rise_i = -1
    let rise_q = -1
    meas tran rise_i when v(clk_i)=$&half rise=$&edge td=$&start
    meas tran rise_q when v(clk_q)=$&half rise=1 td=$&rise_i
    if rise_i > 0 & rise_q > rise_i
      let lag_sum = lag_sum + rise_q - rise_i
      let found = found + 1
    end
    if edge = 1
      let first = rise_i
    end
    let edge = edge + 1
  end
  let last = -1
  let final_edge = cycles + 1
  meas tran last when v(clk_i)=$&half rise=$&final_edge td=$&start
  if found < cycles | first <= 0 | last <= first
    echo "quadrature: run {$&run_number} read only {$&found} of {$&cycles} edges"
    let searching = 0
    break
  end
  let period = (last - first) / cycles
  let error = 360 * lag_sum / found / period - 90

  * Move the band where the first run is far from the target
  let offset_mhz = (1 / period - target_ghz * 1e9) / 1e6
  if runs_done = 0 & retunes < retunes_max & abs(offset_mhz) > retune_mhz
    let band_now = band_now - floor(offset_mhz / band_step_mhz + 0.5)
    if band_now > 31
      let band_now = 31
    end
    if band_now < 0
      let band_now = 0
    end
    let bit = vdd_level * (1 - (floor(band_now / 1) % 2))
    alter vb0 dc = $&bit
    let bit = vdd_level * (1 - (floor(band_now / 2) % 2))
    alter vb1 dc = $&bit
    let bit = vdd_level * (1 - (floor(band_now / 4) % 2))
    alter vb2 dc = $&bit
    let bit = vdd_level * (1 - (floor(band_now / 8) % 2))
    alter vb3 dc = $&bit
    let bit = vdd_level * (1 - (floor(band_now / 16) % 2))
    alter vb4 dc = $&bit
    let retunes = retunes + 1
    echo "band {$&band_now}"
    continue
  end
  let codes[runs_done] = code
  let errors[runs_done] = error
  echo "trim run {$&run_number} code {$&code} error_deg {$&error}"
  let runs_done = runs_done + 1

  * Pick the next code, or stop
  if fixed_code < 99 | runs_done >= 3
    let searching = 0
    break
  end
  if runs_done = 1
    let code = floor(abs(errors[0]) / probe_step + 0.5)
    if code < probe_least
      let code = probe_least
    end
    if code > probe_most
      let code = probe_most
    end
    if errors[0] < 0
      let code = -code
    end
  else
    * Stop where the trim moved the error the wrong way or not at all, and
    * where the slope points back to a code already run
    let slope = (errors[1] - errors[0]) / (codes[1] - codes[0])
    if slope >= 0
      let searching = 0
      break
    end
    let code = floor(codes[1] - errors[1] / slope + 0.5)
    if code > code_max
      let code = code_max
    end
    if code < -code_max
      let code = -code_max
    end
    if code = codes[0] | code = codes[1]
      let searching = 0
      break
    end
  end
end
echo "runs = {$&runs_done}"
.endc
.end
