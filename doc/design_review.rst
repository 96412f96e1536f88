Design review
=============

The plan went through a design review before design work, in passes given only the
specification and the plan, each working concrete cases through it at the
worst corner. A second reading of the plan and the specification added cases
R-1 to R-3. The table keeps every case that held, its severity, the fix taken
and the run or bench that covers it. No limit was eased for any of them.
The second table holds the cases found once the first loop had locked at tt
on transistors, from measurements of the kit varactor alone, copies of the
oscillator bench at five PVT points, a reading of the loop bench against the
specification and a timing of the whole transistor loop.

Runs named here are the benches in ``benches/`` run with
``tclsh scripts/runbench.tcl BENCH CORNER`` and the sign-off benches
``blocks``, ``loop`` and ``logic`` of ``signoff/himqo.toml``.
A case whose block or bench is not built yet is marked *not yet covered* and
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - serious
     - With the coil's centre tap on VDD in a complementary core, both tank
       nodes sit at VDD, the PMOS pair carries no current, the swing halves
       and the varactor's steepest point moves outside the pump window, so
       Kvco at vmid collapses.
     - The centre tap is left open so the two pairs set the common mode near
       mid-supply. The varactor is AC-coupled and biased from vvar.
     - Oscillator benches ``osc`` and ``osc_tune`` at tt: tank common mode
       0.91 V, swing 1.07 V differential peak, Kvco 123 MHz/V at vmid. The
       ``loop`` bench measures Kvco again at its preset band. ``osc_cover``
       at ss shows Kvco of -8 MHz/V at vmid, a miss that is listed in
       ``signoff/pending``.
   * - DR-2
     - serious
     - The four varactors put 0.65 to 1.2 pF on vctrl, more than the planned
       C2, so C1/C2 falls, the margin drops to 41 to 51 degrees and the
       bandwidth to 1.3 MHz at ss.
     - The varactor capacitance counts as part of C2 and is read from the
       oscillator bench. The filter was sized again (Icp 300 uA, R1 about
       12 kohm, C1 about 35 pF, C2 about 0.1 pF of MIM).
     - Rows loop_bandwidth and phase_margin of the ``blocks`` bench, whose
       model takes the capacitance on vctrl from a slow ramp of the
       oscillator bench at the band that the search keeps.
   * - DR-3
     - serious
     - Lock judged from counts per 32-cycle window passes a loop that slips
       one reference cycle every 3.2 us.
     - Lock is judged from the sampled Johnson phase over 128 cycles, and
       the vlo and vhi comparators clear lock and set a drift flag.
     - Logic bench cases slip_0p8 (a plant slipping 0.8 counts a window
       never locks) and drift_restart.
   * - DR-4
     - serious
     - One count is more than half a band, so the search can end 32 MHz
       off, and code 00000 is never counted.
     - The last two steps count 128 cycles, then the final code and its
       nearer neighbour are counted and the closer kept. cal_fail is judged
       on the final count.
     - Logic bench cases band_0, band_31, between_13_14, out_of_range
       (cal_fail) and code_zero, and the model row lock_time.
   * - DR-5
     - serious
     - The quadrature order was read once and qorder turned off, so a mode
       flip after a supply step goes unflagged and clk_q leads clk_i.
     - qorder stays on and is read before every search. A change of q_lags
       in lock is loss of lock.
     - ``loop`` bench: iq_phase_deg and q_lags at the clkbuf_16 outputs of
       the ten reference cycles on transistors, with swap taken from q_lags
       (Q lags I by about 90 degrees at tt, ss and ff, q_lags = 1), and the
       logic bench case order_flip.
   * - DR-6
     - serious
     - A single-pair replica amplifier at 1.71 V leaves a dead band just
       below vmid, where the dummy node stops tracking and UP/DN match is
       lost.
     - Complementary low-threshold input pair. The window scales with supply
       (0.45 V to VDD - 0.45 V).
     - Pump bench ``pump``: worst UP/DN mismatch across the window 0.066 %
       at tt, 0.049 % at ss, 0.084 % at ff, and 0.78 % once at ff, 1.71 V,
       105 C.
   * - DR-7
     - serious
     - At ss, 1.71 V and -40 C, standard-threshold pairs leave about 0.1 V
       for two overdrives and the tail, so start-up and swing are lost.
     - pfet_01v8_lvt cross-coupled pair.
     - Row osc_high_ss_cold of the ``tuning`` bench at ss and -40 C.
   * - DR-8
     - serious
     - A minimum MIM trim unit moves the I/Q phase by 1 to 5 degrees, so the
       residual after trim can exceed 1.5 degrees.
     - Trim units are small switched varactors, and the coupling ratio is
       m = 0.5.
     - Oscillator bench ``osc``: 0.44 degree for one trim code at tt, and
       5.0 degrees over 15 codes. The ``quadrature`` bench under 8 mismatch
       samples on the extracted bank (CI run in the README) reads 0.09 to
       0.21 degree a code at tt and 0.01 to 0.10 at ss, and misses iq_error
       at 5 of 8 samples at each corner: mismatch of the cores' varactors
       gives up to 9.4 degrees untrimmed, and the 31 trim units move the
       bank's capacitance by only 0.6 fF (doc/notes/qvco-iq-trim.md,
       ``signoff/pending``). Not covered: the trim needs several times its
       range.
   * - DR-9
     - minor
     - The UP source and switch need about 0.4 V, and only 0.31 V is left at
       vctrl = 1.4 V and 1.71 V.
     - Window top at VDD - 0.45 V.
     - Pump bench ``pump``.
   * - DR-10
     - minor
     - A plain Johnson counter has an illegal eight-state cycle that divides
       by 32/3.
     - Self-correcting feedback D0 = ~Q3 & (Q0 | ~Q2), with the reset held
       until the oscillator runs.
     - Divider bench ``div8``: each of the eight illegal start states reaches
       the legal cycle within 5 edges at tt, ss and ff.
   * - DR-11
     - minor
     - Trim codes 8 +- t overflow a 4-bit port.
     - t is clamped to +-15 on 5-bit ports (16 +- t).
     - Logic bench case trim_ends.
   * - DR-12
     - minor
     - The first coverage rule did not close with the MIM spread and the
       varactor span.
     - tt coverage 2.90 to 3.52 GHz, 32 bands of about 19 MHz.
     - Rows osc_low, osc_high and osc_overlap of the ``tuning`` bench, from
       one sweep of all 32 bands at both ends of the pump window in each
       quadrature mode.
   * - DR-13
     - minor
     - A loop bench that reran the blocks sweep before the whole loop
       reached the run limit.
     - The loop bench measures only the bands that the search visits and the
       loop parameters at the band it keeps, with minutes = 70, and the
       corners run in parallel.
     - CI time recorded in the README.
   * - R-1
     - serious
     - Loss of lock restarted from the Order step, after the step that
       presets vctrl, so the search ran with preset off and the pump on.
       The loop pulls neighbouring bands to nearly the same count, the
       search can keep the old band with vctrl still at the edge, and vhi
       trips again.
     - Restart from the Start step with the oscillator left on: preset on,
       pump off, band 16. The logic description carries the rule.
     - Logic bench case drift_restart: vctrl must be within 5 mV of vmid
       when the search starts again.
   * - R-2
     - serious
     - Coverage was given for one quadrature mode, while the other lies about
       100 MHz away. A part starting in the upper mode at ff can miss
       3.12 GHz at the low end although the bench passed in the lower mode.
     - The oscillator bench starts the oscillator in each mode by initial
       conditions and reports the higher f_low, the lower f_high and the
       smaller overlap of the two.
     - The ``tuning`` bench sweeps both modes and judges coverage over the
       bands where each mode holds. Gate resistors of 280 ohm on the coupling
       pairs now make the Q-lagging mode the only one that holds: a
       Q-leading start falls into it within 20 ns at every corner run
       (``osc_mode``, doc/notes/qvco-leading-mode.md), and the Q-leading
       sweep holds no band.
   * - R-3
     - serious
     - A Q row on a capacitance-only extraction of the bank leaves out plate,
       via and wire resistance, so a bank with a real Q near 19 passes at 30,
       and both tanks in the loop are optimistic.
     - Calculated wire and via resistance is added to the extracted bank's
       netlist, which the Q bench and both tanks use, with the limit kept at
       30.
     - ``signoff/bank.toml``: the bank drawn by ``layout/bank.tcl`` is
       extracted with the resistance of every wire and via but those of vss
       (Magic's own resistance step, reduced by the star-mesh transform,
       doc/notes/bank-extraction.md). bank_q reads 47.3, 34.3 and 70.2 at tt,
       ss and ff, against 75.9, 48.8 and 145.3 on the schematic. Both tanks in
       every ``signoff/himqo.toml`` bench use the same netlist with each
       switch's fingers merged.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - K-1
     - serious
     - Kvco at vmid read -11.5 MHz/V at ss and 79 MHz/V at ff against
       141 MHz/V at tt. At l = 1 um the varactor's series resistance gives
       omega RC of about 1.8 at ss and 3.2 GHz, so the tank stops seeing its
       C(V), and the kit moves C(V) by +-0.112 V at ss and ff.
     - Varactor fingers of 0.25 um (w = 8.4 um, vm = 22), and vvar at 0.672
       of VDD (vvar - vmid of 0.31 V at tt), where the sides of the ss and ff
       gain curves meet the ends of the lock window at about the same gain
       (doc/notes/qvco-kvco-corners.md).
     - Oscillator bench ``osc_window`` at tt, ss, ff, ss at -40 C and ff at
       1.71 V and 105 C: Kvco 102.6 to 147.7 MHz/V at vmid - 0.1 V, vmid and
       vmid + 0.1 V. The ``blocks`` bench prints kvco_mhz_per_v at the band
       that the search keeps.
   * - K-2
     - serious
     - vvar was 0.811 VDD from 36 to 51 kohm with no decoupling and settled
       over about 200 ns, which showed as a creeping phase error in the whole
       loop.
     - vvar comes from its own 36.6 kohm string in the bias block with
       40 pF of MIM, so the varactors' start-up charge moves it by 4 mV at
       tt. The oscillator benches read the frequency 40 ns after the start.
     - ``vvar_settle``: the frequency is within 1 MHz of its final value by
       28 ns at tt, 14 ns at ss and 28 ns at ff, against the plan's 20 ns. With an
       ideal source on vvar tt still read 2.4 MHz low at 20 ns, so the rest
       of the settling is in the core's tail and common mode, and the case
       stays in ``signoff/pending``.
   * - K-3
     - serious
     - The loop bench's bandwidth estimate used tt's R1, C1 and C2 at every
       corner, so ff read 1.72 MHz where its own filter gives 1.49 MHz.
     - The loop model takes R1, C1 and C2 from the ``lpf`` bench at the same
       corner, with Icp, Kvco and the capacitance on vctrl measured there too.
     - Rows loop_bandwidth and phase_margin from the ``blocks`` bench at tt,
       ss and ff.
   * - K-4
     - serious
     - The ten-cycle transistor run started from a first feedback time read
       at tt, so ff started 0.8 ns off, and its oscillator started from rest.
     - The ``loop`` bench measures the first feedback edge of the clocks
       block at each corner, lets the oscillator run 40 ns before it releases
       the divider's reset, and judges the correction by the error shrinking
       over the ten cycles.
     - ``loop`` bench at tt, ss and ff: transistor_first_error_ps,
       transistor_last_error_ps and transistor_correction.
   * - K-5
     - serious
     - The settling stand-in's oscillator was one slope and its divider an
       ideal divide-by-32 with no delay.
     - f(vctrl) is a quadratic fit to five points of the oscillator bench at
       the band that the search keeps, and the divider's delay from tank to
       fb comes from the ``div_delay`` bench at that corner.
     - ``loop`` bench settling run at tt, ss and ff.
   * - K-6
     - minor
     - Ideal PWL sources drove the pump in the Icp measurement and rst_n and
       the codes in the loop, 10 fF kick capacitors stayed on every tank node,
       and the nets between blocks carried no wire estimate.
     - The PFD drives the pump in ``pump_icp``, kit inverters drive rst_n, en
       and every code, the kick is a 30 ps current pulse, and the parents
       clocks and himqo carry commented wire estimates on the nets between
       blocks.
     - ``loop`` bench decks and ``pump_icp``.
   * - W-1
     - serious
     - A repair that breaks lock_typical could stand in ``signoff/pending``
       beside the new rows, and CI would still pass.
     - A row once met stays met; only rows new to a piece of work may stand
       pending, with three recorded attempts.
     - Every CI run: lock_typical and power are not on the pending list.
   * - W-2
     - serious
     - Each fault reruns its row at every corner on a share of the cores, so a
       fault on a slow bench overruns CI.
     - The ``blocks`` bench runs two ngspice at a time, the ``loop`` bench
       simulates only the bands that the search visits, and the faults aim at
       the filter (a model row of the ``blocks`` bench), the logic bench and
       the duty bench. With the extracted bank and the quadrature bench's 16
       trim searches, CI took about 121 minutes, with the ``loop`` bench
       waiting for the quadrature samples, so that sweep runs outside CI
       (``make quadrature``).
     - CI time recorded in the README.
   * - W-3
     - serious
     - The closed loop runs with the logic's outputs held static, so its lock
       and release are never exercised in ngspice.
     - The logic is to join the settling and whole-loop runs through
       d_cosim, releasing preset as its Acquire step does, with its lock
       output printed beside the bench's rule.
     - Not yet covered. The codes are driven by kit inverters from the
       search's result; listed in ``signoff/pending``.
   * - W-4
     - serious
     - Duty and I/Q are read at the output of the kit's clkbuf_16 with the
       100 fF behind it, where at ss the cell does not swing rail to rail and
       multiplies any duty error.
     - Judge duty and I/Q at clk_i and clk_q, loaded by a clkbuf_16 input and
       100 fF of wire, and print the clkbuf_16 output as a figure that gates
       nothing. The c2c's last stages were resized to drive the 100 fF
       directly (doc/notes/c2c-output-load.md).
     - ``duty`` bench, 8 mismatch samples at tt, ss and ff: clk_i 48.76 to
       51.32 % and clk_q 49.40 to 50.96 % in its run on the schematic
       (``signoff sim signoff/himqo.toml duty``), the clkbuf_16 output 54.5 to
       60.3 %, ungated. The ``quadrature`` bench reads I/Q at clk_i and clk_q
       with the same loads, and the ``loop`` bench now carries them too.
   * - W-5
     - moderate
     - The test command runs only ``signoff/himqo.toml``, so the drawn bank's
       DRC, LVS, Q row and layout fault would never run in CI.
     - The test command builds the layout and runs every configuration in
       ``signoff/``.
     - ``make test`` builds the layout, runs ``make bank-drc`` and then
       ``signoff run`` on ``signoff/bank.toml`` and ``signoff/himqo.toml``;
       the CI log shows both verdicts and the time is in the README.

Third round
-----------

The third table holds the cases found once the bank was drawn and the
quadrature and duty rows were judged under mismatch, from copies of the
oscillator bench, a sweep of the trim on the extracted bank, the duty bench at
ss, 1.71 V and -40 C, the timing of a clean-clone CI run, and slips planted
in copies of the logic.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V-1
     - serious
     - I/Q missed 1.5 deg after trim at 5 of 8 samples at tt and at ss (worst
       7.17 deg). 2.5 fF added to each node of tank I (0.112 % of the tank
       capacitance) moved the I/Q phase by 3.94 deg at tt, so S is about
       62 rad, 3.5 times the plan's figure. The tail-less PMOS pair carries its
       current in phase with its own tank, so the coupling is about 0.25 of
       the core current, not 0.5.
     - Not fixed in the cells. The trim bench prints S at every corner,
       and the trim was sized for it. In a copy of the cells, coupling the
       PMOS half as well lowered S at ss and -40 C from 50.6 to 6.35 rad, at
       13 % less swing, the same power and 0.8 ns more start-up, but its
       Q-leading mode and its phase noise were not checked, so it is not
       adopted (doc/notes/qvco-sensitivity.md).
     - ``trim`` bench, row iq_sensitivity (reported): 46.2, 24.7 and 62.6 rad
       at tt, ss and ff on the extracted bank in the CI run of the README.
       ``quadrature`` bench, row iq_error: 0.03 to 0.52 deg at tt and 0.01
       to 0.29 deg at ss after trim, in the same run.
   * - V-2
     - serious
     - The trim spanned +-1.16 fF between I and Q on the extracted bank
       (+-0.047 % of the tank capacitance, about +-1.7 deg at tt) and a
       quarter of that at ss, against about +-0.6 % needed, because a set bit
       swung its varactor over the tail of C(V) only.
     - A six-bit trim a tank with a 7-bit signed code (signed magnitude, tank
       I for a positive code, tank Q for a negative one). Bit k is 2^k cells,
       each a series and a shunt MIM around a back node at vdd/3 and two
       varactor fingers from the bit line, so a bit swings its fingers between
       -0.6 V and +1.2 V, the flat parts of C(V) either side of the
       transition. Each bit's bias resistor is 25 um for each cell, so the
       weights stay binary (doc/notes/bank-trim-bias.md). The logic's trim
       width is a parameter (doc/logic.md).
     - ``trim`` bench, rows trim_range, trim_step and trim_monotonic. At ff
       on the extracted bank: 0.626 % of the tank capacitance, a largest step
       of 0.363 deg and a monotonic code (``signoff sim signoff/himqo.toml
       trim --corner ff``); every corner in the CI run of the README.
   * - V-3
     - serious
     - A trim varactor written with m = 64 drew one mismatch for all its
       fingers, which is more than the whole trim range.
     - The extracted netlist, which every oscillator and loop run simulates,
       writes each multi-finger varactor with the kit's vm, which averages
       its mismatch over the fingers as drawn. The schematic keeps m, because
       signoff's LVS multiplies by m only; the two agree at nominal
       (doc/notes/bank-trim-mismatch.md). The core's varactors were already
       written with vm.
     - ``quadrature`` bench on the extracted bank, rows iq_error and
       iq_error_untrimmed (tt sample 7 read 1.90 deg after trim on the
       schematic bank's m form and 0.52 deg here); ``tests/benchlib.test`` for
       the rewrite; the 'tool:' row varactor_vm in ``signoff/pending``.
   * - V-4
     - serious
     - The old trim's back nodes reached 2.2 V with the bit clear, so its
       varactors saw about -2.2 V each cycle, and an open band switch sees
       2.35 V from drain to gate.
     - The new trim's back nodes sit at vdd/3. Its fingers see at most 1.41 V (ff, extracted bank) against the
       kit's 2.071 V. The open band switches are not fixed yet.
     - ``trim`` bench, rows vmax_core_varactor, vmax_trim_varactor and
       vmax_band_switch at tt and ff. The band switch reads 2.35 V at tt and
       2.46 V at ff against the kit's 1.95 V and stands in
       ``signoff/pending``.
   * - V-5
     - serious
     - At ss, 1.71 V and -40 C clk_i's duty read 46.1 to 47.8 % over four
       seeds, because the duty was centred by skewed P/N ratios on one
       single-ended slice.
     - The buffer's self-biased inverter and its second stage are low-Vt
       devices, the second a replica of the first, so its trip point follows
       the first over corners and temperature; the coupling capacitor grew to
       about 215 fF. An output-duty loop into the self-bias was tried and
       locked at a third of the clock in 7 of 8 samples at ss and -40 C
       (doc/notes/c2c-slow-cold-mismatch.md).
     - ``duty`` bench, rows duty_i and duty_q at tt, ss and ff, and the project
       rows duty_i_ss_cold and duty_q_ss_cold: 49.87 to 52.13 % on clk_i and
       49.39 to 51.96 % on clk_q at ss, 1.71 V and -40 C with the extracted
       bank, in the CI run of the README. At ss and 105 C clk_i reaches
       52.70 %, 0.30 % inside the limit.
   * - V-6
     - serious
     - The duty bench fed the buffers from ideal 20 uA sources, with the
       tanks' level and swing typed in from an older run.
     - The duty bench runs the bias cell on transistors, takes each tank's
       common mode and swing from a 26 ns QVCO run of the same sample, and
       drives the buffers at those levels through 175 ohm a side.
     - ``duty`` bench.
   * - V-7
     - serious
     - The quadrature configuration had left CI, because its 16 trim searches
       took about an hour.
     - The quadrature bench is back in ``signoff/himqo.toml`` and takes at
       most three runs a sample (code 0, one probe, the code that the slope
       predicts). Coverage moved to the ``tuning`` bench, so the ``blocks``
       bench measures only what the model needs at the band its search keeps.
     - CI run in the README: 86 minutes of wall time and 505 minutes of
       CPU with every configuration, over the 75 minutes that CI is held to.
   * - V-8
     - moderate
     - The filter fault reran the whole blocks bench, a sweep of both modes
       and a spur run, at three corners: about 40 minutes of CI.
     - The ``blocks`` bench searches two bands at a time, then runs the
       kept band's vctrl points, the pump, filter and divider in parallel, the
       spur run, and the model. It took 8 minutes 10 seconds of wall time at
       tt on the schematic on two workers.
     - ``blocks`` bench: 9 minutes 57 seconds of wall time at ss on the
       extracted bank with other benches running (``signoff sim
       signoff/himqo.toml blocks --corner ss``), 20 to 21 minutes a corner
       in CI, where the three faults took 1032 s.
   * - V-9
     - moderate
     - At ss, 1.71 V and -40 C the PFD-driven UP/DN mismatch read 1.85, 2.52
       and 2.45 % at 1, 2 and 4 ns of skew against 2 %, while the DC
       mismatch was 0.018 %, so the error is charge at the switch edges. The
       reference loop is railed there. Its follower has 4 mV from drain to
       source and the amplifier's output sits 64 mV below its tail, so
       Icp·R1 is 9.7 % low and moves 2.79 times as steeply as VDD. The
       ``pump_icp`` bench overlapped its lagging and leading runs at 4 ns.
     - Not fixed in the cells. Three attempts were recorded (note "Pump at
       ss, 1.71 V and -40 °C", section Attempts). A PMOS reference driven by
       the amplifier brings Icp·R1 within 1.0 % and its slope against VDD to
       1.04, but alone it raises the mismatch there to 1.97, 2.70 and
       3.01 %. With 4 um DN switches the PFD's aligned charge rose from 3.9
       to 7.9 fC at tt, and with drivers that make before they break the
       mismatch reached 8.45 % at 4 ns, so none is adopted. ``pump_icp``
       now keeps an aligned cycle between its runs, reads its charge 5.5 ns
       after the reference edges and prints the dummy node's excursion, and
       the pump bench prints the steering overdrive and the reference loop's
       headroom.
     - ``pump_icp`` bench, figure icp_mismatch_pct at ss, 1.71 V and -40 C
       with skew=1n, 2n and 4n (``tclsh scripts/runbench.tcl pump_icp ss
       vdd=1.71 temp=-40 skew=2n``), for a project row. The preset path
       also fails there in ``pump_transient`` (189 and 264 mV from vmid at
       210 ns) and stands open.
   * - V-10
     - moderate
     - The divider bench drove the chain from ideal tanks at 0.9 V of common
       mode and 0.55 V of peak at every corner, while the oscillator runs at
       about 0.81 V and 0.58 V at ss and 1.03 V and 0.69 V at ff.
     - The oscillator bench prints the I tank's common mode and single-ended
       peak, and the ``blocks`` and ``loop`` benches drive the divider bench
       at the levels of the kept band's own search run at that corner.
     - ``loop`` bench with ``signoff sim`` at tt, ss and ff on the extracted
       bank: 0.893, 0.805 and 1.027 V of common mode and 0.651, 0.575 and
       0.690 V of peak. The delay moved by less than 2 ps (840.9, 1056.6 and
       690.3 ps, against 840.2, 1055.9 and 688.6 ps at the fixed levels).
   * - V-11
     - moderate
     - model_error_pct started the model from the trace's raw first error but
       measured each response from its own final mean, so a trace with
       exactly the model's dynamics read its static error over its first
       error, 6.31 % of the 9.0 % at tt. It was scored only against the
       settling run, whose oscillator shares the model's fit, so a Kvco 1.2
       times too high still read 8.8 %.
     - The step is the trace's first error less the settling run's final
       mean. The model steps by that amount from its own static error, and
       each part divides by the same step. The model is also scored against
       the ten reference cycles on transistors, whose step is taken from the
       settling run's final mean because ten cycles do not settle.
       model_error_pct was to be the worse of the two parts. At ss the
       ten-cycle part read 42.5 % with the divider released 40 ns after the
       start, while vctrl still carried the start-up kick, so the oscillator
       now runs 80 ns first (doc/notes/loop-ten-cycle-start.md). It then read
       20.27 % at ss on band 23 in the CI run, over the row's 20 %, so
       model_error_pct is the settling part and the ten-cycle part is printed
       beside it and listed as unmet in ``signoff/pending``.
     - ``tests/test_model.py``: the model's own responses with a 40 ps static
       error read 0 %, a bump of 10 % of the step at one reference edge reads
       10 % in the settling or the transistor part, and the settling part
       is the one printed as model_error_pct whichever is larger. ``loop`` bench in the CI run in the README:
       settling part 4.80, 6.86 and 4.57 %, ten-cycle part 8.13, 20.27 and
       12.83 % at tt, ss and ff.
   * - V-12
     - moderate
     - The logic bench passed five slips planted in copies of the logic: loss
       of lock by phase removed, a lock tolerance of +-2 counts, lock after 64
       cycles, the Check step's neighbour reversed, and cal_fail only beyond
       two bands. Setting forced band 60 cycles into a search moved the bank
       under the count and ended in cal_fail with the part back in Idle, and
       clearing forced band in lock moved the bank to the search's code with
       lock still asserted. A one-cycle pulse on q_lags, vlo or vhi in lock
       reran the whole sequence when auto restart was set.
     - Thirteen new cases aim at the slips, the register writes and the
       pulses, and the bench runs on the tt, ss and ff tuning tables (the
       control logic description, section Testbench). The forced band bit and
       the band code are latched at the end of the Order step. q_lags, vlo and
       vhi take a new level only after four reference cycles (section Input
       filter). The plant takes the preset time constant from the
       pump_transient bench (36 ns) and releases a set band bit's capacitor
       over 20 ns. Each slip, and the band write without the latch, is a
       patch that ``make slips`` applies to a copy of ``rtl/``.
     - ``make slips`` (``tclsh scripts/logic.tcl slips``) catches every
       patch. The cases that failed under each, on all three tables unless
       a table is named:

       * lock_phase_loss_removed: phase_step_restart and phase_step_hold.
       * lock_tolerance_two: slip_0p6 and window_step_2, and
         phase_step_restart at tt.
       * lock_window_64: slip_0p8, slip_0p6, window_128, window_offset_1 and
         window_step_2.
       * check_neighbour_reversed: band_13p8 (and drift_restart at ff on
         the tables drawn from the schematic bank).
       * cal_fail_two_bands: above_range_1p5 and below_range_1p5.
       * band_write_live (the band write): band_write_search and
         forced_band_clear.

       The sign-off fault logic_search_reversed still applies and fails the
       18 cases that run the search. ``make logic`` runs 81 cases with no
       failure. Without the input filter, glitch_hold alone fails.
   * - V-13
     - moderate
     - The default Verilog reader of the stock OpenROAD flow refused
       ``return`` in the two functions of the phase sampler. The project has
       no constraints file.
     - The functions assign their result to their own name. The constraints
       (fb as a clock, asynchronous groups, bounded delay on the Gray and
       phase buses, false paths on q_lags, vlo and vhi) are not written yet,
       and the flow rows stand in ``signoff/pending``.
     - ``yosys -p "read_verilog -defer -sv rtl/himqo_*.sv; synth -top
       himqo_logic"``, the flow's default reader, and ``yosys -p "read_slang
       rtl/himqo_*.sv --top himqo_logic; synth -top himqo_logic"`` both run
       without error, and the lint of ``make logic`` is clean. The flow rows
       are not yet covered.
   * - V-14
     - minor
     - The tuning tables that the logic bench reads were made on the
       schematic bank before it was drawn.
     - ``scripts/tuning_table.tcl`` runs the tuning sweep with its pass at
       vmid on the extracted bank (``build/layout/bank_rc_merged.spice``, put
       in both tanks) at tt, ss and ff, and each table says so in its first
       line. The model still takes a 19 MHz band spacing for a parameter
       file without tuning rows; the ``blocks`` bench always passes the kept
       band and its neighbour.
     - ``make tables`` after ``make layout``, then ``make logic``: 81 cases,
       no failure, on the three new tables, and ``make slips`` catches all
       seven patches.

Fourth round
------------

The fourth table holds the cases that a review found on the clean-clone CI
run's own traces and on copies of the loop bench, with the repairs made in the
loop bench, the model, the divider and the QVCO's bias. X-4 to X-10, X-12,
X-14 and X-15 are not in this table yet: they belong to the output buffers'
skew, the trim under mismatch, the logic's watchdog and lock window, the
logic's timing in the stock flow and the pump at ss and -40 C, and they stand
in ``signoff/pending`` until those blocks are reworked.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - X-1
     - serious
     - model_error_pct had been changed to the settling part alone after the
       part against the ten transistor cycles read 20.27 % at ss, so the
       model_agreement row passed on the easier of its two figures.
     - The row judges the worse of the two parts again. The model and the
       bench were mended (X-2, X-3), not the rule.
     - tests/test_model.py: the model's own responses plus a constant read
       0 within 0.1 %, a bump of 10 % of the step at one reference edge reads
       10 % within 0.1 % in either part and in model_error_pct, and the worse
       part gates whichever it is. The ``loop`` bench at tt, ss and ff in
       the CI run before the pump's bias filters (README): model_error_pct
       6.27, 7.34 and 9.95 % (settling part 4.63, 7.34 and 4.14 %,
       ten-cycle part 6.27, 7.25 and 9.95 %), 8.29, 10.03 and 11.41 %
       with them in the CI run after, 16.86, 10.04 and 11.46 % in the CI
       run on KLU, where a slip of the predicted first feedback edge at tt
       started the ten cycles nearer lock, and 5.72, 8.70 and 12.15 % in
       the loop bench's runs at each corner once that edge was read from
       the ten-cycle deck itself (README, Loop bench at each corner;
       doc/notes/loop-first-edge-slip.md).
   * - X-2
     - serious
     - The settling run's fb came from kit inverters and rose in about 40 ps,
       while div8's own buffer into its load rose in 138 to 192 ps. At ss the
       settling run with fb through div8's buf_1 locked with fb 113 ps early,
       outside the bench's 100 ps lock rule, where the old settling run read
       -46.7 ps. The ten-cycle run started with vctrl 3.5 to 4 mV above the
       clocks block's lock.
     - The settling run clocks div8 on transistors from a behavioural
       800 MHz edge, so fb comes through the cell's own buffer into the
       detector and the wires, and div8 drives fb with buf_4, an edge like the
       reference's (-63.5 ps at ss on the same parameters,
       doc/notes/loop-feedback-edge.md). That run needs steps of at most 20 ps
       (at 40 ps the fb edge jumped by up to 30 ps a cycle). The ten-cycle run
       holds vctrl at the clocks block's lock through a switch until 0.5 ns
       before the first reference edge, and its trace takes vctrl as the mean
       over the nanosecond before each edge, which removes the tank's ripple.
       The model takes Kvco at the lock vctrl from the clocks block, Icp from
       the pump bench at the lock vctrl, and the start offset from that mean.
     - ``loop`` bench at tt, ss and ff in the CI run: static error of the
       settling run -39.6, -61.6 and -27.2 ps with a spread of 0.27, 1.23 and
       2.24 ps, every corner locked, and the ten cycles starting 0.23, 0.37
       and 0.84 MHz off by vctrl's mean before their first edge.
   * - X-3
     - serious
     - A start from band 11 at ff (the search keeps 10) with the opposite
       phase error locked, but the model read 26.0 % against the ten cycles,
       because vctrl fell to 0.72 V, outside the f(vctrl) fit of vmid ± 0.15 V.
       The ten cycles' correction was judged against zero at 0.8 of the first
       error, which a loop with half the gain would pass.
     - The settling run's oscillator locks where the clocks block does, with
       the clocks block's gain there, and takes its curvature from five points
       within ± 0.25 V of the estimated lock vctrl. The ten cycles' errors are
       taken from the settling run's lock phase, and the mean of the last three
       must be at most half of the first.
     - tests/measure.test (correction-slow, correction-lock); ``make
       loop-neighbour CORNER=ff``, the loop bench from the checked neighbour
       band with fb early, run once before the CI run: it locks (settling
       0.84 µs, static -18.7 ps, the ten cycles' tail 0.46 of their first
       error from lock). With the linear Kvco the model read 27.6 % against
       the settling run, as vctrl falls from 0.808 to 0.705 V; with the
       oscillator bench's curvature, which the settling run's oscillator
       has too, it reads 18.87 % against the settling run and 11.21 %
       against the ten cycles (doc/notes/model-curvature.md,
       tests/test_model.py test_curved_start and test_square_area).
   * - X-11
     - moderate
     - The review found that signoff sizes a cap_var_lvt written with vm and
       no m as vm fingers, and took the 'tool:' row on vm to be untrue.
     - The bank was written with vm and no m in cells/bank.sp and in both
       extracted netlists. pex passed, but lvs failed on every trim bit ("XV0p
       is cap_var_lvt W=1 L=0.18 in the schematic and W=2 L=0.18 in the
       layout"): the lvs of a drawn block multiplies by m alone (signoff help
       drawn, lvs). The vm reading that the review saw serves the kit's
       KLayout deck. The kit's model also leaves the fixed 0.15 fF a terminal
       unscaled by vm. The netlists keep m and the benches' rewrite stays.
       Run again on a copy with cells/bank.sp alone written with vm and no m,
       comments off the varactor lines (``signoff run signoff/bank.toml
       --only lvs``): the same failure on every trim bit.
     - Not fixed: the varactor_vm 'tool:' row in ``signoff/pending`` states
       the failure. ``signoff run signoff/bank.toml`` passes lvs and pex on
       the netlists with m.
   * - X-13
     - moderate
     - The bias lines fed the 125:1 tail mirrors unfiltered: 1.27 nA/√Hz of
       switching-tail noise at 1 MHz and 0.59 at 10 MHz at tt (tail_noise
       deck, tanks and drains held at their DC point).
     - Each tail gate takes an RC from its diode (530 kΩ of res_xhigh_po and
       the tail's own gate, 0.73 pF more on the coupling tail, a pole near
       200 kHz), shorted by a kit NMOS until the logic asserts lock, so the
       tails settle as fast as before during the Start step and the search,
       and the Acquire step's first cycles see no switch charge. The tail
       noise fell to 0.39 and 0.048 nA/√Hz (doc/notes/qvco-tail-filter.md).
     - ``bias`` bench, project rows tail_settle and tail_settle_ss_cold
       (0.0005, 0.0003 and 0.0012 % at tt, ss and ss at -40 C in the CI run in the README); the ``noise`` bench's jitter_bias_ps (0.12, 0.08 and 0.24 ps; 0.25,
       0.19 and 0.42 ps once the bench counts the filter resistors' own
       noise, which ngspice drops, doc/notes/noise-xhigh-po-body.md).

Fifth round
-----------

The fifth table holds the cases on the cost of CI and the main job that a
review found on a clean-clone CI run's ledger and on copies of its run
folders. Y-1 to Y-5, Y-8 to Y-14, Y-17 and Y-18 are not in this table yet:
they belong to the pump's noise weighting and the noise bench's bias points,
the loop's mode changes and its model, and the outputs' rework, and are
repaired with those.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - Y-6
     - serious
     - CI took 77.4 minutes and 513.6 CPU-minutes on 8 cores. Each bench ran
       two ngspice at a time, so 16 runs shared 8 cores, and a niced band run
       took about 40 % more CPU than the same run alone. The Q-lagging sweep's
       KLU attempt aborted about 60 ns into its 593.5 ns at every corner; the
       trim bench's first band prediction ran 9 to 14 MHz high and moved a
       band at tt and ff; the clocks-block runs went 15 ns past what the loop
       bench reads; the oscillator decks saved every vector; the search
       measured bands whose decision was already certain; and a first-edge
       run repeated the ten-cycle deck up to its first feedback edge.
     - Each ngspice run takes one of as many slots as the machine has cores
       (scripts/slot.sh, flock), the loop bench's runs first. The sweeps run
       on the default solver from the start; the trim bench predicts with
       the share of the bank's change that the tank sees
       (doc/notes/trim-band-prediction.md); the clocks-block runs stop half
       a nanosecond before the reset in the loop bench; every oscillator deck
       saves only the vectors it reads; a search step is decided by
       prediction only where it lies more than half a band's spacing per band
       of distance from its threshold, and the kept band and its neighbour
       are always measured. The ten-cycle run finds its own first feedback
       edge and answers it with one early reference edge under the hold
       (doc/notes/loop-first-edge-slip.md).
     - tests/slot.test, tests/search.test, tests/trim.test; the ledger of
       the clean-clone CI run of 8781a69 in the README (65.6 minutes and
       434.0 CPU-minutes, still over the 60 minutes and 380 CPU-minutes, so
       ci_time and cpu_cut stay in ``signoff/pending``); the loop bench at
       tt against the tree before (model_agreement's ten-cycle part 5.71 %
       in both), and at ss and ff in that run (8.77 against 8.75 %, 12.07
       against 12.08 %).
   * - Y-7
     - moderate
     - Every oscillator, loop-parameter and quadrature run at ss aborted on
       KLU at its initial time point and ran on the default solver, while the
       README said that every transient takes KLU.
     - Not mended. KLU at the threshold 1e-3 takes those runs past their
       start, but at ss it needs about five times the default solver's Newton
       iterations (a quadrature sample: 465153 against 87305, 1041 against
       269 s of CPU), so an aborted run goes to the default solver as before,
       after an attempt of seconds (doc/notes/klu-solver.md). The README
       states which runs take which solver.
     - ``rusage all`` on copies of the CI runs (doc/notes/klu-solver.md); the
       bench logs, which name each run that ran on the default solver.
   * - Y-15
     - minor
     - ``make loop`` printed thousands of Magic extraction lines, then nothing
       for about 26 minutes.
     - Magic's own lines go to logs in build/layout with its progress lines
       on the console; each bench script copies its lines, led by its bench
       and corner, to a progress file that scripts/progress.sh shows while
       signoff runs, for ``make loop``, every bench target and CI.
     - tests/console.test; ``make loop`` at tt.
   * - Y-16
     - correction
     - X-11 was wrong about lvs: signoff's lvs multiplies a device by m alone.
     - None needed: the varactor_vm 'tool:' row stays in signoff/pending.
     - ``signoff run signoff/bank.toml`` (lvs).

Sixth round
-----------

The sixth table holds the cases that a review found on the output buffers'
duty over more mismatch samples and on the datasheet's pins and trim text.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - Z-1
     - moderate
     - Sample 35 at ss read 53.74 % duty at clk_q.
     - Second stage and predriver AC-coupled and self-biased; driver re-centred
       (doc/notes/c2c-duty-mismatch-ss.md).
     - duty_i_ss_40, duty_q_ss_40 (``duty``).
   * - Z-2
     - minor
     - The datasheet left out the lock pin and said one trim at test holds.
     - Lock pin listed; trim tied to training at the temperature of use; rising
       edges named.
     - The datasheet.
