#!/usr/bin/env tclsh
# Closed loop
#
# Runs under signoff as the bench loop, or by hand with
#   tclsh scripts/loop.tcl CORNER ?whole? ?dir=D?
# Both modes first measure Kvco, the capacitance on vctrl and Icp at the
# preset band. The default mode then runs the two runs that stand in for the
# whole loop in CI: the settling run with behavioural oscillator and dividers
# fitted to those figures, and ten reference cycles on transistors alone,
# started in lock. The mode whole runs every block on transistors from the
# preset until the phase error has settled, which takes over an hour.

set here [file dirname [info script]]
source [file join $here benchlib.tcl]
source [file join $here measure.tcl]
source [file join $here presets.tcl]

set referencePeriod 10e-9
set divideRatio 32

proc show {name format value} {
    puts "$name = [format $format $value]"
}

proc fail {message} {
    puts stderr "loop: $message"
    exit 1
}

# Read the corner and mode from signoff or the command line
set mode split
set options $argv
if {[info exists ::env(SIGNOFF_CORNER)]} {
    set corner $::env(SIGNOFF_CORNER)
    set vdd $::env(SIGNOFF_VDD)
    set temp $::env(SIGNOFF_TEMP)
    if {![info exists ::env(SIGNOFF_DIR)]} { fail "SIGNOFF_DIR is not set" }
    set folder $::env(SIGNOFF_DIR)
} else {
    set corner [lindex $argv 0]
    set options [lrange $argv 1 end]
    if {[catch {bench::cornerValues $corner} values]} {
        puts stderr "usage: tclsh scripts/loop.tcl CORNER ?whole? ?dir=D?"
        exit 2
    }
    lassign $values - vdd temp
    set folder [file join $bench::root build loop $corner]
}
foreach option $options {
    if {$option eq "whole"} {
        set mode whole
    } elseif {[regexp {^dir=(.+)$} $option - value]} {
        set folder [file normalize $value]
    } else {
        fail "unknown option $option"
    }
}
if {![dict exists $presets $corner]} { fail "no preset for corner $corner" }
set preset [dict get $presets $corner]

# Write the register outputs' levels and the run's start values
proc writeParameters {path preset vdd values} {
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
    dict for {key value} $values {
        append text ".param $key=$value\n"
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

# Run one deck in its own folder and return its log
proc runDeck {name subfolder values} {
    global folder corner temp vdd preset
    set path [file join $folder $subfolder]
    bench::prepare $path [file join $bench::root benches $name.sp] $corner $temp $vdd
    writeParameters [file join $path preset.spice] $preset $vdd $values
    set started [clock seconds]
    if {[catch {bench::run $path} log]} { fail $log }
    puts "loop: $name took [expr {[clock seconds] - $started}] s"
    return $log
}

# Edges, phase errors and lock of a run's waveform
proc readRun {path} {
    global vdd
    set table [measure::readTable $path]
    set times [measure::column $table time]
    set half [expr {$vdd / 2.0}]
    dict set run table $table
    dict set run times $times
    dict set run ref [measure::crossings $times [measure::column $table v(ref)] $half rise]
    dict set run fb [measure::crossings $times [measure::column $table v(fb)] $half rise]
    return $run
}

# Phase, duty, power and count over the end of a transistor run
# Phase and duty are read at the outputs of the clkbuf_16 loads.
proc outputFigures {run window} {
    global vdd divideRatio
    set table [dict get $run table]
    set times [dict get $run times]
    set half [expr {$vdd / 2.0}]
    set end [lindex $times end]
    set from [expr {$end - $window}]
    foreach name {i q} {
        set wave [measure::column $table v(clk_${name}_load)]
        set rises($name) [measure::crossings $times $wave $half rise]
        set falls($name) [measure::within [measure::crossings $times $wave $half fall] $from $end]
    }
    set late(i) [measure::within $rises(i) $from $end]
    set late(q) [measure::within $rises(q) $from $end]
    set current [measure::average $times [measure::column $table i(vdd)] [expr {$end - 50e-9}] $end]
    set counts [measure::countsBetween [dict get $run fb] $rises(i)]
    return [dict create \
        iq_phase_deg [measure::lagDeg $late(i) $late(q)] \
        duty_i_pct [measure::dutyPct $late(i) $falls(i)] \
        duty_q_pct [measure::dutyPct $late(q) $falls(q)] \
        q_lags [expr {[lindex [measure::column $table v(q_lags)] end] > $half}] \
        power_mw [expr {-1e3 * $vdd * $current}] \
        count_min [tcl::mathfunc::min {*}$counts] \
        count_max [tcl::mathfunc::max {*}$counts] \
        count_right [expr {[tcl::mathfunc::min {*}$counts] == $divideRatio && [tcl::mathfunc::max {*}$counts] == $divideRatio}]]
}

# Keep the phase error and vctrl at each reference edge for the plot
proc writeTrace {path run errors} {
    set times {}
    foreach pair $errors { lappend times [lindex $pair 0] }
    set levels [measure::sampleAt [dict get $run times] [measure::column [dict get $run table] v(vctrl)] $times]
    set channel [open $path w]
    puts $channel "time_us phase_error_ps vctrl_v"
    foreach pair $errors level $levels {
        puts $channel [format "%.5f %.3f %.5f" [expr {[lindex $pair 0] * 1e6}] [expr {[lindex $pair 1] * 1e12}] $level]
    }
    close $channel
}

# Measure the loop parameters at the preset band
puts "loop: $mode mode at $corner, band [dict get $preset band], vctrl [dict get $preset vctrl] V"
set start [dict create vctrl [dict get $preset vctrl] reset_ns 3 step_ps $stepPs]
set log [runDeck loop_parameters parameters $start]
if {[catch {
    foreach name {kvco_mhz_per_v vctrl_cap_pf icp_ua f_preset_ghz icp_mismatch_pct} {
        set parameter($name) [figure $log $name]
    }
} message]} { fail "$message, see $folder/parameters/bench.log" }
set kvco $parameter(kvco_mhz_per_v)

# Stop with locked = 0 where the preset band cannot reach 3.2 GHz in the window
set windowLow 0.45
set windowHigh [expr {$vdd - 0.45}]
proc cannotLock {reason} {
    global kvco parameter
    puts "loop: $reason, so the loop cannot lock; no loop run was made"
    show locked %d 0
    show kvco_mhz_per_v %.2f $kvco
    show f_preset_ghz %.4f $parameter(f_preset_ghz)
    exit 0
}
if {$kvco < $minimumKvco} {
    cannotLock "Kvco is $kvco MHz/V at the preset band"
}
set lockVctrl [expr {[dict get $preset vctrl] + (3.2 - $parameter(f_preset_ghz)) * 1e3 / $kvco}]
if {$lockVctrl < $windowLow || $lockVctrl > $windowHigh} {
    show vctrl_lock_v %.4f $lockVctrl
    cannotLock "3.2 GHz needs vctrl at [format %.3f $lockVctrl] V at the preset band, outside the pump window"
}
lassign [measure::loopEstimate [expr {$parameter(icp_ua) * 1e-6}] $filterR1 $filterC1 \
             [expr {$filterC2 + $parameter(vctrl_cap_pf) * 1e-12}] [expr {$kvco * 1e6}] $divideRatio] bandwidth margin

if {$mode eq "split"} {
    # Settle with behavioural oscillator and dividers
    set error [dict get $preset phase_error_ns]
    set values [dict merge $start [dict create f_preset_ghz $parameter(f_preset_ghz) \
        kvco_mhz_per_v $kvco vctrl_cap_pf $parameter(vctrl_cap_pf) \
        ref_delay_ns 4 fb_delay_ns [expr {4 + $error}] tstop_ns 2000]]
    runDeck loop_settle settle $values
    if {[catch {
        set settle [readRun [file join $folder settle settle.txt]]
        set judged [measure::judgeLock [dict get $settle ref] [dict get $settle fb] $referencePeriod \
                        $lockWindow $settleBand $staticLimit $periodTolerance]
        writeTrace [file join $folder trace.txt] $settle [dict get $judged errors]
    } message]} { fail "$message, see $folder/settle" }

    # Ten reference cycles on transistors, started in lock with a small phase error
    set values [dict create vctrl $lockVctrl reset_ns 3 step_ps $stepPs \
        ref_delay_ns [expr {$firstFeedback - $transistorError}] \
        tstop_ns [expr {$firstFeedback + 10 * $referencePeriod * 1e9 + 3}]]
    runDeck loop transistors $values
    if {[catch {
        set cycles [readRun [file join $folder transistors loop.txt]]
        set outputs [outputFigures $cycles 20e-9]
        set errors [measure::phaseErrors [dict get $cycles ref] [dict get $cycles fb] $referencePeriod]
        if {[llength $errors] < 10} { error "only [llength $errors] reference edges found a feedback edge" }
        set firstError [lindex $errors 0 1]
        set lastError [lindex $errors end 1]

        # Read vctrl just before the first reference edge and after its pump pulse
        set firstEdge [lindex $errors 0 0]
        set levels [measure::sampleAt [dict get $cycles times] [measure::column [dict get $cycles table] v(vctrl)] \
                        [list [expr {$firstEdge - 0.3e-9}] [expr {$firstEdge + 3e-9}]]]
        set vctrlMove [expr {[lindex $levels 1] - [lindex $levels 0]}]
    } message]} { fail "$message, see $folder/transistors" }

    # A late feedback edge must raise vctrl, and an early one lower it
    set correction [expr {($firstError > 0) == ($vctrlMove > 0) && abs($vctrlMove) >= $minimumMove}]
    set locked [expr {[dict get $judged locked] && $correction && [dict get $outputs count_right]}]

    puts "loop: settle_us, static_phase_error_ps and settle_locked come from the settling run with behavioural oscillator and dividers"
    puts "loop: the other figures come from the transistor runs"
    show locked %d $locked
    show settle_locked %d [dict get $judged locked]
    show settle_us %.4f [expr {([dict get $judged settle] - [lindex [dict get $settle ref] 0]) * 1e6}]
    show static_phase_error_ps %.2f [expr {[dict get $judged static] * 1e12}]
    show phase_error_spread_ps %.2f [expr {[dict get $judged spread] * 1e12}]
    show transistor_count_min %d [dict get $outputs count_min]
    show transistor_count_max %d [dict get $outputs count_max]
    show transistor_correction %d $correction
    show transistor_first_error_ps %.2f [expr {$firstError * 1e12}]
    show transistor_last_error_ps %.2f [expr {$lastError * 1e12}]
    show transistor_vctrl_step_mv %.3f [expr {$vctrlMove * 1e3}]
} else {
    # Every block on transistors from the preset band, at the vctrl that the
    # parameter run gives for 3.2 GHz, with a phase error
    set error $wholeError
    set values [dict create vctrl $lockVctrl reset_ns 3 ref_delay_ns [expr {$firstFeedback - $error}] \
        tstop_ns $wholeStopNs step_ps $wholeStepPs]
    runDeck loop whole $values
    if {[catch {
        set whole [readRun [file join $folder whole loop.txt]]
        set judged [measure::judgeLock [dict get $whole ref] [dict get $whole fb] $referencePeriod \
                        $lockWindow $settleBand $staticLimit $periodTolerance]
        set outputs [outputFigures $whole 20e-9]
        writeTrace [file join $folder trace.txt] $whole [dict get $judged errors]
    } message]} { fail "$message, see $folder/whole" }
    set locked [expr {[dict get $judged locked] && [dict get $outputs count_right]}]

    puts "loop: every figure comes from the whole loop on transistors"
    show locked %d $locked
    show settle_us %.4f [expr {([dict get $judged settle] - [lindex [dict get $whole ref] 0]) * 1e6}]
    show initial_phase_error_ps %.2f [expr {[lindex [dict get $judged errors] 0 1] * 1e12}]
    show static_phase_error_ps %.2f [expr {[dict get $judged static] * 1e12}]
    show phase_error_spread_ps %.2f [expr {[dict get $judged spread] * 1e12}]
    show fb_period_error_ps %.2f [expr {[dict get $judged period_error] * 1e12}]
    show count_min %d [dict get $outputs count_min]
    show count_max %d [dict get $outputs count_max]
}

show power_mw %.3f [dict get $outputs power_mw]
show iq_phase_deg %.2f [dict get $outputs iq_phase_deg]
show q_lags %d [dict get $outputs q_lags]
show duty_i_pct %.2f [dict get $outputs duty_i_pct]
show duty_q_pct %.2f [dict get $outputs duty_q_pct]
show kvco_mhz_per_v %.2f $kvco
show vctrl_cap_pf %.3f $parameter(vctrl_cap_pf)
show icp_ua %.2f $parameter(icp_ua)
show icp_mismatch_pct %.3f $parameter(icp_mismatch_pct)
show f_preset_ghz %.4f $parameter(f_preset_ghz)
show vctrl_lock_v %.4f $lockVctrl
show fc_estimate_mhz %.3f [expr {$bandwidth / 1e6}]
show pm_estimate_deg %.2f $margin
