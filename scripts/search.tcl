# Band search as the control logic runs it

namespace eval search {
    variable referencePeriod 10e-9

    # Counting cycles of the five binary steps, bit 4 first, and of the check
    variable stepCycles {32 32 32 128 128}
    variable checkCycles 128

    # Band spacing assumed before two bands are measured
    variable nominalSpacing 19e6
}

# Phase counts of the Johnson divider over a window of reference cycles
# One count is one 800 MHz cycle, a quarter of the oscillator's.
proc search::count {frequency cycles} {
    variable referencePeriod
    return [expr {int(floor($frequency / 4.0 * $cycles * $referencePeriod))}]
}

proc search::target {cycles} {
    return [expr {8 * $cycles}]
}

# Frequency at which a count over `cycles` reference cycles passes the target
# A band is kept by a step when its count is at most the target, that is below this frequency.
proc search::threshold {cycles} {
    variable referencePeriod
    return [expr {([target $cycles] + 1) * 4.0 / ($cycles * $referencePeriod)}]
}

# Run the search with a procedure that returns the oscillator's frequency at a band
# frequencyOf takes the band and the cycles of the count that decides it; the
# final code and its neighbour, which the check counts and compares, are asked
# for with 0 cycles, so that a caller measures them whatever it predicts.
# Returns a dict: band, the visited bands and their frequencies, and the final count.
proc search::run {frequencyOf} {
    variable stepCycles
    variable checkCycles
    set code 0
    set visited [dict create]
    foreach bit {4 3 2 1 0} cycles $stepCycles {
        set trial [expr {$code | (1 << $bit)}]
        if {![dict exists $visited $trial]} {
            dict set visited $trial [{*}$frequencyOf $trial $cycles]
        }
        if {[count [dict get $visited $trial] $cycles] <= [target $cycles]} {
            set code $trial
        }
    }

    # Count the final code, then its neighbour on the side of the target, and keep the closer
    dict set visited $code [{*}$frequencyOf $code 0]
    set goal [target $checkCycles]
    set below [expr {[count [dict get $visited $code] $checkCycles] < $goal}]
    set neighbour [expr {$code == 0 || ($below && $code != 31) ? $code + 1 : $code - 1}]
    dict set visited $neighbour [{*}$frequencyOf $neighbour 0]
    set own [expr {abs([count [dict get $visited $code] $checkCycles] - $goal)}]
    set other [expr {abs([count [dict get $visited $neighbour] $checkCycles] - $goal)}]
    set band [expr {$other < $own ? $neighbour : $code}]
    return [dict create band $band visited $visited checked [list $code $neighbour] \
                final_count [count [dict get $visited $band] $checkCycles]]
}

# Frequency of a band from the bands measured so far, and the spacing a band used
# Two measured bands give the secant through the nearest pair; one gives a
# line of the nominal spacing through it; none puts 3.2 GHz at band 16.
proc search::predictLine {measured band} {
    variable nominalSpacing
    set bands [lsort -integer [dict keys $measured]]
    if {[llength $bands] == 0} {
        return [list [expr {3.2e9 + ($band - 16) * $nominalSpacing}] $nominalSpacing]
    }
    if {[llength $bands] == 1} {
        set known [lindex $bands 0]
        return [list [expr {[dict get $measured $known] + ($band - $known) * $nominalSpacing}] $nominalSpacing]
    }
    set nearest [lsort -integer -command [list apply {{band a b} {
        expr {abs($a - $band) - abs($b - $band)}
    }} $band] $bands]
    lassign [lsort -integer [lrange $nearest 0 1]] low high
    set fLow [dict get $measured $low]
    set fHigh [dict get $measured $high]
    set spacing [expr {($fHigh - $fLow) / ($high - $low)}]
    return [list [expr {$fLow + ($band - $low) * $spacing}] $spacing]
}

proc search::predict {measured band} {
    return [lindex [predictLine $measured $band] 0]
}

# Whether a step's decision at a band follows from the measured bands alone
# It does where the prediction lies more than half a band's spacing, for each
# band of distance from the nearest measured band, beyond the threshold of the
# step's count. With no band measured nothing is decided.
proc search::decided {measured band cycles} {
    if {$cycles == 0 || [dict size $measured] == 0} { return 0 }
    lassign [predictLine $measured $band] frequency spacing
    set distance [tcl::mathfunc::min {*}[lmap known [dict keys $measured] {expr {abs($known - $band)}}]]
    return [expr {abs($frequency - [threshold $cycles]) > 0.5 * abs($spacing) * $distance}]
}

# The search with several bands measured at once
# Each round walks the search on the measured frequencies, predicting the rest,
# and measures the first bands of that walk that are neither measured nor
# decided by prediction (search::decided). The final code and its neighbour are
# always measured, and the band kept is the one that the walk on those gives.
# The first round measures one band, the first step's, because with nothing
# measured every later band of the walk is a guess.
# frequenciesOf takes a list of bands and returns a dict band -> frequency.
proc search::runAhead {frequenciesOf width} {
    variable walkMeasured
    variable walkMissing
    variable walkDecided
    set measured [dict create]
    for {set round 0} {$round < 32} {incr round} {
        set walkMeasured $measured
        set walkMissing {}
        set walkDecided {}
        set found [run [list apply {{band cycles} {
            upvar #0 search::walkMeasured measured search::walkMissing missing search::walkDecided decided
            if {[dict exists $measured $band]} { return [dict get $measured $band] }
            if {[search::decided $measured $band $cycles]} {
                if {$band ni $decided} { lappend decided $band }
            } elseif {$band ni $missing} {
                lappend missing $band
            }
            return [search::predict $measured $band]
        }}]]
        if {![llength $walkMissing]} {
            dict set found rounds $round
            dict set found visited $measured
            dict set found decided [lsort -integer $walkDecided]
            return $found
        }
        set batch [lrange $walkMissing 0 [expr {[dict size $measured] ? $width - 1 : 0}]]
        set measured [dict merge $measured [{*}$frequenciesOf $batch]]
    }
    error "the search did not settle in 32 rounds"
}
