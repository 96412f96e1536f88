#!/usr/bin/env tclsh
# Quadrature bench

set here [file dirname [info script]]
source [file join $here benchlib.tcl]
source [file join $here measure.tcl]
source [file join $here presets.tcl]

set usage "usage: tclsh scripts/quadrature.tcl ?CORNER? ?seed=N? ?code=T? ?stop_ns=S? ?read_ns=R? ?temp=T? ?vdd=V? ?dir=D?"

# Lock point of each corner and bank: band and vctrl
# The extracted bank carries about seven bands more capacitance than the
# schematic one. The first run checks that the oscillator runs near 3.2 GHz, so
# a stale entry costs a run of the band correction below instead of reading the
# wrong band. At ss every sample started at band 21 moved to band 22 or 23 in
# the CI run before this entry, so each spent a fourth run.
set lockPoints {
    schematic {tt {9 0.900} ss {15 0.896}}
    extracted {tt {16 0.900} ss {22 0.896}}
}
set target 3.2e9
set frequencyTolerance 20e6

# Band step for the deck's retune, and how often it may move the band
# Where the first run is more than frequencyTolerance from the target, as when
# the cells have moved since the lock point was taken, the deck moves the band
# by the steps that its frequency predicts. The spread from mismatch, up to
# 19 MHz at tt, stays with the held vctrl.
set bandStepMhz 19
set retunesMax 2

# Read window and search
# The error is read over `cycles` periods from the corner's read time, once the
# swing has settled, and each run stops two periods after that window. At tt a
# code of 40 still reads 0.2 deg beyond its final error at 42 ns, and 0.08 deg at
# 48 ns, but every nanosecond costs 2.5 s of CPU in each of the three runs. At ss
# it is within 0.06 deg from 36 ns. The probe is the code that a step of
# probeStep degrees a code predicts, kept within probeLeast to probeMost codes so
# that it moves the error by several degrees.
set readTimes {tt 42 ss 36}
set cycles 8
set probeStep 0.3
set probeLeast 16
set probeMost 24
set codeMax 63

# Largest difference between the deck's reading and the waveform's (deg)
set agreement 0.02

proc show {name format value} {
    puts "$name = [format $format $value]"
}

proc fail {message} {
    puts stderr "quadrature: $message"
    exit 1
}

# Read the corner, folder and sample from signoff or the command line
# Outside signoff the run has mismatch with seed 1 unless seed= gives another,
# and seed=0 runs without mismatch.
if {[info exists ::env(SIGNOFF_CORNER)]} {
    set corner $::env(SIGNOFF_CORNER)
    if {![info exists ::env(SIGNOFF_DIR)]} { fail "SIGNOFF_DIR is not set" }
    set defaultFolder $::env(SIGNOFF_DIR)
    set options $argv
} else {
    set corner [lindex $argv 0]
    set options [lrange $argv 1 end]
    set defaultFolder [file join $bench::root build quadrature $corner]
}
if {![dict exists $lockPoints schematic $corner]} {
    puts stderr $usage
    exit 2
}
set readNs [dict get $readTimes $corner]
set seed 1
set fixedCode 99
set stopNs {}
set benchOptions {}
foreach option $options {
    if {![regexp {^(\w+)=(.+)$} $option - key value]} { fail "malformed option $option" }
    switch $key {
        seed { set seed $value }
        code { set fixedCode $value }
        stop_ns { set stopNs $value }
        read_ns { set readNs $value }
        temp - vdd - dir { lappend benchOptions $option }
        default { fail "unknown option $option" }
    }
}
if {[catch {bench::runOptions $corner $benchOptions $defaultFolder} settings]} { fail $settings }
dict with settings {}
if {[info exists ::env(SIGNOFF_VDD)] && ![regexp {vdd=} $benchOptions]} { set vdd $::env(SIGNOFF_VDD) }
if {[info exists ::env(SIGNOFF_TEMP)] && ![regexp {temp=} $benchOptions]} { set temp $::env(SIGNOFF_TEMP) }
if {![string is integer -strict $fixedCode] || ($fixedCode != 99 && abs($fixedCode) > $codeMax)} {
    fail "code $fixedCode is not an integer from -$codeMax to $codeMax"
}

# Stop two periods after the last edge that the window reads
# The margin keeps every edge of the window in a first run up to 200 MHz slow,
# so the deck can still move the band.
if {$stopNs eq {}} { set stopNs [format %.3f [expr {$readNs + ($cycles + 3) / $target * 1e9}]] }

# Prepare the run folder
bench::prepare $folder [file join $bench::root benches quadrature.sp] $corner $temp $vdd

# Take the lock point of the bank in the netlist
set bank schematic
# signoff heads the extracted bank with "* bank, extracted by the project"; the layout
# build heads its own file with the GDS it came from
if {[regexp -line {^\* (bank, extracted|Generated from \S*bank\.gds)} [bench::readFile [file join $folder cells.spice]]]} {
    set bank extracted
}
lassign [dict get $lockPoints $bank $corner] band vctrl
set header [file join $folder header.spice]
if {![info exists ::env(SIGNOFF_HEADER)]} {
    set text [bench::readFile $header]
    set switch [expr {$seed > 0 ? 1 : 0}]
    if {![regsub -line {^\.param MC_MM_SWITCH=.*$} $text ".param MC_MM_SWITCH=$switch" text]
        || ![regsub -line {^\.option seed=\d+} $text ".option seed=[expr {max($seed, 1)}]" text]} {
        fail "the header has no mismatch switch or seed"
    }
    bench::writeFile $header $text
}
set headerText [bench::readFile $header]
if {![regexp -line {^\.param MC_MM_SWITCH=(\d)} $headerText - mismatch]
    || ![regexp -line {^\.option seed=(\d+)} $headerText - seedUsed]} {
    fail "the header names no mismatch switch or seed"
}
set preset "* Lock point, run length and search\n"
foreach {key value} [list band $band vctrl $vctrl step_ps $stepPs stop_ns $stopNs read_ns $readNs \
                         cycles $cycles probe_step $probeStep probe_least $probeLeast probe_most $probeMost code_max $codeMax fixed_code $fixedCode \
                         target_ghz [expr {$target / 1e9}] band_step_mhz $bandStepMhz retunes_max $retunesMax \
                         retune_mhz [expr {$frequencyTolerance / 1e6}]] {
    append preset ".param $key=$value\n"
}
bench::writeFile [file join $folder preset.spice] $preset
puts "progress: quadrature at $corner, $vdd V, $temp C, $bank bank, band $band, vctrl $vctrl V, mismatch $mismatch, seed $seedUsed, in $folder"

# Read the CPU time of finished child processes, in seconds
proc childSeconds {} {
    set stat [bench::readFile /proc/self/stat]
    set fields [split [string trim [string range $stat [string last ")" $stat]+2 end]]]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double([exec getconf CLK_TCK])}]
}

# Run the search in one ngspice run
set started [clock seconds]
set cpuBefore [childSeconds]
if {[catch {bench::run $folder} log]} { fail $log }
set cpu [expr {[childSeconds] - $cpuBefore}]
puts "progress: the search took [expr {[clock seconds] - $started}] s, [format %.0f $cpu] s of CPU"

# Fail on a run whose window the deck could not read
if {[regexp -line {^quadrature: run (\d+) (read only .*)$} $log - number message]} {
    fail "run $number $message, see [file join $folder bench.log]"
}

# Read the band the deck kept, each run's code and the deck's own reading
set bands [regexp -all -inline -line {^band (\d+)$} $log]
if {![llength $bands]} { fail "the deck printed no band, see [file join $folder bench.log]" }
set bandKept [lindex $bands end]
if {$bandKept != $band} { puts "progress: the first run was far from 3.2 GHz at band $band, so the deck moved to band $bandKept" }
set runs {}
foreach {- number code error} [regexp -all -inline -line {^trim run (\d+) code (\S+) error_deg (\S+)$} $log] {
    if {$number != [llength $runs] + 1} { fail "trim run $number is out of order" }
    lappend runs [dict create code [expr {int(round($code))}] deck $error]
}
if {![regexp -line {^runs = (\d+)$} $log - count] || $count != [llength $runs] || $count == 0} {
    fail "the deck ended its search without a reading, see [file join $folder bench.log]"
}

# Measure each run from its waveform
# The lag is that of each clk_q rise behind the clk_i rise before it, over the
# read window, and the tank's lag is read the same way at the differential
# zero crossings. The drift is the second half's error less the first half's.
set half [expr {$vdd / 2.0}]
set from [expr {$readNs * 1e-9}]
set measured {}
set index 0
foreach run $runs {
    incr index
    set path [file join $folder quadrature_run$index.txt]
    if {[catch {
        set table [measure::readTable $path]
        set times [measure::column $table time]
        set risesI [measure::crossings $times [measure::column $table clk_i] $half rise]
        set risesQ [measure::crossings $times [measure::column $table clk_q] $half rise]
        set window [lrange [measure::within $risesI $from [lindex $times end]] 0 $cycles]
        if {[llength $window] < $cycles + 1} { error "only [llength $window] clk_i rises in the read window" }
        set to [lindex $window end]
        set lagging [measure::within $risesQ $from $to]
        set error [expr {[measure::lagDeg $window $lagging] - 90}]
        set middle [expr {$cycles / 2}]
        set early [expr {[measure::lagDeg [lrange $window 0 $middle] $lagging] - 90}]
        set late [expr {[measure::lagDeg [lrange $window $middle end] $lagging] - 90}]
        set period [expr {([lindex $window end] - [lindex $window 0]) / $cycles}]
        set tankI [measure::within [measure::crossings $times [lmap p [measure::column $table xclocks.ip] n [measure::column $table xclocks.in] {expr {$p - $n}}] 0 rise] $from $to]
        set tankQ [measure::within [measure::crossings $times [lmap p [measure::column $table xclocks.qp] n [measure::column $table xclocks.qn] {expr {$p - $n}}] 0 rise] $from $to]
        set tank [expr {[measure::lagDeg $tankI $tankQ] - 90}]
        lassign [measure::sampleAt $times [measure::column $table vvar] [list $from $to]] vvarStart vvarEnd
    } message]} { fail "$message (run $index, $path)" }
    if {abs($error) > 45} {
        fail "run $index: clk_q lags clk_i by [format %.1f [expr {$error + 90}]] deg, so the oscillator left the Q-lagging mode"
    }
    if {abs($error - [dict get $run deck]) > $agreement} {
        fail "run $index: the deck read [dict get $run deck] deg and the waveform [format %.4f $error] deg"
    }
    dict set run error $error
    dict set run drift [expr {$late - $early}]
    dict set run tank $tank
    dict set run frequency [expr {1.0 / $period}]
    dict set run vvar_drift [expr {$vvarEnd - $vvarStart}]
    lappend measured $run
    puts "progress: run $index, code [dict get $run code], error [format %.3f $error] deg, tank [format %.3f $tank] deg, [format %.4f [expr {1e-9 / $period}]] GHz"
}

# Check the operating point of the untrimmed run
set first [lindex $measured 0]
if {$fixedCode == 99 && [dict get $first code] != 0} { fail "the search did not start at code 0" }
if {abs([dict get $first frequency] - $target) > $frequencyTolerance} {
    fail "the oscillator runs at [format %.4f [expr {[dict get $first frequency] / 1e9}]] GHz at band $bandKept and $vctrl V, not near 3.2 GHz"
}

# Keep the code with the smallest error
set chosen $first
foreach run $measured {
    if {abs([dict get $run error]) < abs([dict get $chosen error])} { set chosen $run }
}

# Take the slope between code 0 and the probe
if {[llength $measured] > 1} {
    set probe [lindex $measured 1]
    set slope [expr {([dict get $probe error] - [dict get $first error]) / double([dict get $probe code] - [dict get $first code])}]
}

puts "progress: the error is the lag of clk_q behind clk_i less 90 deg, over $cycles cycles from $readNs ns, on the cells in [file join $folder cells.spice]"
if {$fixedCode == 99} {
    if {[llength $measured] < 2} { fail "the search ended before its probe, see [file join $folder bench.log]" }
    show untrimmed_deg %.3f [expr {abs([dict get $first error])}]
    show trimmed_deg %.3f [expr {abs([dict get $chosen error])}]
    show untrimmed_signed_deg %.3f [dict get $first error]
    show trimmed_signed_deg %.3f [dict get $chosen error]
    show trim_code %d [dict get $chosen code]
    show probe_code %d [dict get $probe code]
    show slope_deg_per_code %.4f $slope
    if {[llength $measured] > 2} {
        show predicted_code %d [dict get [lindex $measured 2] code]
    }
} else {
    show code %d [dict get $first code]
    show error_deg %.3f [dict get $first error]
}
show runs %d [llength $measured]
show cpu_s %.1f $cpu
show f_ghz %.4f [expr {[dict get $first frequency] / 1e9}]
show band %d $bandKept
show tank_untrimmed_deg %.3f [dict get $first tank]
show tank_trimmed_deg %.3f [dict get $chosen tank]
show drift_untrimmed_deg %.4f [dict get $first drift]
show vvar_drift_mv %.3f [expr {1e3 * [dict get $first vvar_drift]}]
show mismatch %d $mismatch
show seed %d $seedUsed
