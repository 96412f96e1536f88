#!/usr/bin/env tclsh
# Duty bench of the clock outputs

set here [file dirname [info script]]
source [file join $here benchlib.tcl]
source [file join $here measure.tcl]

set usage "usage: tclsh scripts/duty.tcl CORNER ?seed=N? ?temp=T? ?vdd=V? ?dir=D? ?PARAMETER=VALUE ...?"

# Tank common mode and single-ended peak at each corner
# Both come from the oscillator bench (benches/osc.sp, band 16, vctrl at mid-supply),
# the peak as half its differential peak.
set tanks {
    tt {0.899 0.634}
    ss {0.816 0.533}
    ff {1.018 0.687}
}

# Read duty over the last 4 ns, after the AC-coupled stage has settled
# From a start at the operating point the duty settles to within 0.05 % by about
# 12 ns at ss. The drift figures compare the two halves of the window.
set settleTime 12e-9
set stopTime 16e-9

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
if {![dict exists $tanks $corner]} {
    puts stderr "duty: no tank values for corner $corner"
    exit 2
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
lassign [dict get $tanks $corner] vcm apk
set params [dict merge [dict create vcm $vcm apk $apk tstop $stopTime] $params]

# Prepare the run folder
bench::prepare $folder [file join $bench::root benches duty.sp] $corner $temp $vdd
if {[catch {bench::setParams $folder $params} message]} { fail $message }

# Switch mismatch on for a seed given on the command line
# Outside signoff the header is the nominal one, with mismatch off and seed 1.
set header [file join $folder header.spice]
if {$seed ne {}} {
    set text [bench::readFile $header]
    foreach {pattern replacement} [list {^\.param MC_MM_SWITCH=.*$} ".param MC_MM_SWITCH=1" \
                                       {^\.option seed=\d+} ".option seed=$seed"] {
        if {![regsub -line $pattern $text $replacement text]} { fail "the header has no line $pattern" }
    }
    bench::writeFile $header $text
}
set mismatch [regexp -line {^\.param MC_MM_SWITCH=1} [bench::readFile $header]]
regexp -line {^\.option seed=(\d+)} [bench::readFile $header] - seed
puts "progress: duty at $corner, $vdd V, $temp C, tank $vcm V and $apk V peak,\
      mismatch [expr {$mismatch ? "on, seed $seed" : "off"}], in $folder"

# Read the CPU time of finished child processes, in seconds
# ngspice here prints no CPU time of its own, so the kernel's count is read.
proc childSeconds {} {
    set stat [bench::readFile /proc/self/stat]
    set fields [split [string trim [string range $stat [string last ")" $stat]+2 end]]]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double([exec getconf CLK_TCK])}]
}

# Run the transient
set before [childSeconds]
if {[catch {bench::run $folder} log]} { fail $log }
set cpu [expr {[childSeconds] - $before}]

# Read duty and swing over the settled window
puts "progress: reading the waveforms"
if {[catch {
    set table [measure::readTable [file join $folder duty.txt]]
    set times [measure::column $table time]
    set half [expr {$vdd / 2.0}]
    foreach {name vector} {i v(clk_i) q v(clk_q) i_clkbuf v(clk_i_load) q_clkbuf v(clk_q_load)} {
        set wave [measure::column $table $vector]
        set rises [measure::within [measure::crossings $times $wave $half rise] $settleTime $stopTime]
        set falls [measure::within [measure::crossings $times $wave $half fall] $settleTime $stopTime]
        set duty($name) [measure::dutyPct $rises $falls]
        set middle [expr {($settleTime + $stopTime) / 2.0}]
        set first [measure::dutyPct [measure::within $rises $settleTime $middle] [measure::within $falls $settleTime $middle]]
        set second [measure::dutyPct [measure::within $rises $middle $stopTime] [measure::within $falls $middle $stopTime]]
        set drift($name) [expr {$second - $first}]
        set settled {}
        foreach time $times value $wave {
            if {$time >= $settleTime} { lappend settled $value }
        }
        set swing($name) [expr {[tcl::mathfunc::max {*}$settled] - [tcl::mathfunc::min {*}$settled]}]
    }
    foreach name {i q} ammeter {i(Vmi) i(Vmq)} {
        set current($name) [measure::average $times [measure::column $table $ammeter] $settleTime $stopTime]
    }
} message]} { fail $message }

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
show i_c2c_ma %.3f [expr {$current(i) * 1e3}]
show q_c2c_ma %.3f [expr {$current(q) * 1e3}]
show cpu_s %.1f $cpu
