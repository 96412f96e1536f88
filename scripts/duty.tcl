#!/usr/bin/env tclsh
# Duty bench of the clock outputs

set here [file dirname [info script]]
source [file join $here benchlib.tcl]
source [file join $here measure.tcl]

set usage "usage: tclsh scripts/duty.tcl CORNER ?seed=N? ?temp=T? ?vdd=V? ?dir=D? ?PARAMETER=VALUE ...?"

# Oscillator run, band 16 with vctrl at mid-supply
# The tanks reach their swing by about 6 ns and then drift by under 0.5 % in each
# 2 ns, so their levels are read over the last 6 ns of a 26 ns run.
set oscillatorStop 26e-9
set oscillatorRead 20e-9

# Oscillator run's step
# At 6 ps against 3 ps the tank levels of tt sample 1 moved by 0.3 mV at most and its
# duty by 0.001 %, and the run took 24 s of CPU against 39 s.
set oscillatorStep 6e-12

# Buffer run, read over the last 4 ns after the AC-coupled stage has settled
# At ss and -40 C the duty settles to within 0.05 % by about 16 ns. The drift
# figures compare the two halves of the window.
set settleTime 16e-9
set stopTime 20e-9

# Frequency of the buffer run's tanks
set clockFrequency 3.2e9

# Accepted oscillator frequency, a check that the tanks run in band 16
set frequencyLow 2.6e9
set frequencyHigh 3.9e9

proc show {name format value} {
    puts "$name = [format $format $value]"
}

proc fail {message} {
    puts stderr "duty: $message"
    exit 1
}

# Read the corner, sample and folder
if {[info exists ::env(SIGNOFF_CORNER)]} {
    set corner $::env(SIGNOFF_CORNER)
    if {![info exists ::env(SIGNOFF_DIR)]} { fail "SIGNOFF_DIR is not set" }
    set options [list temp=$::env(SIGNOFF_TEMP) vdd=$::env(SIGNOFF_VDD) {*}$argv]
    set folder $::env(SIGNOFF_DIR)
} else {
    if {[llength $argv] < 1} {
        puts stderr $usage
        exit 2
    }
    set options [lassign $argv corner]
    set folder [file join $bench::root build duty $corner]
}
if {[catch {bench::runOptions $corner $options $folder} parsed]} {
    puts stderr "duty: $parsed"
    puts stderr $usage
    exit 2
}
dict with parsed {}
set seed {}
if {[dict exists $params seed]} {
    set seed [dict get $params seed]
    dict unset params seed
    if {![string is integer -strict $seed] || $seed < 1} { fail "seed must be a positive integer" }
    if {[info exists ::env(SIGNOFF_HEADER)]} { fail "signoff sets the seed" }
}

# Prepare both run folders from the same deck and header
set deck [file join $bench::root benches duty.sp]
set oscillatorFolder [file join $folder oscillator]
set bufferFolder [file join $folder buffers]
foreach run [list $oscillatorFolder $bufferFolder] {
    bench::prepare $run $deck $corner $temp $vdd
}

# Keep each run's own part of the deck
# Lines after "*@ oscillator run" or "*@ buffer run" belong to that run alone, and
# lines after "*@ both runs" to both.
foreach run [list $oscillatorFolder $bufferFolder] part {oscillator buffer} {
    set keep 1
    set lines {}
    set marks 0
    foreach line [split [bench::readFile [file join $run bench.sp]] \n] {
        if {[regexp {^\*@ (\w+) run} $line - section]} {
            set keep [expr {$section in [list $part both]}]
            incr marks
            continue
        }
        if {$keep} { lappend lines $line }
    }
    if {$marks != 3} { fail "benches/duty.sp needs its three run marks" }
    bench::writeFile [file join $run bench.sp] [join $lines \n]
}

# Check the blocks of the netlist
set cells [bench::readFile [file join $oscillatorFolder cells.spice]]
foreach block {bias vco_core bank cml_div2 c2c qvco} {
    if {![regexp -line -nocase "^\\.subckt\\s+$block\\s" $cells]} {
        fail "the netlist has no $block, so the bench cannot run (its cell list needs bias, vco_core, bank, cml_div2 and c2c)"
    }
}

# Switch mismatch on for a seed given on the command line
# Outside signoff the header is the nominal one, with mismatch off and seed 1.
foreach run [list $oscillatorFolder $bufferFolder] {
    set header [file join $run header.spice]
    if {$seed ne {}} {
        set text [bench::readFile $header]
        foreach {pattern replacement} [list {^\.param MC_MM_SWITCH=.*$} ".param MC_MM_SWITCH=1" \
                                           {^\.option seed=\d+} ".option seed=$seed"] {
            if {![regsub -line $pattern $text $replacement text]} { fail "the header has no line $pattern" }
        }
        bench::writeFile $header $text
    }
}
set mismatch [regexp -line {^\.param MC_MM_SWITCH=1} [bench::readFile $header]]
regexp -line {^\.option seed=(\d+)} [bench::readFile $header] - seed
puts "progress: duty at $corner, $vdd V, $temp C,\
      mismatch [expr {$mismatch ? "on, seed $seed" : "off"}], in $folder"

# Read the CPU time of finished child processes, in seconds
# ngspice here prints no CPU time of its own, so the kernel's count is read.
proc childSeconds {} {
    set stat [bench::readFile /proc/self/stat]
    set fields [split [string trim [string range $stat [string last ")" $stat]+2 end]]]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double([exec getconf CLK_TCK])}]
}

# Settled part of a waveform
proc settled {times values from} {
    set result {}
    foreach time $times value $values {
        if {$time >= $from} { lappend result $value }
    }
    return $result
}

# Run the oscillator
puts "progress: oscillator run, band 16, vctrl at mid-supply"
set before [childSeconds]
set oscillatorParams [dict merge [dict create tstop $oscillatorStop step $oscillatorStep] $params]
if {[catch {bench::setParams $oscillatorFolder $oscillatorParams} message]} { fail $message }
if {[catch {bench::run $oscillatorFolder} log]} { fail $log }

# Measure each tank's common mode and single-ended peak
if {[catch {
    set table [measure::readTable [file join $oscillatorFolder duty.txt]]
    set times [measure::column $table time]
    foreach name {i q} positive {v(ip) v(qp)} negative {v(in) v(qn)} {
        set plus [measure::column $table $positive]
        set minus [measure::column $table $negative]
        set difference [lmap p $plus n $minus {expr {$p - $n}}]
        set common($name) [expr {([measure::average $times $plus $oscillatorRead $oscillatorStop]
                                  + [measure::average $times $minus $oscillatorRead $oscillatorStop]) / 2.0}]
        set window [settled $times $difference $oscillatorRead]
        set peak($name) [expr {([tcl::mathfunc::max {*}$window] - [tcl::mathfunc::min {*}$window]) / 4.0}]
        if {$name eq "i"} {
            set rises [measure::within [measure::crossings $times $difference 0 rise] $oscillatorRead $oscillatorStop]
            if {[llength $rises] < 2} { error "the I tank has too few zero crossings in the read window" }
            set frequency [expr {([llength $rises] - 1) / ([lindex $rises end] - [lindex $rises 0])}]
        }
    }
    set biasGate(oscillator) [lindex [measure::column $table v(xbias.pg)] end]
} message]} { fail $message }
if {$frequency < $frequencyLow || $frequency > $frequencyHigh} {
    fail "the oscillator runs at [format %.3f [expr {$frequency / 1e9}]] GHz, outside band 16"
}
puts "progress: tanks at [format %.3f $common(i)] V and [format %.3f $common(q)] V,\
      [format %.3f $peak(i)] V and [format %.3f $peak(q)] V peak"

# Run the buffers from the measured tank levels
puts "progress: buffer run"
set bufferParams [dict merge [dict create tstop $stopTime step 1.5e-12 \
    vcmi [format %.4f $common(i)] vcmq [format %.4f $common(q)] \
    apki [format %.4f $peak(i)] apkq [format %.4f $peak(q)] fclk $clockFrequency] $params]
if {[catch {bench::setParams $bufferFolder $bufferParams} message]} { fail $message }
if {[catch {bench::run $bufferFolder} log]} { fail $log }
set cpu [expr {[childSeconds] - $before}]

# Measure duty, swing, delay and current over the read window
# The I tank's difference rises through zero at each whole period and the Q tank's
# falls through zero three quarters of a period later, which clk_q follows after
# the phase-order swap. Each delay is read from those instants.
puts "progress: reading the waveforms"
if {[catch {
    set table [measure::readTable [file join $bufferFolder duty.txt]]
    set times [measure::column $table time]
    set biasGate(buffers) [lindex [measure::column $table v(xbias.pg)] end]
    set half [expr {$vdd / 2.0}]
    set middle [expr {($settleTime + $stopTime) / 2.0}]
    foreach {name vector} {i v(clk_i) q v(clk_q) i_clkbuf v(clk_i_load) q_clkbuf v(clk_q_load)} {
        set wave [measure::column $table $vector]
        set rises [measure::within [measure::crossings $times $wave $half rise] $settleTime $stopTime]
        set falls [measure::within [measure::crossings $times $wave $half fall] $settleTime $stopTime]
        set edges($name) $rises
        set period [expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1)}]
        if {abs($period * $clockFrequency - 1.0) > 0.01} {
            error "$vector toggles with a period of [format %.1f [expr {$period * 1e12}]] ps, not at the tank's 3.2 GHz"
        }
        set duty($name) [measure::dutyPct $rises $falls]
        set first [measure::dutyPct [measure::within $rises $settleTime $middle] [measure::within $falls $settleTime $middle]]
        set second [measure::dutyPct [measure::within $rises $middle $stopTime] [measure::within $falls $middle $stopTime]]
        set drift($name) [expr {$second - $first}]
        set window [settled $times $wave $settleTime]
        set swing($name) [expr {[tcl::mathfunc::max {*}$window] - [tcl::mathfunc::min {*}$window]}]
    }
    set period [expr {1.0 / $clockFrequency}]
    foreach name {i q} reference [list 0.0 [expr {0.75 * $period}]] {
        set delays {}
        foreach edge $edges($name) {
            set offset [expr {fmod($edge - $reference, $period)}]
            if {$offset < 0} { set offset [expr {$offset + $period}] }
            lappend delays $offset
        }
        if {[tcl::mathfunc::max {*}$delays] - [tcl::mathfunc::min {*}$delays] > $period / 2.0} {
            set delays [lmap offset $delays {expr {$offset < $period / 2.0 ? $offset + $period : $offset}}]
        }
        set delay($name) [measure::mean $delays]
    }
    foreach name {i q} ammeter {i(Vmi) i(Vmq)} {
        set current($name) [measure::average $times [measure::column $table $ammeter] $settleTime $stopTime]
    }
} message]} { fail $message }

# Both runs must give the bias cell the same mismatch
if {abs($biasGate(oscillator) - $biasGate(buffers)) > 1e-3} {
    fail "the bias cell differs between the two runs ([format %.4f $biasGate(oscillator)] V and\
          [format %.4f $biasGate(buffers)] V at its mirror gate), so they are not one sample"
}

# Print the figures
show i_pct %.3f $duty(i)
show q_pct %.3f $duty(q)
show i_clkbuf_pct %.3f $duty(i_clkbuf)
show q_clkbuf_pct %.3f $duty(q_clkbuf)
show i_swing_v %.3f $swing(i)
show q_swing_v %.3f $swing(q)
show i_clkbuf_swing_v %.3f $swing(i_clkbuf)
show q_clkbuf_swing_v %.3f $swing(q_clkbuf)
show i_drift_pct %.3f $drift(i)
show q_drift_pct %.3f $drift(q)
show i_delay_ps %.1f [expr {$delay(i) * 1e12}]
show q_delay_ps %.1f [expr {$delay(q) * 1e12}]
show iq_skew_ps %.2f [expr {($delay(q) - $delay(i)) * 1e12}]
show i_c2c_ma %.3f [expr {$current(i) * 1e3}]
show q_c2c_ma %.3f [expr {$current(q) * 1e3}]
show tank_i_cm_v %.3f $common(i)
show tank_q_cm_v %.3f $common(q)
show tank_i_peak_v %.3f $peak(i)
show tank_q_peak_v %.3f $peak(q)
show tank_f_ghz %.4f [expr {$frequency / 1e9}]
show cpu_s %.1f $cpu
