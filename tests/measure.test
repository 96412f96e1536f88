# Tests of the waveform measurements

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Sample a square wave with finite edges
proc squareWave {period high delay edge stop step} {
    set times {}
    set values {}
    for {set time 0.0} {$time <= $stop} {set time [expr {$time + $step}]} {
        set phase [expr {fmod($time - $delay + 10 * $period, $period)}]
        if {$phase < $edge} {
            set value [expr {$phase / $edge}]
        } elseif {$phase < $high} {
            set value 1.0
        } elseif {$phase < $high + $edge} {
            set value [expr {1.0 - ($phase - $high) / $edge}]
        } else {
            set value 0.0
        }
        lappend times $time
        lappend values [expr {1.8 * $value}]
    }
    return [list $times $values]
}

test crossings-rise {rising edges of a sine fall at its zero crossings} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 2050} {incr index} {
        set time [expr {$index * 1e-11}]
        lappend times $time
        lappend values [expr {0.9 + 0.5 * sin(2 * acos(-1) * 1e8 * ($time - 0.3e-9))}]
    }
    set edges [measure::crossings $times $values 0.9 rise]
    list [llength $edges] [near [lindex $edges 0] 0.3e-9 1e-12] [near [lindex $edges 2] 20.3e-9 1e-12]
} -result {3 1 1}

test crossings-fall {falling edges of the same sine lie half a period later} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 2050} {incr index} {
        set time [expr {$index * 1e-11}]
        lappend times $time
        lappend values [expr {0.9 + 0.5 * sin(2 * acos(-1) * 1e8 * ($time - 0.3e-9))}]
    }
    set edges [measure::crossings $times $values 0.9 fall]
    list [llength $edges] [near [lindex $edges 0] 5.3e-9 1e-12] [near [lindex $edges 1] 15.3e-9 1e-12]
} -result {2 1 1}

test crossings-edge-name {an unknown edge name fails} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {edge must be*}

test duty-30 {a 30 % pulse reads 30 %, not its complement} -body {
    lassign [squareWave 1e-9 0.3e-9 0.1e-9 0.02e-9 10e-9 1e-12] times values
    set duty [measure::dutyPct [measure::crossings $times $values 0.9 rise] [measure::crossings $times $values 0.9 fall]]
    near $duty 30.0 0.2
} -result 1

test duty-swapped {falls taken as rises read 70 %} -body {
    lassign [squareWave 1e-9 0.3e-9 0.1e-9 0.02e-9 10e-9 1e-12] times values
    set duty [measure::dutyPct [measure::crossings $times $values 0.9 fall] [measure::crossings $times $values 0.9 rise]]
    near $duty 70.0 0.2
} -result 1

test duty-empty {a duty cycle of no edges fails} -body {
    measure::dutyPct {} {}
} -returnCodes error -match glob -result {duty cycle needs*}

test lag-quarter {Q a quarter period after I reads 90 degrees} -body {
    set period 312.5e-12
    set iEdges {}
    set qEdges {}
    for {set index 0} {$index < 20} {incr index} {
        lappend iEdges [expr {$index * $period}]
        lappend qEdges [expr {($index + 0.25) * $period}]
    }
    near [measure::lagDeg $iEdges $qEdges] 90.0 1e-6
} -result 1

test lag-leading {Q a quarter period before I reads 270 degrees} -body {
    set period 312.5e-12
    set iEdges {}
    set qEdges {}
    for {set index 0} {$index < 20} {incr index} {
        lappend iEdges [expr {$index * $period}]
        lappend qEdges [expr {($index - 0.25) * $period}]
    }
    near [measure::lagDeg $iEdges $qEdges] 270.0 1e-6
} -result 1

test phase-sign {a late feedback edge gives a positive error, an early one a negative error} -body {
    set late [measure::phaseErrors {10e-9 20e-9} {11e-9 21e-9} 10e-9]
    set early [measure::phaseErrors {10e-9 20e-9} {9e-9 19e-9} 10e-9]
    list [near [lindex $late 0 1] 1e-9 1e-15] [near [lindex $early 1 1] -1e-9 1e-15]
} -result {1 1}

# Build reference and feedback edges for the lock rule
proc lockEdges {count period feedbackPeriod errorAt} {
    set references {}
    set feedbacks {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend references [expr {$index * $period}]
        lappend feedbacks [expr {$index * $feedbackPeriod + [$errorAt $index]}]
    }
    return [list $references $feedbacks]
}
proc settling {index} { expr {1e-9 * exp(-$index / 10.0)} }
proc steady {index} { expr {20e-12} }

test lock-settled {a decaying phase error settles and locks} -body {
    lassign [lockEdges 150 10e-9 10e-9 settling] references feedbacks
    set result [measure::judgeLock $references $feedbacks 10e-9 30 20e-12 100e-12 20e-12]
    list [dict get $result locked] [expr {[dict get $result settle] > 0.3e-6 && [dict get $result settle] < 0.7e-6}]
} -result {1 1}

test lock-slipping {a feedback 0.2 % fast slips and is not locked} -body {
    lassign [lockEdges 150 10e-9 9.98e-9 steady] references feedbacks
    dict get [measure::judgeLock $references $feedbacks 10e-9 30 20e-12 100e-12 20e-12] locked
} -result 0

test lock-half-rate {a feedback at half the reference rate is not locked} -body {
    set references {}
    set feedbacks {}
    for {set index 1} {$index <= 150} {incr index} {
        lappend references [expr {$index * 10e-9}]
        if {$index % 2 == 0} { lappend feedbacks [expr {$index * 10e-9}] }
    }
    dict get [measure::judgeLock $references $feedbacks 10e-9 30 20e-12 100e-12 20e-12] locked
} -result 0

test lock-static {a steady error of 300 ps is not locked} -body {
    proc offset {index} { expr {300e-12} }
    lassign [lockEdges 150 10e-9 10e-9 offset] references feedbacks
    dict get [measure::judgeLock $references $feedbacks 10e-9 30 20e-12 100e-12 20e-12] locked
} -result 0

test lock-worst-period {the worst feedback period is found first or last in the window} -body {
    set references {}
    for {set index 1} {$index <= 60} {incr index} { lappend references [expr {$index * 10e-9}] }
    set early $references
    set late $references
    lset early end-24 [expr {[lindex $early end-24] + 40e-12}]
    lset late end-1 [expr {[lindex $late end-1] + 40e-12}]
    set first [measure::judgeLock $references $early 10e-9 25 100e-12 100e-12 20e-12]
    set last [measure::judgeLock $references $late 10e-9 25 100e-12 100e-12 20e-12]
    list [dict get $first locked] [dict get $last locked] \
        [near [dict get $first period_error] 40e-12 1e-15] [near [dict get $last period_error] 40e-12 1e-15]
} -result {0 0 1 1}

test lock-short {too few edges fail} -body {
    measure::judgeLock {1e-8 2e-8} {1e-8 2e-8} 10e-9 30 20e-12 100e-12 20e-12
} -returnCodes error -match glob -result {lock needs*}

test table-missing {a missing waveform file fails} -body {
    measure::readTable /nonexistent/loop.txt
} -returnCodes error -match glob -result {no waveform file*}

test table-garbled {a garbled waveform line fails} -body {
    set path [makeFile "time v(ref)\n0 0\n1e-9 0.5\n2e-9 nan(ind)\n" garbled.txt]
    measure::readTable $path
} -returnCodes error -match glob -result {*is not a number}

test table-short-line {a line with a missing field fails} -body {
    set path [makeFile "time v(ref) v(fb)\n0 0 0\n1e-9 0.5\n2e-9 1 1\n" short.txt]
    measure::readTable $path
} -returnCodes error -match glob -result {*has 2 fields, not 3}

test table-read {a good waveform file reads back by name} -body {
    set path [makeFile "time v(ref)\n0 0\n1e-9 0.5\n2e-9 1.8\n" good.txt]
    set table [measure::readTable $path]
    list [measure::column $table time] [measure::column $table v(ref)]
} -result {{0 1e-9 2e-9} {0 0.5 1.8}}

test sample-linear {samples between points are interpolated} -body {
    measure::sampleAt {0 1 2 3} {0.0 10.0 20.0 10.0} {0.5 2.5 3}
} -result {5.0 15.0 10.0}

test sample-outside {a time outside the waveform fails} -body {
    measure::sampleAt {0 1 2} {0 1 2} {2.5}
} -returnCodes error -match glob -result {*outside the waveform}

test average-ramp {a ramp from 0 to 2 averages 1, and a window of its second half 1.5} -body {
    list [measure::average {0 1 2} {0.0 1.0 2.0} 0 2] [measure::average {0 1 2} {0.0 1.0 2.0} 1 2]
} -result {1.0 1.5}

test average-inside {a window inside one sample interval is interpolated} -body {
    measure::average {0 10} {0.0 10.0} 2 4
} -result 3.0

test average-outside {a window past the waveform fails} -body {
    measure::average {0 1} {0.0 1.0} 0 2
} -returnCodes error -match glob -result {*outside the waveform}

test counts-divide {32 fast edges in each slow period are counted, not 16 or 64} -body {
    set fast {}
    for {set index 0} {$index < 96} {incr index} { lappend fast [expr {$index * 0.3125e-9 + 0.1e-9}] }
    measure::countsBetween {0 10e-9 20e-9 30e-9} $fast
} -result {32 32 32}

test counts-short {counting with one slow edge fails} -body {
    measure::countsBetween {0} {1 2 3}
} -returnCodes error -match glob -result {counting needs*}

test counts-unequal {a short period then a long one, and the reverse, are counted apart} -body {
    set fast {}
    for {set index 0} {$index < 63} {incr index} { lappend fast [expr {$index * 0.3125e-9 + 0.1e-9}] }
    set early [measure::countsBetween [list 0 [expr {31 * 0.3125e-9}] [expr {63 * 0.3125e-9}]] $fast]
    set late [measure::countsBetween [list 0 [expr {33 * 0.3125e-9}] [expr {63 * 0.3125e-9}]] $fast]
    list $early $late
} -result {{31 32} {33 30}}

test correction-shrinks {a late error that decays to under half of the first shrinks} -body {
    set errors {}
    foreach value {300e-12 250e-12 200e-12 160e-12 120e-12 90e-12} { lappend errors [list 0 $value] }
    dict get [measure::correction $errors] shrinks
} -result 1

test correction-slow {an error that keeps more than half of the first does not shrink} -body {
    set errors {}
    foreach value {300e-12 280e-12 260e-12 240e-12 220e-12 200e-12} { lappend errors [list 0 $value] }
    dict get [measure::correction $errors] shrinks
} -result 0

test correction-grows {an error that grows, or crosses far past zero, does not shrink} -body {
    set growing {}
    foreach value {100e-12 150e-12 200e-12 260e-12} { lappend growing [list 0 $value] }
    set crossing {}
    foreach value {100e-12 -50e-12 -150e-12 -200e-12} { lappend crossing [list 0 $value] }
    list [dict get [measure::correction $growing] shrinks] [dict get [measure::correction $crossing] shrinks]
} -result {0 0}

test correction-early {an early error that decays towards zero shrinks too} -body {
    set errors {}
    foreach value {-300e-12 -200e-12 -120e-12 -80e-12 -60e-12} { lappend errors [list 0 $value] }
    dict get [measure::correction $errors] shrinks
} -result 1

test correction-lock {errors are judged from the lock phase, not from zero} -body {
    set errors {}
    foreach value {350e-12 200e-12 100e-12 -10e-12 -40e-12 -45e-12 -50e-12} { lappend errors [list 0 $value] }
    set toLock [measure::correction $errors -50e-12]
    set stalled {}
    foreach value {300e-12 250e-12 200e-12 170e-12 150e-12 140e-12 130e-12} { lappend stalled [list 0 $value] }
    list [dict get $toLock shrinks] [format %.0f [expr {[dict get $toLock first] * 1e12}]] \
        [dict get [measure::correction $stalled -50e-12] shrinks] [dict get [measure::correction $stalled] shrinks]
} -result {1 400 0 1}

test correction-short {three errors are too few} -body {
    measure::correction {{0 1e-10} {0 1e-10} {0 1e-10}}
} -returnCodes error -match glob -result {*at least four*}

test figure-read {a printed figure is read by its whole name} -body {
    set log "kvco_band15 = 99\nkvco = 1.25e+08\nkvco_mhz = 125\n"
    list [measure::figure $log kvco] [measure::figure $log kvco_mhz]
} -result {1.25e+08 125}

test figure-missing {a figure that is not printed, or not a number, fails} -body {
    list [catch {measure::figure "kvco = \n" kvco}] [catch {measure::figure "icp = 300\n" kvco}] \
        [catch {measure::figure "kvco = nan\n" kvco}]
} -result {1 1 1}

test points-read {band points read back in volts and hertz} -body {
    measure::bandPoints "Circuit\npoint 0: vctrl_v = 0.75 f_ghz = 3.15\npoint 1: vctrl_v = 0.9 f_ghz = 3.2\n"
} -result {{0.75 3150000000.0} {0.9 3200000000.0}}

test points-garbled {a point that read no frequency, a garbled line or no points fail} -body {
    list [catch {measure::bandPoints "point 0: vctrl_v = 0.75 f_ghz = 0\n"}] \
        [catch {measure::bandPoints "point 0: vctrl_v = 0.75 f_ghz =\n"}] \
        [catch {measure::bandPoints "point 1: vctrl_v = 0.75 f_ghz = 3.1\n"}] \
        [catch {measure::bandPoints "nothing\n"}]
} -result {1 1 1 1}

test fit-quadratic {a quadratic through four points comes back exactly} -body {
    set points {}
    foreach x {0.7 0.8 1.0 1.1} { lappend points [list $x [expr {3.2e9 + 1.25e8 * ($x - 0.9) - 4e7 * ($x - 0.9) ** 2}]] }
    lassign [measure::polyFit $points 0.9 2] a0 a1 a2
    list [near $a0 3.2e9 1] [near $a1 1.25e8 1] [near $a2 -4e7 1]
} -result {1 1 1}

test fit-slope-solve {the slope and the level crossing of a fit are found, and a level out of reach fails} -body {
    set coefficients {3.2e9 1.25e8 -4e7}
    set slope [measure::polySlope $coefficients 0.9 1.0]
    set level [measure::polySolve $coefficients 0.9 3.2121e9 0.45 1.35]
    list [near $slope 1.17e8 1] [near $level 1.0 1e-6] \
        [catch {measure::polySolve $coefficients 0.9 3.5e9 0.45 1.35}]
} -result {1 1 1}

test fit-short {too few points for the degree fail} -body {
    measure::polyFit {{0 1} {1 2}} 0 2
} -returnCodes error -match glob -result {*needs 3 points*}

test coverage-worst-first {the least overlap is found at the start of the order} -body {
    set table {0 {3.00e9 3.10e9} 1 {3.095e9 3.20e9} 2 {3.15e9 3.25e9}}
    set cover [measure::coverage $table]
    list [expr {[dict get $cover low] / 1e9}] [expr {[dict get $cover high] / 1e9}] [expr {round([dict get $cover overlap] / 1e6)}] [dict get $cover pair]
} -result {3.0 3.25 5 {0 1}}

test coverage-worst-last {the least overlap is found at the end of the order, and a gap is negative} -body {
    set table {0 {3.00e9 3.10e9} 1 {3.05e9 3.15e9} 2 {3.16e9 3.25e9}}
    set cover [measure::coverage $table]
    list [expr {round([dict get $cover overlap] / 1e6)}] [dict get $cover pair]
} -result {-10 {1 2}}

test coverage-order {bands out of code order are taken in frequency order} -body {
    set table {0 {3.10e9 3.20e9} 1 {3.00e9 3.11e9}}
    dict get [measure::coverage $table] pair
} -result {1 0}

test coverage-garbled {a band whose high end is below its low end fails} -body {
    measure::coverage {0 {3.1e9 3.0e9} 1 {3.0e9 3.2e9}}
} -returnCodes error -match glob -result {band 0*}

test partial-held {a second mode that holds everywhere is judged in full} -body {
    set reference {0 {3.00e9 3.10e9} 1 {3.05e9 3.15e9} 2 {3.12e9 3.25e9}}
    set other {0 {2.90e9 3.00e9} 1 {2.96e9 3.04e9} 2 {3.02e9 3.15e9}}
    set cover [measure::partialCoverage $reference $other]
    list [expr {[dict get $cover low] / 1e9}] [expr {[dict get $cover high] / 1e9}] \
        [expr {round([dict get $cover overlap] / 1e6)}] [dict get $cover pairs]
} -result {2.9 3.15 20 2}

test partial-gap {a band that does not hold ends no pair, and the ends count only where held} -body {
    set reference {0 {3.00e9 3.10e9} 1 {3.05e9 3.15e9} 2 {3.12e9 3.25e9} 3 {3.20e9 3.30e9}}
    set other {1 {2.95e9 3.05e9} 2 {3.02e9 3.15e9} 3 {3.10e9 3.20e9}}
    set cover [measure::partialCoverage $reference $other]
    list [dict exists $cover low] [expr {[dict get $cover high] / 1e9}] \
        [expr {round([dict get $cover overlap] / 1e6)}] [dict get $cover pairs]
} -result {0 3.2 30 2}

test partial-none {a second mode that never holds gives no figure} -body {
    set cover [measure::partialCoverage {0 {3.0e9 3.1e9} 1 {3.05e9 3.15e9}} {}]
    list [dict keys $cover] [dict get $cover pairs]
} -result {pairs 0}

test worse-coverage-first {the first mode's worse figures are kept} -body {
    set first {low 2.95e9 high 3.40e9 overlap 2e6}
    set second {low 2.90e9 high 3.50e9 overlap 5e6 pairs 30}
    set worst [measure::worseCoverage $first $second]
    list [dict get $worst low] [dict get $worst high] [dict get $worst overlap]
} -result {2.95e9 3.40e9 2e6}

test worse-coverage-second {the second mode's worse figures are kept} -body {
    set first {low 2.90e9 high 3.50e9 overlap 5e6}
    set second {low 2.95e9 high 3.40e9 overlap 2e6 pairs 30}
    set worst [measure::worseCoverage $first $second]
    list [dict get $worst low] [dict get $worst high] [dict get $worst overlap]
} -result {2.95e9 3.40e9 2e6}

test worse-coverage-mixed {each figure is picked on its own, and a negative overlap is the worse} -body {
    set worst [measure::worseCoverage {low 2.95e9 high 3.50e9 overlap -1e6} {low 2.90e9 high 3.40e9 overlap 3e6}]
    list [dict get $worst low] [dict get $worst high] [dict get $worst overlap]
} -result {2.95e9 3.40e9 -1e6}

test worse-coverage-partial {a figure the second mode lacks is the first mode's} -body {
    set worst [measure::worseCoverage {low 2.90e9 high 3.50e9 overlap 5e6} {high 3.45e9 pairs 0}]
    list [dict get $worst low] [dict get $worst high] [dict get $worst overlap]
} -result {2.90e9 3.45e9 5e6}

test worse-coverage-missing {a first mode without a figure fails} -body {
    measure::worseCoverage {low 2.90e9 high 3.50e9} {low 2.95e9 high 3.40e9 overlap 2e6}
} -returnCodes error -match glob -result {*has no overlap}

test reset-width-order {the narrower pulse is taken, UP or DN} -body {
    list [measure::resetWidthPs "up_width_ps = 212.5\ndn_width_ps = 230.1\n"] \
        [measure::resetWidthPs "up_width_ps = 230.1\ndn_width_ps = 212.5\n"]
} -result {212.5 212.5}

test reset-width-missing {a missing pulse width fails} -body {
    measure::resetWidthPs "up_width_ps = 212.5\n"
} -returnCodes error -match glob -result {*no dn_width_ps}

cleanupTests
