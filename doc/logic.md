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
| Order | read q_lags, set swap if Q leads | 0.1 us |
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

In lock, a phase move of 2 counts, a change of q_lags from the value read in
the Order step, or vlo or vhi sets the sticky loss-of-lock flag and drops
lock. vlo or vhi in lock also sets the sticky drift flag. You clear either
flag by writing a one to its bit of the status register.

With auto restart set, loss of lock restarts the sequence from the Start
step with the oscillator and the divider left running. Preset is asserted,
the pump is disabled and band 16 is selected before the Order step reads
q_lags again, and the search then runs with vctrl at vmid. A restart from a
later step would search with the loop closed, so neighbouring bands would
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

The IP has no I/Q detector. You measure the I/Q error at test or in the PHY's
training and write the code that cancels it.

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
| 0x1 | band | [4:0] band code | 16 | write sets the forced band, read gives the band in use |
| 0x2 | trim | [7:0] trim code t, two's complement | 0 | write sets t (-128 to +127), read gives t clamped to -63 to +63 |
| 0x3 | status | [0] lock, [1] loss of lock, [2] drift, [3] cal_fail, [4] swap, [7:5] step | 0x00 | read, write 1 to bit 1 or 2 to clear it |
| 0x4 | count | [7:0] kept count less 1024, saturated to -128 and +127 | 0 | read |

Other addresses read 0. The reset icp code of 3 gives the 300 uA that the
loop filter is sized for. cal_fail clears when enable is cleared.

## Testbench

`tclsh scripts/logic.tcl` lints the logic, builds and runs the self-checking
testbench and the reset test in Icarus, and prints the figures below. It runs
in `$SIGNOFF_DIR` when that is set and in `build/logic/` otherwise, and keeps
each tool's log there. It exits non-zero when a tool is missing, a build
fails or a printed line cannot be parsed.

| Figure | Meaning |
|---|---|
| failures | failed checks of the testbench, plus 1 if the lint is not clean |
| cases | cases run |
| reset_unknowns | outputs found x or z during reset and in the cycles after it |
| lint_warnings | Verilator warnings |

The testbench (`rtl/tb/himqo_tb.sv`) closes the logic's loops around a
behavioural plant (`rtl/tb/himqo_plant.sv`). The oscillator interpolates
f(band, vctrl) from the tuning table `tests/cases/tuning_tt.csv` (columns
band, vctrl_v and f_ghz, rows at vctrl = 0.45 V, VDD/2 and VDD - 0.45 V for
every band). You can give vvp another table with `+table=PATH`. The ÷32 and its
Johnson phase follow the oscillator's phase. The phase detector hands the
filter a charge of Icp × phase error once a reference cycle, into C2 = 0.9 pF
beside R1 = 12 kΩ and C1 = 35 pF, with Icp = 100 uA a code step. Preset pulls
vctrl to vmid with a 30 ns time constant, which stands in for the preset
amplifier. The cases that place the target on or between bands scale the
table's frequencies so that 3.2 GHz lies where they need it, and the drift
case sizes its drift from the table's slope. These cases therefore do not
depend on where a corner's table puts 3.2 GHz.

| Case | Plant | Pass when |
|---|---|---|
| normal_3g2 | table as delivered, 3.2 GHz | lock within 13 us of enable, band within one of the nearest, 200 feedback edges in 200 cycles, status and count registers agree |
| band_0 | 3.2 GHz at band 0, vmid | band 0 kept and locked |
| band_31 | 3.2 GHz at band 31, vmid | band 31 kept and locked |
| between_13_14 | 3.2 GHz midway between bands 13 and 14 | band 13 or 14, locked, count error within one band |
| out_of_range | 3.2 GHz three bands above band 31 | cal_fail, lock never asserted, band 31 kept, en and vco_en low |
| slip_0p8 | frequency 0.8 counts a window above 3.2 GHz after release, vctrl without effect | lock never asserted, cal_fail 1500 cycles after release |
| code_zero | 3.2 GHz half a band below band 0 | band 0 counted for at least 128 cycles in Check, kept, no cal_fail, locked |
| drift_restart | in lock, the oscillator slows by 1.5 times what takes vctrl to vhi, auto restart | one restart from Start, vctrl within 5 mV of vmid and band 16 when the search starts, relocked on a higher band, loss and drift flags set and cleared |
| order_flip | in lock, q_lags falls, auto restart | lock drops, swap set after the Order step, relocked, loss flag without drift |
| forced_band | table as delivered, forced band set to the nearest band | no search, that band kept, locked |
| trim_ends | codes 0, ±1, ±63, ±64, 127 and -128 with forced trim, ±63 without | no trim bit during reset, ti, tq and the read-back code as clamped, bits on one tank only for a non-zero code, never on both |
| trim_sign_change | forced codes stepped straight across zero (40 to -40 and back, 1 to -1, 63 to -63, -128 to 127) | every cycle shows the old or the new setting, never bits on both tanks |
| trim_sweep | every register code from -128 to 127, forced | ti, tq and the read-back code as clamped at each code, ti - tq never falls |
| trim_widths | two further trim instances at widths 5 and 8, every register code | clamp at ±15 and ±127, signed magnitude on 4 and 7 bits |

The slipping plant of slip_0p8 reads 256 or 257 counts in every 32-cycle
window, so a count test would call it locked. code_zero fails a search that
infers code 0 from the count of code 1, because code 1 is one and a half
bands from the target.

## Results

This is what `tclsh scripts/logic.tcl` printed on the tuning table in the
tree, measured at tt.

| Figure | Value |
|---|---|
| failures | 0 |
| cases | 14 |
| reset_unknowns | 0 |
| lint_warnings | 0 |
| enable to lock, normal_3g2 | 9.19 us (band 17) |

## Reset test

`rtl/tb/himqo_reset_tb.sv` holds every input at a defined level, asserts
rst_n with an edge, and checks every output for x or z at the reset edge,
three cycles into reset, in each of the five cycles after release, and while
it reads each of the 16 addresses.

## Checking a fault

`tests/faults/logic_search_reversed.patch` is a deliberate test bug that
reverses the search's comparison. To see the testbench catch it, apply it to
a copy:

```
mkdir -p /tmp/fault && cp -r rtl scripts tests /tmp/fault/ && cd /tmp/fault
patch -p1 < tests/faults/logic_search_reversed.patch
tclsh scripts/logic.tcl
```

With the fault applied, every case that runs the search fails and the bench
prints failures = 41. forced_band and the trim cases still pass, because they
skip the search.

## Lint and synthesis

```
verilator --lint-only -Wall --top-module himqo_logic rtl/himqo_*.sv
yosys -p "read_slang rtl/himqo_*.sv --top himqo_logic; synth -top himqo_logic"
```
