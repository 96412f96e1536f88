#!/usr/bin/env tclsh
# PLL sign-off benches

set here [file dirname [info script]]
source [file join $here benchlib.tcl]
source [file join $here measure.tcl]
source [file join $here presets.tcl]
source [file join $here search.tcl]

set referencePeriod 10e-9
set divideRatio 32
set target 3.2e9
set usage "usage: tclsh scripts/pll.tcl tuning|blocks|loop|whole ?CORNER? ?temp=T? ?vdd=V? ?dir=D? ?start=neighbour?"

proc show {name format value} {
    puts "$name = [format $format $value]"
}

proc fail {message} {
    puts stderr "pll: $message"
    exit 1
}

# Read the bench, corner and folder from signoff or the command line
set mode [lindex $argv 0]
if {$mode ni {tuning blocks loop whole}} {
    puts stderr $usage
    exit 2
}
if {[info exists ::env(SIGNOFF_CORNER)]} {
    set corner $::env(SIGNOFF_CORNER)
    set vdd $::env(SIGNOFF_VDD)
    set temp $::env(SIGNOFF_TEMP)
    if {![info exists ::env(SIGNOFF_DIR)]} { fail "SIGNOFF_DIR is not set" }
    set folder $::env(SIGNOFF_DIR)
    set options [lrange $argv 1 end]
} else {
    set corner [lindex $argv 1]
    if {[catch {bench::cornerValues $corner} values]} {
        puts stderr $usage
        exit 2
    }
    lassign $values - vdd temp
    set folder [file join $bench::root build pll $mode $corner]
    set options [lrange $argv 2 end]
}
set start search
if {[info exists ::env(LOOP_START)]} { lappend options start=$::env(LOOP_START) }
foreach option $options {
    if {![regexp {^(temp|vdd|dir|start)=(.+)$} $option - key value]} { fail "unknown option $option" }
    switch $key {
        temp { set temp $value }
        vdd { set vdd $value }
        dir { set folder [file normalize $value] }
        start {
            if {$value ne "neighbour"} { fail "start must be neighbour, not $value" }
            set start $value
        }
    }
}
if {$mode in {loop whole}} {
    set bench::niceness 0
    set bench::priority 1
}
set vmid [expr {$vdd / 2.0}]
set windowLow 0.45
set windowHigh [expr {$vdd - 0.45}]
file mkdir $folder

# Copy a deck into its own run folder, with its .param defaults replaced
proc prepareDeck {name subfolder {parameters {}}} {
    global folder corner temp vdd
    set path [file join $folder $subfolder]
    bench::prepare $path [file join $bench::root benches $name.sp] $corner $temp $vdd
    if {[catch {bench::setParams $path $parameters} message]} { fail $message }
    return $path
}

# Write the loop decks' preset: codes as logic levels and the run's values
proc writePreset {path band values} {
    global vdd presetTrim presetIcp
    set codes [dict create band $band ti [expr {max($presetTrim, 0)}] tq [expr {max(-$presetTrim, 0)}] icp $presetIcp]
    set widths [dict create band 5 ti 6 tq 6 icp 3]
    set text "* Preset of the loop run\n"
    dict for {name code} $codes {
        set width [dict get $widths $name]
        for {set bit 0} {$bit < $width} {incr bit} {
            append text ".param $name$bit=[expr {(($code >> $bit) & 1) ? $vdd : 0}]\n"
        }
    }
    dict for {key value} $values {
        append text ".param $key=$value\n"
    }
    bench::writeFile [file join $path preset.spice] $text
}

# Print the pump, filter and divider figures that a bench measured
proc showBlocks {blocks} {
    show icp_ua %.2f [expr {[dict get $blocks icp_a] * 1e6}]
    show icp_mismatch_pct %.3f [expr {[dict get $blocks icp_mismatch] * 100}]
    show r1_kohm %.3f [expr {[dict get $blocks r1_ohm] / 1e3}]
    show c1_pf %.3f [expr {[dict get $blocks c1_f] * 1e12}]
    show c2_pf %.4f [expr {[dict get $blocks c2_f] * 1e12}]
    show div_delay_ps %.1f [expr {[dict get $blocks divider_delay_s] * 1e12}]
}

proc runOne {path} {
    set started [clock seconds]
    if {[catch {bench::run $path} log]} { fail $log }
    puts "pll: [file tail $path] took [expr {[clock seconds] - $started}] s"
    return $log
}

proc runMany {paths {optional {}} {failedName {}}} {
    global workers
    if {$failedName ne ""} { upvar 1 $failedName failed }
    set started [clock seconds]
    if {[catch {bench::runAll $paths $workers $optional failed} logs]} { fail $logs }
    puts "pll: [join [lmap path $paths {file tail $path}] {, }] took [expr {[clock seconds] - $started}] s"
    return $logs
}

# Frequency points of one band: list of {vctrl f}
proc bandPoints {path log} {
    if {[catch {measure::bandPoints $log} points]} { fail "$points (band run in $path)" }
    return $points
}

# Oscillator frequencies of some bands at vmid, as the search counts them
proc searchFrequencies {bands} {
    global vmid
    set paths [dict create]
    foreach band $bands {
        dict set paths $band [prepareDeck osc_band search/band$band [dict create band $band vc0 $vmid span 0 npoints 1 vcap 0]]
    }
    set logs [runMany [dict values $paths]]
    set frequencies [dict create]
    dict for {band path} $paths {
        set frequency [lindex [bandPoints $path [dict get $logs $path]] 0 1]
        puts "pll: search visits band $band, [format %.4f [expr {$frequency / 1e9}]] GHz"
        dict set frequencies $band $frequency
    }
    return $frequencies
}

# Search the band on transistors, two bands at a time after the first
proc searchBand {} {
    global workers
    set found [search::runAhead searchFrequencies $workers]
    puts "pll: the search keeps band [dict get $found band] (final count [dict get $found final_count]\
          of [search::target $search::checkCycles]) after [dict get $found rounds] rounds\
          and [dict size [dict get $found visited]] bands measured"
    if {[llength [dict get $found decided]]} {
        set decided [dict get $found decided]
        puts "pll: the prediction decided [expr {[llength $decided] > 1 ? {bands} : {band}}] [join $decided {, }]\
              beyond doubt, without a run"
    }
    return $found
}

# Tank common mode and single-ended peak of the kept band's search run
# The divider bench is driven at these levels, so that its delay is that of the
# corner's own oscillator.
proc tankLevels {band} {
    global folder
    set path [file join $folder search band$band]
    if {[catch {
        set log [bench::readFile [file join $path bench.log]]
        set levels [dict create vcm [measure::figure $log tank_cm_v] amplitude [measure::figure $log tank_peak_v]]
    } message]} { fail "$message (search run of band $band in $path)" }
    puts "pll: the divider bench runs at the tank's [format %.3f [dict get $levels vcm]] V common mode and [format %.3f [dict get $levels amplitude]] V peak"
    return $levels
}

# Fit f(vctrl) on the band, find the lock vctrl and the gain there
proc fitBand {points} {
    global vmid windowLow windowHigh target
    set coefficients [measure::polyFit $points $vmid 2]
    set levels [lmap point $points {lindex $point 0}]
    set low [tcl::mathfunc::max $windowLow [tcl::mathfunc::min {*}$levels]]
    set high [tcl::mathfunc::min $windowHigh [tcl::mathfunc::max {*}$levels]]
    if {[catch {measure::polySolve $coefficients $vmid $target $low $high} lock]} {
        fail "3.2 GHz lies outside the band's fitted range $low to $high V"
    }
    return [dict create coefficients $coefficients lock $lock \
                kvco [measure::polySlope $coefficients $vmid $lock]]
}

# Run the loop model on a parameter file; returns its printed figures
proc runModel {arguments} {
    global here
    set script [file join $here .. model loop.py]
    if {[catch {exec python3 $script {*}$arguments 2>@1} output]} {
        fail "the model failed: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line - name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc writeModelParameters {path values} {
    set items {}
    dict for {key value} $values {
        if {[string is double -strict $value]} {
            lappend items "\"$key\": $value"
        } elseif {[string index $value 0] eq "\["} {
            lappend items "\"$key\": $value"
        } else {
            lappend items "\"$key\": \"$value\""
        }
    }
    bench::writeFile $path "{\n  [join $items ",\n  "]\n}\n"
}

# Edges of a run's waveform file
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
# Phase and duty are read at clk_i and clk_q, which carry the clkbuf_16 inputs
# and the wire; the clkbuf_16 outputs' duty is printed beside them.
proc outputFigures {run window} {
    global vdd divideRatio
    set table [dict get $run table]
    set times [dict get $run times]
    set half [expr {$vdd / 2.0}]
    set end [lindex $times end]
    set from [expr {$end - $window}]
    foreach name {i q i_load q_load} {
        set wave [measure::column $table v(clk_${name})]
        set rises($name) [measure::crossings $times $wave $half rise]
        set falls($name) [measure::within [measure::crossings $times $wave $half fall] $from $end]
        set late($name) [measure::within $rises($name) $from $end]
    }
    set current [measure::average $times [measure::column $table i(vdd)] [expr {$end - 50e-9}] $end]
    set counts [measure::countsBetween [dict get $run fb] $rises(i)]
    return [dict create \
        iq_phase_deg [measure::lagDeg $late(i) $late(q)] \
        duty_i_pct [measure::dutyPct $late(i) $falls(i)] \
        duty_q_pct [measure::dutyPct $late(q) $falls(q)] \
        duty_i_clkbuf_pct [measure::dutyPct $late(i_load) $falls(i_load)] \
        duty_q_clkbuf_pct [measure::dutyPct $late(q_load) $falls(q_load)] \
        q_lags [expr {[lindex [measure::column $table v(q_lags)] end] > $half}] \
        power_mw [expr {-1e3 * $vdd * $current}] \
        count_min [tcl::mathfunc::min {*}$counts] \
        count_max [tcl::mathfunc::max {*}$counts] \
        count_right [expr {[tcl::mathfunc::min {*}$counts] == $divideRatio
                           && [tcl::mathfunc::max {*}$counts] == $divideRatio}]]
}

# Keep the phase error and vctrl at each reference edge
# With `window`, vctrl is its mean over that time before the edge, which takes out
# the oscillator's ripple on vctrl in a transistor run (tens of mV through the varactors).
proc writeTrace {path run errors {window 0}} {
    set times [lmap pair $errors {lindex $pair 0}]
    set vctrl [measure::column [dict get $run table] v(vctrl)]
    if {$window > 0} {
        set levels [lmap time $times {measure::average [dict get $run times] $vctrl [expr {$time - $window}] $time}]
    } else {
        set levels [measure::sampleAt [dict get $run times] $vctrl $times]
    }
    set channel [open $path w]
    puts $channel "time_s phase_error_s vctrl_v"
    foreach pair $errors level $levels {
        puts $channel [format "%.6e %.6e %.6f" [lindex $pair 0] [lindex $pair 1] $level]
    }
    close $channel
}

# Band table of one quadrature mode's sweep: dict band -> {f low, f high}
# A point where the oscillator ran in the other mode is left out with its
# band, because a part that starts in the Q-leading mode falls into the
# Q-lagging mode there.
proc sweepTable {log quadrature} {
    set table [dict create]
    if {[catch {
        for {set band 0} {$band < 32} {incr band} {
            if {[measure::figure $log mode_b${band}_lo] != 1 || [measure::figure $log mode_b${band}_hi] != 1} continue
            dict set table $band [list [expr {1e9 * [measure::figure $log f_b${band}_lo_ghz]}] \
                                      [expr {1e9 * [measure::figure $log f_b${band}_hi_ghz]}]]
        }
    } message]} { fail "$message (sweep of the Q-$quadrature mode)" }
    puts "pll: the Q-$quadrature mode held at both ends of [dict size $table] of 32 bands"
    return $table
}

# Band table of the Q-lagging sweep, the loop's mode, which must hold in every band
proc lagTable {log} {
    set table [sweepTable $log lag]
    if {[dict size $table] < 32} { fail "the Q-lagging sweep, the loop's mode, lost its mode in [expr {32 - [dict size $table]}] bands" }
    return $table
}

# Figures of the filter, pump and divider benches
proc blockParameters {logs lpf icp divider} {
    if {[catch {
        set values [dict create \
            r1_ohm [expr {1e3 * [measure::figure [dict get $logs $lpf] r1_kohm]}] \
            c1_f [expr {1e-12 * [measure::figure [dict get $logs $lpf] c1_pf]}] \
            c2_f [expr {1e-12 * [measure::figure [dict get $logs $lpf] c2_pf]}] \
            icp_a [expr {1e-6 * [measure::figure [dict get $logs $icp] icp_ua]}] \
            icp_mismatch [expr {0.01 * [measure::figure [dict get $logs $icp] icp_mismatch_pct]}] \
            divider_delay_s [expr {1e-12 * [measure::figure [dict get $logs $divider] div_delay_ps]}] \
            div8_delay_s [expr {1e-12 * [measure::figure [dict get $logs $divider] div8_stage_ps]}]]
    } message]} { fail "$message (filter, pump or divider bench)" }
    return $values
}

if {$mode eq "tuning"} {
    puts "pll: tuning bench at $corner, $vdd V, $temp C in $folder"

    # Run the Q-lagging sweep, and the Q-leading one's first four points beside it
    # A sweep that has fallen into the Q-lagging mode stays in it at every later
    # point, as the Q-lagging sweep shows, and every band's high end comes after
    # the low ends. So once the fourth point has left the Q-leading mode no band
    # can hold that mode at both ends, and the rest of that sweep is not run.
    # The whole sweep runs on the default solver from the start: on KLU it aborted
    # at 60.6 to 62.3 ns, on a band bit's edge, at every corner (doc/notes/klu-solver.md).
    set sweeps [dict create lag [prepareDeck osc_sweep sweep_lag {mode 1}] \
                    lead [prepareDeck osc_sweep sweep_lead_start {mode -1 early 1}]]
    bench::sparseSolver [file join [dict get $sweeps lag] header.spice]
    set logs [runMany [dict values $sweeps]]
    set tables(lag) [lagTable [dict get $logs [dict get $sweeps lag]]]
    set startLog [dict get $logs [dict get $sweeps lead]]
    if {[catch {measure::figure $startLog mode_b3_lo} fourth]} { fail "$fourth (start of the Q-leading sweep)" }
    if {$fourth == 1} {
        puts "pll: the Q-leading mode still holds at the fourth point, so its whole sweep runs"
        set path [prepareDeck osc_sweep sweep_lead {mode -1}]
        bench::sparseSolver [file join $path header.spice]
        set tables(lead) [sweepTable [dict get [runMany [list $path]] $path] lead]
    } else {
        puts "pll: the Q-leading sweep left its mode by the fourth point (band 3 at the low end), so no band holds it"
        set tables(lead) [dict create]
    }
    set cover(lag) [measure::coverage $tables(lag)]
    set cover(lead) [measure::partialCoverage $tables(lag) $tables(lead)]

    # Take the worse of the two modes, where the Q-leading mode's figure counts
    set worst [measure::worseCoverage $cover(lag) $cover(lead)]

    puts "pll: coverage is the worse of the two quadrature modes; the Q-leading mode counts over the bands where it holds"
    show f_low_ghz %.4f [expr {[dict get $worst low] / 1e9}]
    show f_high_ghz %.4f [expr {[dict get $worst high] / 1e9}]
    show overlap_mhz %.2f [expr {[dict get $worst overlap] / 1e6}]
    show f_low_qlag_ghz %.4f [expr {[dict get $cover(lag) low] / 1e9}]
    show f_high_qlag_ghz %.4f [expr {[dict get $cover(lag) high] / 1e9}]
    show overlap_qlag_mhz %.2f [expr {[dict get $cover(lag) overlap] / 1e6}]
    show bands_held_qlead %d [dict size $tables(lead)]
    show pairs_judged_qlead %d [dict get $cover(lead) pairs]
    foreach {name figureName scale} {low f_low_qlead_ghz 1e9 high f_high_qlead_ghz 1e9 overlap overlap_qlead_mhz 1e6} {
        if {[dict exists $cover(lead) $name]} {
            show $figureName %.4f [expr {[dict get $cover(lead) $name] / $scale}]
        }
    }
    exit 0
}

if {$mode eq "blocks"} {
    puts "pll: blocks bench at $corner, $vdd V, $temp C in $folder"
    set found [searchBand]
    set band [dict get $found band]
    set visited [dict get $found visited]

    # Measure two more points of the kept band and the capacitance on vctrl, with the filter, pump and divider
    # The capacitance run reads no point of its own, because the search has read vmid.
    set side [prepareDeck osc_band band [dict create band $band vc0 $vmid span $tuneSpan npoints 2 vcap 0]]
    set cap [prepareDeck osc_band vcap [dict create band $band vc0 $vmid span 0 npoints 0 vcap 1]]
    set lpf [prepareDeck lpf lpf]
    set icp [prepareDeck pump_icp icp]
    set divider [prepareDeck div_delay divider [tankLevels $band]]
    set logs [runMany [list $cap $side $lpf $icp $divider] [list $divider] failed]
    set dividerFailure [expr {[dict exists $failed $divider] ? [dict get $failed $divider] : ""}]
    set points [lsort -real -index 0 [concat [bandPoints $side [dict get $logs $side]] \
                                          [list [list $vmid [dict get $visited $band]]]]]
    set tuning [fitBand $points]
    if {[catch {set vctrlCap [expr {1e-12 * [measure::figure [dict get $logs $cap] vctrl_cap_pf]}]} message]} {
        fail "$message (capacitance run)"
    }

    # Print the oscillator's figures at that band
    show band %d $band
    show vctrl_lock_v %.4f [dict get $tuning lock]
    show kvco_mhz_per_v %.2f [expr {[dict get $tuning kvco] / 1e6}]
    show vctrl_cap_pf %.3f [expr {$vctrlCap * 1e12}]

    # Stop before the model where the divider chain does not run, and say so
    # The model needs the divider's delay, so no model figure is printed and its
    # rows get no value.
    if {$dividerFailure ne ""} {
        puts "pll: the divider bench failed at this corner ($dividerFailure), so the model is not run"
        show divider_ok %d 0
        exit 0
    }
    show divider_ok %d 1

    # Run the PFD, pump and filter in lock with that capacitance on vctrl
    set spur [prepareDeck spur spur [dict create vcap_pf [expr {$vctrlCap * 1e12}]]]
    set spurLog [dict get [runMany [list $spur]] $spur]

    # Run the model
    set parameters [dict merge [dict create corner $corner f_ref_hz 1e8 divide_ratio $divideRatio \
        vdd_v $vdd kvco_hz_per_v [dict get $tuning kvco] vctrl_cap_f $vctrlCap] \
        [blockParameters $logs $lpf $icp $divider]]
    if {[catch {
        dict set parameters pfd_reset_delay_s [expr {1e-12 * [measure::resetWidthPs $spurLog]}]
    } message]} { fail "$message (spur run)" }
    # Give the model the kept band and its checked neighbour at vmid for the band spacing
    set rows [lmap point $points {format {[%d, %.4f, %.6e]} $band {*}$point}]
    set neighbour [lindex [lsearch -inline -all -not -integer [dict get $found checked] $band] 0]
    if {$neighbour eq ""} { fail "the search checked no neighbour of band $band" }
    lappend rows [format {[%d, %.4f, %.6e]} $neighbour $vmid [dict get $visited $neighbour]]
    dict set parameters tuning "\[[join $rows {, }]\]"
    dict set parameters ripple_file [file join $spur ripple.txt]
    writeModelParameters [file join $folder model.json] $parameters
    set model [runModel [list figures [file join $folder model.json]]]
    foreach name {bandwidth_mhz phase_margin_deg lock_time_us spur_dbc} {
        if {![dict exists $model $name]} { fail "the model printed no $name" }
    }

    puts "pll: bandwidth, margin, lock time and spur come from the loop model with this corner's block figures"
    showBlocks $parameters
    foreach name {static_phase_ns up_width_ps dn_width_ps vctrl_ripple_mv} {
        if {![catch {measure::figure $spurLog $name} value]} { show $name %.4g $value }
    }
    dict for {name value} $model {
        show $name %.4g $value
    }
    exit 0
}

# Loop and whole: search the band on transistors, as the logic would
puts "pll: $mode bench at $corner, $vdd V, $temp C in $folder"
set found [searchBand]
set band [dict get $found band]
set settleStart $settleError
set transistorStart $transistorError

# Start a held-out run from the checked neighbour band, with the opposite phase error
if {$start eq "neighbour"} {
    set neighbour [lindex [lsearch -inline -all -not -integer [dict get $found checked] $band] 0]
    if {$neighbour eq ""} { fail "the search checked no neighbour of band $band" }
    puts "pll: held-out start from band $neighbour, the neighbour of band $band, with fb early"
    set band $neighbour
    set settleStart [expr {-$settleError}]
    set transistorStart [expr {-$transistorError}]
}

# Fit f(vctrl) at that band from the oscillator bench, about its estimated lock vctrl
# The capacitance run reads no point of its own, because the search has read vmid.
set centre [expr {$vmid + ($target - [dict get $found visited $band]) / $placementGain}]
set centre [expr {min(max($centre, $windowLow + $lockSpan / 2), $windowHigh - $lockSpan / 2)}]
set paths [list [prepareDeck osc_band tune [dict create band $band vc0 $vmid span 0 npoints 0 vcap 1]] \
               [prepareDeck osc_band tune_outer [dict create band $band vc0 $centre span $lockSpan npoints 2 vcap 0]] \
               [prepareDeck osc_band tune_inner [dict create band $band vc0 $centre span [expr {$lockSpan / 2}] npoints 2 vcap 0]]]
set logs [runMany $paths]
set points [list [list $vmid [dict get $found visited $band]]]
foreach path [lrange $paths 1 end] {
    lappend points {*}[bandPoints $path [dict get $logs $path]]
}
set points [lsort -real -index 0 $points]
set tuning [fitBand $points]
set log [dict get $logs [lindex $paths 0]]
if {[catch {set vctrlCap [expr {1e-12 * [measure::figure $log vctrl_cap_pf]}]} message]} { fail "$message (band run)" }
set kvco [dict get $tuning kvco]
set fitLock [dict get $tuning lock]
puts "pll: f(vctrl) fitted from [format %.3f [lindex $points 0 0]] to [format %.3f [lindex $points end 0]] V about [format %.3f $centre] V"

# Prepare the two clocks-block runs about a vctrl
# The loop bench reads only their frequency, which ends 20 cycles after 8 ns
# before the reset, so its runs stop half a nanosecond before the reset. The
# whole loop also reads their first feedback edge, so its runs go on past it.
proc clockRuns {band centre attempt} {
    global folder corner temp vdd clockStep oscillatorSettleNs stepPs mode
    set stopNs [expr {$mode eq "whole" ? $oscillatorSettleNs + 15.01 : $oscillatorSettleNs - 0.5}]
    set paths {}
    foreach side {low high} offset [list [expr {-$clockStep / 2}] [expr {$clockStep / 2}]] {
        set path [file join $folder parameters_${attempt}_$side]
        bench::prepare $path [file join $bench::root benches loop_parameters.sp] $corner $temp $vdd
        writePreset $path $band [dict create vctrl [expr {$centre + $offset}] reset_ns $oscillatorSettleNs \
                                     step_ps $stepPs stop_ns $stopNs]
        lappend paths $path
    }
    return $paths
}

# Lock vctrl, gain and, for the whole loop, first feedback edge of the clocks block from its two runs
proc clockLock {logs paths centre} {
    global clockStep target mode
    if {[catch {
        foreach path $paths {
            lappend frequencies [expr {1e9 * [measure::figure [dict get $logs $path] f_ghz]}]
            if {$mode eq "whole"} { lappend edges [measure::figure [dict get $logs $path] first_fb_ns] }
        }
    } message]} { fail "$message (clocks-block runs)" }
    set gain [expr {([lindex $frequencies 1] - [lindex $frequencies 0]) / $clockStep}]
    if {$gain <= 0} { fail "the clocks block's frequency falls with vctrl" }
    set middle [expr {([lindex $frequencies 0] + [lindex $frequencies 1]) / 2.0}]
    set lock [expr {$centre + ($target - $middle) / $gain}]
    set share [expr {($lock - $centre + $clockStep / 2) / $clockStep}]
    set clock [dict create gain $gain lock $lock share $share]
    if {$mode eq "whole"} {
        dict set clock first [expr {[lindex $edges 0] + ([lindex $edges 1] - [lindex $edges 0]) * $share}]
    }
    return $clock
}

# Measure the clocks block near the lock vctrl, with the filter, pump and divider benches
# The oscillator bench's tank loads are an estimate, so where the clocks block
# locks outside its two runs, they are run again about its own lock vctrl.
set runs [clockRuns $band $fitLock 1]
set lpf [prepareDeck lpf lpf]
set icp [prepareDeck pump_icp icp [dict create vstart $fitLock]]
set divider [prepareDeck div_delay divider [tankLevels $band]]
set logs [runMany [list {*}$runs $lpf $icp $divider]]
set blocks [blockParameters $logs $lpf $icp $divider]
set clock [clockLock $logs $runs $fitLock]
if {[dict get $clock share] < 0 || [dict get $clock share] > 1} {
    set centre [dict get $clock lock]
    puts "pll: the clocks block locks at [format %.4f $centre] V, outside its first two runs; running them again there"
    set runs [clockRuns $band $centre 2]
    set clock [clockLock [runMany $runs] $runs $centre]
}
set clockKvco [dict get $clock gain]
set lockVctrl [dict get $clock lock]
if {$lockVctrl < $windowLow || $lockVctrl > $windowHigh} {
    fail "3.2 GHz needs vctrl at [format %.3f $lockVctrl] V on the clocks block, outside the pump's window"
}

puts "pll: lock vctrl [format %.4f $lockVctrl] V on the clocks block"

# Write the model's parameters: Kvco at the lock vctrl from the clocks block, Icp there,
# and the curvature of the oscillator bench's f(vctrl), which the settling run's oscillator has too
set a2 [lindex [dict get $tuning coefficients] 2]
set parameters [dict merge [dict create corner $corner f_ref_hz 1e8 divide_ratio $divideRatio \
    vdd_v $vdd kvco_hz_per_v $clockKvco kvco2_hz_per_v2 $a2 vctrl_cap_f $vctrlCap pfd_reset_delay_s 0 \
    lock_vctrl_v $lockVctrl] [dict remove $blocks div8_delay_s]]
writeModelParameters [file join $folder model.json] $parameters

if {$mode eq "loop"} {
    # Settle with a behavioural oscillator and dividers fitted at this corner
    # The oscillator locks where the clocks block does, with its gain there and the
    # oscillator bench's curvature. fb comes from the divide-by-8 on transistors, whose
    # own delay is taken out of the behavioural line.
    set div8Ns [expr {[dict get $blocks div8_delay_s] * 1e9}]
    set fbDelay [expr {$settleReferenceNs + $settleStart - $div8Ns}]
    set path [file join $folder settle]
    bench::prepare $path [file join $bench::root benches loop_settle.sp] $corner $temp $vdd
    writePreset $path $band [dict create vctrl $lockVctrl vmid_fit $lockVctrl f0 $target f1 $clockKvco f2 $a2 \
        vctrl_cap_pf [expr {$vctrlCap * 1e12}] \
        div_delay_ns [expr {[dict get $blocks divider_delay_s] * 1e9 - $div8Ns}] \
        ref_delay_ns $settleReferenceNs fb_delay_ns $fbDelay rst_release_ns [expr {$fbDelay - 3.5 * 1.25}] \
        tstop_ns 2000]
    set settlePath $path

    # Ten reference cycles on transistors, from a settled oscillator held at lock, feedback late
    # The run finds its own first feedback edge after the reset and starts the
    # reference transistorStart before the next one (benches/loop.sp), because the
    # divider leaves reset on whichever oscillator edge follows the release and an
    # edge predicted from other runs can be a period off (doc/notes/loop-first-edge-slip.md).
    set path [file join $folder transistors]
    bench::prepare $path [file join $bench::root benches loop.sp] $corner $temp $vdd
    set boundNs [expr {$oscillatorSettleNs + 20 + 10 * $referencePeriod * 1e9 * 1.1 + 3}]
    writePreset $path $band [dict create vctrl $lockVctrl reset_ns $oscillatorSettleNs step_ps $stepPs \
        first_edge 1 lead_ns $transistorStart hold_lead_ns $holdLeadNs cycles 10 \
        ref_delay_ns [expr {$boundNs + 10}] hold_ns [expr {$boundNs + 5}] tstop_ns $boundNs]
    set transistorPath $path

    # Run both at once, since neither needs the other
    set logs [runMany [list $transistorPath $settlePath]]
    if {[catch {measure::figure [dict get $logs $transistorPath] first_fb_ns} firstFeedback]} {
        fail "$firstFeedback (ten-cycle run in $transistorPath)"
    }
    puts "pll: the ten-cycle run's first feedback edge after the reset is at [format %.3f $firstFeedback] ns,\
          and its reference starts [format %.2f $transistorStart] ns before the next one"

    set path $settlePath
    if {[catch {
        set settle [readRun [file join $path settle.txt]]
        set judged [measure::judgeLock [dict get $settle ref] [dict get $settle fb] $referencePeriod \
                        $lockWindow $settleBand $staticLimit $periodTolerance]
        writeTrace [file join $folder trace.txt] $settle [dict get $judged errors]
    } message]} { fail "$message, see $path" }

    set path $transistorPath
    if {[catch {
        set cycles [readRun [file join $path loop.txt]]

        # Leave out the early reference edge that answered the first fb edge under the hold
        dict set cycles ref [measure::within [dict get $cycles ref] [expr {($firstFeedback + 5) * 1e-9}] 1]
        set outputs [outputFigures $cycles 20e-9]
        set errors [measure::phaseErrors [dict get $cycles ref] [dict get $cycles fb] $referencePeriod]
        if {[llength $errors] < 10} { error "only [llength $errors] reference edges found a feedback edge" }
        set correction [measure::correction $errors [dict get $judged static]]
        writeTrace [file join $folder transistors_trace.txt] $cycles $errors 1e-9
    } message]} { fail "$message, see $path" }

    # Compare the model's phase-step response with the settling and transistor runs
    set model [runModel [list compare [file join $folder model.json] [file join $folder trace.txt] \
                             [file join $folder transistors_trace.txt]]]
    foreach name {model_error_pct model_error_settle_pct model_error_transistor_pct start_offset_transistor_mhz} {
        if {![dict exists $model $name]} { fail "the model printed no $name" }
    }

    set locked [expr {[dict get $judged locked] && [dict get $correction shrinks] && [dict get $outputs count_right]}]
    puts "pll: settle_us, static_phase_error_ps and settle_locked come from the settling run with behavioural oscillator and dividers"
    puts "pll: the other figures come from the transistor runs; model_error_pct is the worse of the model against the settling run and against the ten cycles"
    puts "pll: the ten cycles' errors are taken from the settling run's lock phase"
    show locked %d $locked
    show settle_locked %d [dict get $judged locked]
    show settle_us %.4f [expr {([dict get $judged settle] - [lindex [dict get $settle ref] 0]) * 1e6}]
    show static_phase_error_ps %.2f [expr {[dict get $judged static] * 1e12}]
    show phase_error_spread_ps %.2f [expr {[dict get $judged spread] * 1e12}]
    show model_error_pct %.2f [dict get $model model_error_pct]
    show model_error_settle_pct %.2f [dict get $model model_error_settle_pct]
    show model_error_transistor_pct %.2f [dict get $model model_error_transistor_pct]
    show transistor_count_min %d [dict get $outputs count_min]
    show transistor_count_max %d [dict get $outputs count_max]
    show transistor_correction %d [dict get $correction shrinks]
    show transistor_first_from_lock_ps %.2f [expr {[dict get $correction first] * 1e12}]
    show transistor_tail_from_lock_ps %.2f [expr {[dict get $correction tail] * 1e12}]
    show transistor_tail_share %.3f [expr {[dict get $correction tail] / [dict get $correction first]}]
    show start_offset_transistor_mhz %.3f [dict get $model start_offset_transistor_mhz]
} else {
    # Every block on transistors from the search's band, with a phase error
    set path [file join $folder whole]
    bench::prepare $path [file join $bench::root benches loop.sp] $corner $temp $vdd
    set firstFeedback [dict get $clock first]
    puts "pll: first feedback edge interpolated between the clocks-block runs at [format %.3f $firstFeedback] ns"
    set referenceNs [expr {$firstFeedback - $wholeError}]
    writePreset $path $band [dict create vctrl $lockVctrl reset_ns $oscillatorSettleNs step_ps $wholeStepPs \
        first_edge 0 lead_ns 0 hold_lead_ns 0 cycles 0 \
        ref_delay_ns $referenceNs hold_ns [expr {$referenceNs - $holdLeadNs}] tstop_ns $wholeStopNs]

    # Bypass unchanged devices, which saves about 15 % of the run time here
    set channel [open [file join $path preset.spice] a]
    puts $channel ".options bypass=1"
    close $channel
    runOne $path
    if {[catch {
        set whole [readRun [file join $path loop.txt]]
        set judged [measure::judgeLock [dict get $whole ref] [dict get $whole fb] $referencePeriod \
                        $lockWindow $settleBand $staticLimit $periodTolerance]
        set outputs [outputFigures $whole 20e-9]
        writeTrace [file join $folder trace.txt] $whole [dict get $judged errors]
        writeTrace [file join $folder first_cycles_trace.txt] $whole [lrange [dict get $judged errors] 0 9]
    } message]} { fail "$message, see $path" }

    # Score the model against the whole run and against its first ten cycles
    set model [runModel [list compare [file join $folder model.json] [file join $folder trace.txt] \
                             [file join $folder first_cycles_trace.txt]]]
    set locked [expr {[dict get $judged locked] && [dict get $outputs count_right]}]

    puts "pll: every figure comes from the whole loop on transistors"
    show locked %d $locked
    show settle_us %.4f [expr {([dict get $judged settle] - [lindex [dict get $whole ref] 0]) * 1e6}]
    show initial_phase_error_ps %.2f [expr {[lindex [dict get $judged errors] 0 1] * 1e12}]
    show static_phase_error_ps %.2f [expr {[dict get $judged static] * 1e12}]
    show phase_error_spread_ps %.2f [expr {[dict get $judged spread] * 1e12}]
    show fb_period_error_ps %.2f [expr {[dict get $judged period_error] * 1e12}]
    show count_min %d [dict get $outputs count_min]
    show count_max %d [dict get $outputs count_max]
    if {[dict exists $model model_error_pct]} { show model_error_pct %.2f [dict get $model model_error_pct] }
}

show band %d $band
show power_mw %.3f [dict get $outputs power_mw]
show iq_phase_deg %.2f [dict get $outputs iq_phase_deg]
show q_lags %d [dict get $outputs q_lags]
show duty_i_pct %.2f [dict get $outputs duty_i_pct]
show duty_q_pct %.2f [dict get $outputs duty_q_pct]
show duty_i_clkbuf_pct %.2f [dict get $outputs duty_i_clkbuf_pct]
show duty_q_clkbuf_pct %.2f [dict get $outputs duty_q_clkbuf_pct]
show kvco_mhz_per_v %.2f [expr {$kvco / 1e6}]
show clock_kvco_mhz_per_v %.2f [expr {$clockKvco / 1e6}]
show vctrl_cap_pf %.3f [expr {$vctrlCap * 1e12}]
showBlocks $blocks
show vctrl_lock_v %.4f $lockVctrl
show first_feedback_ns %.3f $firstFeedback
