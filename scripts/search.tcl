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

# Run the search with a procedure that returns the oscillator's frequency at a band
# Returns a dict: band, the visited bands and their frequencies, and the final count.
proc search::run {frequencyOf} {
    variable stepCycles
    variable checkCycles
    set code 0
    set visited [dict create]
    foreach bit {4 3 2 1 0} cycles $stepCycles {
        set trial [expr {$code | (1 << $bit)}]
        if {![dict exists $visited $trial]} {
            dict set visited $trial [{*}$frequencyOf $trial]
        }
        if {[count [dict get $visited $trial] $cycles] <= [target $cycles]} {
            set code $trial
        }
    }

    # Count the final code, then its neighbour on the side of the target, and keep the closer
    if {![dict exists $visited $code]} {
        dict set visited $code [{*}$frequencyOf $code]
    }
    set goal [target $checkCycles]
    set below [expr {[count [dict get $visited $code] $checkCycles] < $goal}]
    set neighbour [expr {$code == 0 || ($below && $code != 31) ? $code + 1 : $code - 1}]
    if {![dict exists $visited $neighbour]} {
        dict set visited $neighbour [{*}$frequencyOf $neighbour]
    }
    set own [expr {abs([count [dict get $visited $code] $checkCycles] - $goal)}]
    set other [expr {abs([count [dict get $visited $neighbour] $checkCycles] - $goal)}]
    set band [expr {$other < $own ? $neighbour : $code}]
    return [dict create band $band visited $visited checked [list $code $neighbour] \
                final_count [count [dict get $visited $band] $checkCycles]]
}

# Frequency of a band from the bands measured so far
# Two measured bands give the secant through the nearest pair; one gives a
# line of the nominal spacing through it; none puts 3.2 GHz at band 16.
proc search::predict {measured band} {
    variable nominalSpacing
    set bands [lsort -integer [dict keys $measured]]
    if {[llength $bands] == 0} {
        return [expr {3.2e9 + ($band - 16) * $nominalSpacing}]
    }
    if {[llength $bands] == 1} {
        set known [lindex $bands 0]
        return [expr {[dict get $measured $known] + ($band - $known) * $nominalSpacing}]
    }
    set nearest [lsort -integer -command [list apply {{band a b} {
        expr {abs($a - $band) - abs($b - $band)}
    }} $band] $bands]
    lassign [lsort -integer [lrange $nearest 0 1]] low high
    set fLow [dict get $measured $low]
    set fHigh [dict get $measured $high]
    return [expr {$fLow + ($band - $low) * ($fHigh - $fLow) / ($high - $low)}]
}

# The search with several bands measured at once
# Each round walks the search on the measured frequencies, predicting the rest,
# and measures the first bands of that walk that are not measured yet. The band
# kept is the one that the walk on measured frequencies alone gives, so it is the
# band of search::run; bands measured ahead of the walk only cost time.
# frequenciesOf takes a list of bands and returns a dict band -> frequency.
proc search::runAhead {frequenciesOf width} {
    variable walkMeasured
    variable walkMissing
    set measured [dict create]
    for {set round 0} {$round < 32} {incr round} {
        set walkMeasured $measured
        set walkMissing {}
        set found [run [list apply {{band} {
            upvar #0 search::walkMeasured measured search::walkMissing missing
            if {[dict exists $measured $band]} { return [dict get $measured $band] }
            if {$band ni $missing} { lappend missing $band }
            return [search::predict $measured $band]
        }}]]
        if {![llength $walkMissing]} {
            dict set found rounds $round
            dict set found visited $measured
            return $found
        }
        set batch [lrange $walkMissing 0 [expr {$width - 1}]]
        set measured [dict merge $measured [{*}$frequenciesOf $batch]]
    }
    error "the search did not settle in 32 rounds"
}
