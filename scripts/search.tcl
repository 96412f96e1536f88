# Band search as the control logic runs it

namespace eval search {
    variable referencePeriod 10e-9

    # Counting cycles of the five binary steps, bit 4 first, and of the check
    variable stepCycles {32 32 32 128 128}
    variable checkCycles 128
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
    return [dict create band $band visited $visited \
                final_count [count [dict get $visited $band] $checkCycles]]
}
