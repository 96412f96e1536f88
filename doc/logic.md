# Control logic

The control logic brings HIMQO from enable to lock and watches the lock
afterwards. It is synthesisable SystemVerilog in `rtl/`, one module a file,
with `himqo_logic` as its top. Every flip-flop except the two feedback
counters runs on the 100 MHz reference (ref_clk), and every flip-flop has an
asynchronous active-low reset (rst_n). Verilator lints it clean with `-Wall`
and no waivers, and Yosys synthesises it through read_slang.

## Phase measurement

Two 8-bit Gray counters count feedback cycles, one on each edge of fb. The
Johnson phase ph[3:0] of the ÷8 and both counters cross to the reference
through two-flop synchronisers. A Gray code changes one bit an edge, so a
sample is either the old or the new count, and the Johnson code does the same
for the phase. The logic forms an 11-bit phase of 8 × cycles + step, in
eighths of a feedback cycle. One count over 32 reference cycles is 12.5 MHz
at the oscillator, so 3.2 GHz reads 256 counts in 32 cycles and 1024 in 128.

fb rises entering Johnson step 4 and falls entering step 0. Because a counter
can be sampled on either side of its own edge while the phase reads the step
beside that edge, the coarse count is taken from the falling-edge counter at
steps 2 to 5 and from the rising-edge counter at steps 6, 7, 0 and 1. The
counter in use is then at least two Johnson steps (2.5 ns at 3.2 GHz) from
its own edge on either side.

## Sequence

| Step | Action | Budget |
|---|---|---|
| Bias | assert en, wait 100 cycles | 1.0 us |
| Start | vco_en, preset vctrl to vmid, pump off, band 16, release div_rst_n after 10 cycles | 0.2 us |
| Order | read q_lags, set swap if Q leads, read forced band and the band code | 0.1 us |
| Search | five binary steps, three counting 32 cycles and two counting 128, each after 5 cycles of settling | 3.8 us |
| Check | count the final code and its nearer neighbour for 128 cycles each, keep the closer | 2.6 us |
| Acquire | release preset, which enables the pump | 1 to 4 us |
| Lock | sampled phase within +-1 count for 128 cycles | 1.3 us |

The whole sequence takes at most 13 us, against the specification's 20 us.
The step is readable in the status register (Idle 0, Bias 1, Start 2,
Order 3, Search 4, Check 5, Acquire 6, Lock 7). Acquire and Lock share the
phase window, so the status reads Acquire until the window has held for 128
cycles and lock is asserted. With forced band set, the Order step goes
straight to Acquire with the band register's code.

The Order step latches the forced band bit and the band register's code at
its end, and the bank uses what was latched until the next Order step. A
write to either during a search or in lock therefore takes effect only when
the sequence next passes the Order step, after a restart or when you clear
and set enable. Without the latch, setting forced band during a search would
move the bank under the count and end in cal_fail, and clearing it in lock
would move the bank to the search's code with lock still asserted.

## Bank search

A set band bit raises the frequency, and band 0 is the lowest. The search
starts at band 16 and decides bits 4 to 0 in turn. It sets the bit under
test, lets the band settle for 5 cycles, counts, and clears the bit again if
the count is above the target. Bits 4, 3 and 2 count 32 cycles against 256,
and bits 1 and 0 count 128 cycles against 1024.

The code that the search ends on has not always been counted (code 00000
never is). The Check step therefore counts it for 128 cycles, then counts its
neighbour on the side of the target (code 1 from code 0, code 30 from code
31), and keeps the code whose count is closer to 1024. The kept count less
1024 is placed in the count register.

cal_fail is set, and lock is never asserted, when the kept count is more than
one band from the target or lock does not come within 15 us (1500 cycles) of
the release of preset. One band is the difference between the two counts of
the Check step, so the rule follows the bank's real spacing at every corner.
After cal_fail the sequencer returns to Idle with en and vco_en low and stays
there until you clear enable.

## Lock and loss of lock

Lock is judged from phase, because a loop that slips less than one count a
window would pass a count test. From the release of preset, the detector
expects the phase to advance by exactly 8 counts a cycle. The window restarts
whenever the sampled phase leaves ±1 count of that expectation or vlo or vhi
is asserted, and lock is asserted once the window has held for 128 cycles.
Lock then rises 129 cycles after the window opens, one cycle later than the
window, because the sequencer registers it.

In lock, a sampled phase 2 counts or more from the expectation, a change of
q_lags from the value read in the Order step, or vlo or vhi sets the sticky
loss-of-lock flag and drops lock. A locked loop can sit with its sampled
phase one count to one side of the expectation, so a phase step of 3 counts
always drops lock, while a step of 2 counts drops it only when it moves the
phase away from that side. vlo or vhi in lock also sets the sticky drift
flag. You clear either flag by writing a one to its bit of the status
register.

## Input filter

q_lags, vlo and vhi cross to the reference through two-flop synchronisers
and then pass a filter that takes a new level only after it has held for four
reference cycles (40 ns). A pulse of up to three cycles on any of them is
ignored in every step. The phase test is not filtered.

Without the filter, a one-cycle pulse dropped lock and, with auto restart
set, reran the sequence from Start, about 8 us without lock. The comparators
watch vctrl, which carries the pump's pulses. In the testbench's filter, a
pump pulse of 1 ns at 300 uA lifts vctrl by about 0.33 V on C2 for about one
reference cycle (R1·C1·C2/(C1+C2) is 10.5 ns). A real drift towards the
window's edge or a change of the oscillator's mode lasts far longer than
40 ns, so the filter costs four cycles of reaction time against a loss that
the phase test often sees first. A comparator that chatters at its threshold
is seen once it holds its level for four cycles.

With auto restart set, loss of lock restarts the sequence from the Start
step with the oscillator and the divider left running. Preset is asserted,
the pump is disabled and band 16 is selected (a latched forced band is kept)
before the Order step reads q_lags again, and the search then runs with
vctrl at vmid. A restart from a later step would search with the loop closed, so neighbouring bands would
count nearly the same and the search could keep a band whose vctrl sits at
the window's edge. Without auto restart the sequencer returns to Acquire and
asserts lock again once the window holds and q_lags matches, with no time
limit.

## I/Q trim

The trim code t is a 7-bit signed value from -63 to +63, applied to the two
tanks in signed magnitude. A positive code puts its magnitude on ti, the six
trim bits of tank I's bank, and a negative code puts its magnitude on tq, the
six trim bits of tank Q's bank. The other bank then sits at 0, and code 0
sets no trim bit on either tank. Each set bit adds one binary-weighted trim
capacitance to its own tank (ti[0] and tq[0] are the least significant), so
one code step is one least-significant trim capacitance, and the I-Q
difference moves monotonically from -63 to +63 units.

The trim register holds an 8-bit two's complement value (-128 to +127). The
logic clamps it to the largest magnitude the banks hold, so no code wraps,
and the register reads back the clamped code. With forced trim clear, ti and
tq are both 0 whatever the register holds. Both come from flip-flops on the
same edge, so a change of sign never sets bits on both tanks.

| Code written | Read back | ti | tq |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| +1 to +63 | t | t | 0 |
| -1 to -63 | t | 0 | -t |
| +64 to +127 | +63 | 63 | 0 |
| -64 to -128 | -63 | 0 | 63 |

The IP has no I/Q detector. You measure the I/Q error between the rising edges
of clk_i and clk_q in the PHY's training, at the temperature of use, and write the
code that cancels it. A code found at one temperature does not hold at another.

The code's width is the parameter TRIM_WIDTH of `himqo_logic` (default 7).
Each bank then gets TRIM_WIDTH - 1 bits and the clamp is
±(2^(TRIM_WIDTH-1) - 1). The code is written through the 8-bit register, so
TRIM_WIDTH must lie between 2 and 8, and elaboration stops with an error
otherwise.

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| ref_clk | in | 1 | 100 MHz reference |
| rst_n | in | 1 | asynchronous reset, active low |
| fb | in | 1 | ÷32 feedback (ph3 of the ÷8, buffered) |
| ph | in | 4 | Johnson phase of the ÷8, asynchronous |
| q_lags | in | 1 | high when Q lags I, asynchronous |
| vlo, vhi | in | 1 each | vctrl within 50 mV of 0.45 V or VDD - 0.45 V, asynchronous |
| reg_address | in | 4 | register address |
| reg_write_data | in | 8 | write data |
| reg_write | in | 1 | write strobe, one cycle a write |
| reg_read_data | out | 8 | read data of reg_address, one cycle after the address |
| en | out | 1 | bias enable |
| vco_en | out | 1 | oscillator enable |
| preset | out | 1 | preset vctrl to vmid with the pump off |
| div_rst_n | out | 1 | divider reset, active low |
| band | out | 5 | bank code |
| ti, tq | out | 6 each (TRIM_WIDTH - 1) | trim bits of the I and Q banks, bit 0 least significant |
| icp | out | 3 | pump current code |
| swap | out | 1 | exchange the Q output when Q leads |
| lock | out | 1 | lock |
| cal_fail | out | 1 | calibration failure, also in the status register |

Every output is driven from a flip-flop. The register port is synchronous to
ref_clk. A write takes effect at the clock edge where reg_write is high.

## Registers

| Address | Name | Bits | Reset | Access |
|---|---|---|---|---|
| 0x0 | control | [0] enable, [1] auto restart, [2] forced band, [3] forced trim, [6:4] icp, [7] reads 0 | 0x30 | read, write |
| 0x1 | band | [4:0] band code | 16 | write sets the forced band code, taken at the next Order step, read gives the band in use |
| 0x2 | trim | [7:0] trim code t, two's complement | 0 | write sets t (-128 to +127), read gives t clamped to -63 to +63 |
| 0x3 | status | [0] lock, [1] loss of lock, [2] drift, [3] cal_fail, [4] swap, [7:5] step | 0x00 | read, write 1 to bit 1 or 2 to clear it |
| 0x4 | count | [7:0] kept count less 1024, saturated to -128 and +127 | 0 | read |

Other addresses read 0. The reset icp code of 3 gives the 300 uA that the
loop filter is sized for. cal_fail clears when enable is cleared.

## Testbench

`tclsh scripts/logic.tcl` (or `make logic`) lints the logic, builds the
self-checking testbench and runs it on the tuning tables of tt, ss and ff in
turn, runs the reset test in Icarus, and prints the figures below. It runs
in `$SIGNOFF_DIR` when that is set and in `build/logic/` otherwise, and keeps
each tool's log there. It exits non-zero when a tool is missing, a build
fails or a printed line cannot be parsed.

| Figure | Meaning |
|---|---|
| failures | failed checks of the testbench over the three tables, plus 1 if the lint is not clean |
| cases | cases run over the three tables |
| reset_unknowns | outputs found x or z during reset and in the cycles after it |
| lint_warnings | Verilator warnings |

The testbench (`rtl/tb/himqo_tb.sv`) closes the logic's loops around a
behavioural plant (`rtl/tb/himqo_plant.sv`). The oscillator interpolates
f(band, vctrl) from a measured tuning table, `tests/cases/tuning_tt.csv`,
`tuning_ss.csv` or `tuning_ff.csv` (columns band, vctrl_v and f_ghz, rows at
vctrl = 0.45 V, VDD/2 and VDD - 0.45 V of the corner's supply for every band).
You can give vvp another table with `+table=PATH`. The plant keeps a 1.8 V
supply and a 0.9 V vmid with every table. The ÷32 and its Johnson phase
follow the oscillator's phase. The phase detector hands the filter a charge
of Icp × phase error once a reference cycle, into C2 = 0.9 pF beside
R1 = 12 kΩ and C1 = 35 pF, with Icp = 100 uA a code step.

Preset pulls vctrl to vmid with a 36 ns time constant. The pump_transient
bench takes vctrl from either edge of the window to within 5 mV of vmid in
135 to 163 ns at tt, ss and ff, and one time constant of 36 ns gives the
slowest of these. A band bit that is set releases its capacitor through its
bias resistors over tens of ns (Bank switching time, in the design notes),
so the plant delays 5 % of each set bit's frequency step with a 20 ns time
constant. A cleared bit takes effect at once.

The cases that place the target on or between bands scale the
table's frequencies so that 3.2 GHz lies where they need it, and the drift
case sizes its drift from the table's slope. These cases therefore do not
depend on where a corner's table puts 3.2 GHz.

| Case | Plant | Pass when |
|---|---|---|
| normal_3g2 | table as delivered, 3.2 GHz | lock within 13 us of enable, band within one of the nearest, 200 feedback edges in 200 cycles, status and count registers agree |
| band_0 | 3.2 GHz at band 0, vmid | band 0 kept and locked |
| band_31 | 3.2 GHz at band 31, vmid | band 31 kept and locked |
| between_13_14 | 3.2 GHz midway between bands 13 and 14 | band 13 or 14, locked, count error within one band |
| out_of_range | 3.2 GHz three bands above band 31 | cal_fail from the Check step with preset never released, lock never asserted, band 31 kept, en and vco_en low |
| slip_0p8 | frequency 0.8 counts a window above 3.2 GHz after release, pump off | lock never asserted, cal_fail 1500 cycles after release |
| code_zero | 3.2 GHz half a band below band 0 | band 0 counted for at least 128 cycles in Check, kept, no cal_fail, locked |
| drift_restart | in lock, the oscillator slows by 1.5 times what takes vctrl to vhi, auto restart | one restart from Start, preset high from Start to the end of Check, vctrl within 5 mV of vmid and band 16 when the search starts, relocked on a higher band, loss and drift flags set and cleared |
| order_flip | in lock, q_lags falls, auto restart | lock drops, swap set after the Order step, preset high from Start to the end of Check, relocked, loss flag without drift |
| forced_band | table as delivered, forced band set to the nearest band | no search, that band kept, locked |
| phase_step_restart | in lock, the phase leads by 3 counts with the pump held off until lock drops, auto restart | lock drops within 12 cycles with vlo and vhi low, loss flag without drift, preset high from Start to the end of Check, one restart and relocked |
| phase_step_hold | as phase_step_restart with a lag of 3 counts, no auto restart | lock drops within 12 cycles with vlo and vhi low, loss flag without drift, relocked from Acquire with no new search |
| slip_0p6 | frequency 0.6 counts a window above 3.2 GHz after release, pump off | lock never asserted, cal_fail 1500 cycles after release |
| window_128 | exactly 3.2 GHz on the nearest band, forced, pump off | lock 129 cycles after preset falls |
| window_offset_1 | as window_128, the phase lags by 1 count 20 cycles after release | lock still 129 cycles after preset falls |
| window_step_2 | as window_128, the phase leads by 2 counts 20 cycles after release | lock 133 cycles after the step (the window restarts), not 129 after release |
| band_13p2 | 3.2 GHz 0.2 of a band above band 13 | band 13 kept, locked, count error within half a band |
| band_13p8 | 3.2 GHz 0.8 of a band above band 13 | band 14 kept, locked, count error within half a band |
| above_range_1p5 | 3.2 GHz one and a half bands above band 31 | cal_fail from the Check step with preset never released, lock never asserted, band 31, back in Idle |
| below_range_1p5 | 3.2 GHz one and a half bands below band 0 | as above_range_1p5, band 0 |
| band_write_search | table as delivered, band register and forced band written 60 cycles into the search | the search ends normally, no cal_fail, locked within one of the nearest band |
| forced_band_clear | locked on a forced band, forced band then cleared | band and lock held for 500 cycles, no loss flag |
| glitch_hold | in lock, a one-cycle pulse on q_lags, then on vlo, then on vhi, auto restart | lock held, no restart, no loss or drift flag |
| trim_ends | codes 0, ±1, ±63, ±64, 127 and -128 with forced trim, ±63 without | no trim bit during reset, ti, tq and the read-back code as clamped, bits on one tank only for a non-zero code, never on both |
| trim_sign_change | forced codes stepped straight across zero (40 to -40 and back, 1 to -1, 63 to -63, -128 to 127) | every cycle shows the old or the new setting, never bits on both tanks |
| trim_sweep | every register code from -128 to 127, forced | ti, tq and the read-back code as clamped at each code, ti - tq never falls |
| trim_widths | two further trim instances at widths 5 and 8, every register code | clamp at ±15 and ±127, signed magnitude on 4 and 7 bits |

The slipping plant of slip_0p8 reads 256 or 257 counts in every 32-cycle
window, so a count test would call it locked. code_zero fails a search that
infers code 0 from the count of code 1, because code 1 is one and a half
bands from the target.

The slip cases hold the pump off so that vctrl stays at vmid, because a
railed vctrl would assert vlo or vhi and hold the window open whatever the
phase test does. slip_0p6 drifts 2 counts in about 107 cycles, so a window
of ±1 count never holds for 128 cycles, while a window of ±2 counts would.
The window cases run the oscillator at exactly 3.2 GHz from the start and
delay the divider by half a Johnson step, so that every sample falls in the
middle of a step and the window restarts only when the case moves the phase.
The phase steps in lock are 3 counts, because a step of 2 counts does not
drop lock when the loop sits one count to the other side.

## Results

This is what `make logic` printed on the tuning tables in the tree. Each
table runs 27 cases.

| Figure | Value |
|---|---|
| failures | 0 |
| cases | 81 |
| reset_unknowns | 0 |
| lint_warnings | 0 |

| Table | Enable to lock, normal_3g2 | Band kept |
|---|---|---|
| tt | 9.23 us | 17 |
| ss | 9.06 us | 22 |
| ff | 9.75 us | 11 |

## Reset test

`rtl/tb/himqo_reset_tb.sv` holds every input at a defined level, asserts
rst_n with an edge, and checks every output for x or z at the reset edge,
three cycles into reset, in each of the five cycles after release, and while
it reads each of the 16 addresses.

## Checking the testbench with planted slips

Each patch in `tests/slips/` is a deliberate test bug, a slip that a designer
could make in the logic, and says so in its first lines.
`tests/faults/logic_search_reversed.patch` is the logic's fault for sign-off
and reverses the search's comparison. `make slips` (`tclsh scripts/logic.tcl
slips`) copies `rtl/` into `build/slips/NAME/` for each patch and the logic
fault, applies the patch to the copy, and runs the testbench and reset test on
the copy at the three tables. It prints the cases that failed under each
patch and exits non-zero if every case passed under any of them.

| Patch | Slip | Cases that fail |
|---|---|---|
| lock_phase_loss_removed | the Lock step drops lock only on q_lags, vlo or vhi | phase_step_restart, phase_step_hold (tt, ss, ff) |
| lock_tolerance_two | lock window of ±2 counts | slip_0p6, window_step_2 (tt, ss, ff), phase_step_restart (tt) |
| lock_window_64 | lock after 64 cycles | slip_0p8, slip_0p6, window_128, window_offset_1, window_step_2 (tt, ss, ff) |
| check_neighbour_reversed | Check step counts the neighbour on the far side of the target | band_13p8 (tt, ss, ff), drift_restart (ff) |
| cal_fail_two_bands | cal_fail only beyond two bands | above_range_1p5, below_range_1p5 (tt, ss, ff) |
| band_write_live | the bank follows the forced band bit and band code as written, with no latch at Order | band_write_search, forced_band_clear (tt, ss, ff) |
| logic_search_reversed | the search's comparison reversed | the 18 cases that run the search (tt, ss, ff) |

Under logic_search_reversed every case that runs the search fails, 65 failed
checks a table. forced_band, forced_band_clear, the window cases and the trim
cases pass, because they skip the search. To run one patch by hand, apply it
to a copy of the project:

```
mkdir -p /tmp/fault && cp -r rtl scripts tests /tmp/fault/ && cd /tmp/fault
patch -p1 < tests/faults/logic_search_reversed.patch
tclsh scripts/logic.tcl
```

## Lint and synthesis

```
verilator --lint-only -Wall --top-module himqo_logic rtl/himqo_*.sv
yosys -p "read_slang rtl/himqo_*.sv --top himqo_logic; synth -top himqo_logic"
```

The functions assign their result to their own name and never use `return`,
because the default Verilog reader of the OpenROAD flow (Yosys
`read_verilog -defer -sv`) refuses `return`. That reader takes every file of the
logic.
