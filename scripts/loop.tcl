#!/usr/bin/env tclsh
# Closed loop on transistors
#
# Runs under signoff as the bench loop, or by hand with
#   tclsh scripts/loop.tcl CORNER ?dir=D?
# It measures Kvco, the capacitance on vctrl and Icp at the preset band, runs
# the whole PLL from that band with a phase error, and prints its figures.

set here [file dirname [info script]]
source [file join $here benchlib.tcl]
source [file join $here measure.tcl]
source [file join $here presets.tcl]

# Lock rule: the last 30 reference cycles
set lockWindow 30
set settleBand 20e-12
set staticLimit 100e-12
set periodTolerance 20e-12
set referencePeriod 10e-9
set divideRatio 32

# Read the corner from signoff or the command line
if {[info exists ::env(SIGNOFF_CORNER)]} {
    set corner $::env(SIGNOFF_CORNER)
    set vdd $::env(SIGNOFF_VDD)
    set temp $::env(SIGNOFF_TEMP)
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "loop: SIGNOFF_DIR is not set"
        exit 1
    }
    set folder $::env(SIGNOFF_DIR)
} else {
    set corner [lindex $argv 0]
    if {[catch {bench::cornerValues $corner} values]} {
        puts stderr "usage: tclsh scripts/loop.tcl CORNER ?dir=D?"
        exit 2
    }
    lassign $values - vdd temp
    set folder [file join $bench::root build loop $corner]
    foreach option [lrange $argv 1 end] {
        if {[regexp {^dir=(.+)$} $option - value]} { set folder [file normalize $value] }
    }
}
if {![dict exists $presets $corner]} {
    puts stderr "loop: no preset for corner $corner"
    exit 1
}
set preset [dict get $presets $corner]

# Write the preset codes as the register outputs' levels, and the start voltages
proc writeParameters {path preset vdd} {
    set trim [dict get $preset trim]
    set codes [dict create band [dict get $preset band] ti [expr {16 + $trim}] tq [expr {16 - $trim}] \
                   icp [dict get $preset icp]]
    set text "* Preset of the loop run\n"
    dict for {name code} $codes {
        set width [expr {$name eq "icp" ? 3 : 5}]
        for {set bit 0} {$bit < $width} {incr bit} {
            append text ".param $name$bit=[expr {(($code >> $bit) & 1) ? $vdd : 0}]\n"
        }
    }
    foreach key {vctrl ref_delay_ns} {
        append text ".param $key=[dict get $preset $key]\n"
    }
    bench::writeFile $path $text
}

# Pull one printed figure out of a log
proc figure {log name} {
    set number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    if {![regexp -line "^\\s*$name\\s*=\\s*($number)\\s*$" $log - value]} {
        error "the deck printed no $name"
    }
    return $value
}

proc fail {message} {
    puts stderr "loop: $message"
    exit 1
}

# Measure the loop parameters at the preset band
set parameterFolder [file join $folder parameters]
bench::prepare $parameterFolder [file join $bench::root benches loop_parameters.sp] $corner $temp $vdd
writeParameters [file join $parameterFolder preset.spice] $preset $vdd
puts "loop: measuring Kvco, vctrl capacitance and Icp at band [dict get $preset band], $corner"
if {[catch {bench::run $parameterFolder} log]} { fail $log }
if {[catch {
    set kvco [figure $log kvco_mhz_per_v]
    set vctrlCap [figure $log vctrl_cap_pf]
    set icp [figure $log icp_ua]
    set presetFrequency [figure $log f_preset_ghz]
} message]} { fail "$message, see $parameterFolder/bench.log" }

# Run the whole loop
set loopFolder [file join $folder loop]
bench::prepare $loopFolder [file join $bench::root benches loop.sp] $corner $temp $vdd
writeParameters [file join $loopFolder preset.spice] $preset $vdd
puts "loop: running the closed loop at $corner (this takes many minutes)"
set started [clock seconds]
if {[catch {bench::run $loopFolder} log]} { fail $log }
puts "loop: closed loop took [expr {[clock seconds] - $started}] s"
if {[catch {
    set power [expr {$vdd * [figure $log supply_current_ma]}]
    set table [measure::readTable [file join $loopFolder loop.txt]]
    set times [measure::column $table time]
    set half [expr {$vdd / 2.0}]
    set referenceEdges [measure::crossings $times [measure::column $table v(ref)] $half rise]
    set feedbackEdges [measure::crossings $times [measure::column $table v(fb)] $half rise]
    set judged [measure::judgeLock $referenceEdges $feedbackEdges $referencePeriod $lockWindow \
                    $settleBand $staticLimit $periodTolerance]

    # Read phase and duty over the last 20 ns, in lock
    set end [lindex $times end]
    set from [expr {$end - 20e-9}]
    set iRises [measure::within [measure::crossings $times [measure::column $table v(clk_i)] $half rise] $from $end]
    set iFalls [measure::within [measure::crossings $times [measure::column $table v(clk_i)] $half fall] $from $end]
    set qRises [measure::within [measure::crossings $times [measure::column $table v(clk_q)] $half rise] $from $end]
    set qFalls [measure::within [measure::crossings $times [measure::column $table v(clk_q)] $half fall] $from $end]
    set iqPhase [measure::lagDeg $iRises $qRises]
    set dutyI [measure::dutyPct $iRises $iFalls]
    set dutyQ [measure::dutyPct $qRises $qFalls]
    set qLags [expr {[lindex [measure::column $table v(q_lags)] end] > $half}]

    # Estimate bandwidth and margin from the measured loop parameters
    lassign [measure::loopEstimate [expr {$icp * 1e-6}] $filterR1 $filterC1 \
                 [expr {$filterC2 + $vctrlCap * 1e-12}] [expr {$kvco * 1e6}] $divideRatio] bandwidth margin
} message]} { fail "$message, see $loopFolder" }

# Keep a small trace for the plot
set edgeTimes {}
foreach pair [dict get $judged errors] { lappend edgeTimes [lindex $pair 0] }
set vctrlAtEdges [measure::sampleAt $times [measure::column $table v(vctrl)] $edgeTimes]
set trace [open [file join $folder trace.txt] w]
puts $trace "time_us phase_error_ps vctrl_v"
foreach pair [dict get $judged errors] level $vctrlAtEdges {
    puts $trace [format "%.5f %.3f %.5f" [expr {[lindex $pair 0] * 1e6}] [expr {[lindex $pair 1] * 1e12}] $level]
}
close $trace

# Print the figures
set settle [expr {([dict get $judged settle] - [lindex $referenceEdges 0]) * 1e6}]
set first [lindex [dict get $judged errors] 0 1]
puts "locked = [dict get $judged locked]"
puts [format "settle_us = %.4f" $settle]
puts [format "initial_phase_error_ps = %.1f" [expr {$first * 1e12}]]
puts [format "static_phase_error_ps = %.2f" [expr {[dict get $judged static] * 1e12}]]
puts [format "phase_error_spread_ps = %.2f" [expr {[dict get $judged spread] * 1e12}]]
puts [format "fb_period_error_ps = %.2f" [expr {[dict get $judged period_error] * 1e12}]]
puts [format "power_mw = %.3f" $power]
puts [format "iq_phase_deg = %.2f" $iqPhase]
puts "q_lags = $qLags"
puts [format "duty_i_pct = %.2f" $dutyI]
puts [format "duty_q_pct = %.2f" $dutyQ]
puts [format "kvco_mhz_per_v = %.2f" $kvco]
puts [format "vctrl_cap_pf = %.3f" $vctrlCap]
puts [format "icp_ua = %.2f" $icp]
puts [format "f_preset_ghz = %.4f" $presetFrequency]
puts [format "fc_estimate_mhz = %.3f" [expr {$bandwidth / 1e6}]]
puts [format "pm_estimate_deg = %.2f" $margin]
