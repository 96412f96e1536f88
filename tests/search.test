# Tests of the band search as the logic runs it

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts search.tcl]

# Bands 20 MHz apart from a lowest band at the given frequency
proc linearBands {lowest} {
    return [list apply [list {band args} "expr {$lowest + 20e6 * \$band}"]]
}

test count-target {3.2 GHz counts 256 in 32 cycles and 1024 in 128} -body {
    list [search::count 3.2e9 32] [search::count 3.2e9 128] [search::count 3.19e9 32]
} -result {256 1024 255}

test search-between {a target 8 MHz above band 13 keeps band 13, and 12 MHz above keeps band 14} -body {
    set low [dict get [search::run [linearBands [expr {3.2e9 - 13 * 20e6 - 8e6}]]] band]
    set high [dict get [search::run [linearBands [expr {3.2e9 - 13 * 20e6 - 12e6}]]] band]
    list $low $high
} -result {13 14}

test search-visits {the search visits band 16 first and counts both codes of the check} -body {
    set found [search::run [linearBands [expr {3.2e9 - 13 * 20e6 - 8e6}]]]
    lsort -integer [dict keys [dict get $found visited]]
} -result {8 12 13 14 16}

test search-band-zero {a target below band 0 ends on band 0, which is counted} -body {
    set found [search::run [linearBands 3.25e9]]
    list [dict get $found band] [dict exists [dict get $found visited] 0] [dict exists [dict get $found visited] 1]
} -result {0 1 1}

test search-band-31 {a target above band 31 ends on band 31 and counts band 30} -body {
    set found [search::run [linearBands 2.5e9]]
    list [dict get $found band] [dict exists [dict get $found visited] 30]
} -result {31 1}

# Measure a list of bands at once, counting the rounds
proc batchOf {frequencyOf} {
    return [list apply [list {frequencyOf bands} {
        incr ::batches
        lappend ::batchSizes [llength $bands]
        set values [dict create]
        foreach band $bands {
            lappend ::measuredBands $band
            dict set values $band [{*}$frequencyOf $band 0]
        }
        return $values
    }] $frequencyOf]
}

# Bands of unequal spacing, closer at the high end as 1/sqrt(C) gives
proc curvedBands {offset} {
    return [list apply [list {band args} "expr {1e9 / sqrt(0.1240 - 0.00165 * \$band) - $offset}"]]
}

test search-ahead-same {the search two bands at a time keeps the band of the search one at a time} -body {
    set differences 0
    foreach lowest {2.5e9 2.8e9 2.87e9 2.88e9 2.9e9 2.95e9 3.0e9 3.1e9 3.25e9} {
        set bands [linearBands $lowest]
        if {[dict get [search::run $bands] band] != [dict get [search::runAhead [batchOf $bands] 2] band]} { incr differences }
    }
    foreach offset {-50e6 0 30e6 100e6 200e6 400e6} {
        set bands [curvedBands $offset]
        if {[dict get [search::run $bands] band] != [dict get [search::runAhead [batchOf $bands] 2] band]} { incr differences }
    }
    set differences
} -result 0

test search-ahead-rounds {two bands at a time take at most four rounds where the search one at a time takes six visits} -body {
    set ::batches 0
    set bands [linearBands [expr {3.2e9 - 13 * 20e6 - 8e6}]]
    set found [search::runAhead [batchOf $bands] 2]
    list [dict get $found band] [expr {$::batches <= 4}]
} -result {13 1}

test search-threshold {a count passes its target at 3.2125 GHz over 32 cycles and 3.203125 GHz over 128} -body {
    list [search::threshold 32] [search::threshold 128] \
        [search::count [expr {[search::threshold 32] - 1e3}] 32] [search::count [search::threshold 32] 32]
} -result {3212500000.0 3203125000.0 256 257}

test search-decided {a band far from the threshold for its distance is decided, a near one is not, and the check never is} -body {
    set measured [dict create 16 3.1827e9]
    list [search::decided $measured 24 32] [search::decided $measured 18 128] \
        [search::decided $measured 24 0] [search::decided {} 24 32]
} -result {1 0 0 0}

test search-ahead-decided {bands decided by prediction are not measured, and the kept band and its neighbour are} -body {
    set ::measuredBands {}
    set bands [list apply {{band args} {
        expr {3.1827e9 + 17.15e6 * ($band - 16)}
    }}]
    set found [search::runAhead [batchOf $bands] 2]
    list [dict get $found band] [lsort -integer $::measuredBands] [dict get $found decided] \
        [expr {[lindex [dict get $found checked] 1] in $::measuredBands}]
} -result {17 {16 17 18} {20 24} 1}

test search-ahead-first-alone {the first round measures band 16 alone, later rounds two bands} -body {
    set ::measuredBands {}
    set ::batchSizes {}
    search::runAhead [batchOf [linearBands 2.9e9]] 2
    list [lindex $::measuredBands 0] [lindex $::batchSizes 0] [lindex $::batchSizes 1]
} -result {16 1 2}

cleanupTests
