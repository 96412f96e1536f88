Design review
=============

The plan went through a design review before design work, in passes given only the
specification and the plan, each working concrete cases through it at the
worst corner. A second reading of the plan and the specification added cases
R-1 to R-3. The table keeps every case that held, its severity, the fix taken
and the run or bench that covers it. No limit was eased for any of them.

Runs named here are the benches in ``benches/`` run with
``tclsh scripts/runbench.tcl BENCH CORNER`` and the sign-off bench ``loop``.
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
     - ``loop`` bench: vctrl_cap_pf is measured at the preset band and used
       with the measured Kvco and Icp in fc_estimate_mhz and
       pm_estimate_deg. The model rows loop_bandwidth and phase_margin are
       not yet covered.
   * - DR-3
     - serious
     - Lock judged from counts per 32-cycle window passes a loop that slips
       one reference cycle every 3.2 us.
     - Lock is judged from the sampled Johnson phase over 128 cycles, and
       the vlo and vhi comparators clear lock and set a drift flag.
     - Not yet covered (logic not built).
   * - DR-4
     - serious
     - One count is more than half a band, so the search can end 32 MHz
       off, and code 00000 is never counted.
     - The last two steps count 128 cycles, then the final code and its
       nearer neighbour are counted and the closer kept. cal_fail is judged
       on the final count.
     - Not yet covered (logic and model not built).
   * - DR-5
     - serious
     - The quadrature order was read once and qorder turned off, so a mode
       flip after a supply step goes unflagged and clk_q leads clk_i.
     - qorder stays on and is read before every search. A change of q_lags
       in lock is loss of lock.
     - ``loop`` bench: iq_phase_deg and q_lags at the clkbuf_16 outputs of
       the ten reference cycles on transistors, with swap taken from q_lags
       (Q lags I by 90.1 degrees at tt and 90.4 degrees at ff, q_lags = 1).
       The logic case is not yet covered.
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
     - Oscillator bench ``osc_cover`` run once at ss, 1.71 V, -40 C: it
       starts with Q lagging, 1.40 V swing, f_high 3.485 GHz. The row
       osc_high_ss_cold waits for the blocks bench.
   * - DR-8
     - serious
     - A minimum MIM trim unit moves the I/Q phase by 1 to 5 degrees, so the
       residual after trim can exceed 1.5 degrees.
     - Trim units are small switched varactors, and the coupling ratio is
       m = 0.5.
     - Oscillator bench ``osc``: 0.44 degree for one trim code at tt, and
       5.0 degrees over 15 codes. The row iq_error waits for the quadrature
       bench.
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
     - Not yet covered (logic not built).
   * - DR-12
     - minor
     - The first coverage rule did not close with the MIM spread and the
       varactor span.
     - tt coverage 2.90 to 3.52 GHz, 32 bands of about 19 MHz.
     - Not yet covered (rows osc_low, osc_high, osc_overlap wait for the
       blocks bench).
   * - DR-13
     - minor
     - A loop bench that reran the blocks sweep before the whole loop
       reached the run limit.
     - The loop bench measures only Kvco, vctrl capacitance and Icp at its
       preset band, with minutes = 40, and the corners run in parallel.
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
     - Not yet covered (logic not built). The logic bench needs a drift
       restart case that checks vctrl near vmid before the search.
   * - R-2
     - serious
     - Coverage was given for one quadrature mode, while the other lies about
       100 MHz away. A part starting in the upper mode at ff can miss
       3.12 GHz at the low end although the bench passed in the lower mode.
     - The oscillator bench starts the oscillator in each mode by initial
       conditions and reports the higher f_low, the lower f_high and the
       smaller overlap of the two.
     - Oscillator bench ``osc`` starts either mode by a charge kick
       (kickdir). Coverage has been read in the Q-lagging mode only; the
       Q-leading mode ran once at tt. Still open and listed in
       ``signoff/pending``.
   * - R-3
     - serious
     - A Q row on a capacitance-only extraction of the bank leaves out plate,
       via and wire resistance, so a bank with a real Q near 19 passes at 30,
       and both tanks in the loop are optimistic.
     - Calculated wire and via resistance is added to the extracted bank's
       netlist, which the Q bench and both tanks use, with the limit kept at
       30.
     - Not yet covered (bank not drawn).
