# Tests of the trim bench's band prediction

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts trim.tcl]

# Bank table of evenly spaced bands: band 31 smallest, each band below adds step fF
proc evenBands {step} {
    set bands [dict create]
    for {set band 0} {$band < 32} {incr band} { dict set bands $band [expr {(31 - $band) * $step}] }
    return $bands
}

# Band 31 at 3.4951 GHz on a 1 nH coil, with the tank's differential capacitance in fF
set inductance 1e-9
set bands [evenBands 20.0]

test predict-share-one {with the whole change the band whose frequency lies nearest the target is chosen} -body {
    lassign [trim::predictBand $bands 31 3.4951e9 $inductance 3.2e9] band predicted
    set tank [expr {1e15 / (pow(2 * acos(-1) * 3.4951e9, 2) * $inductance)}]
    set frequency [expr {1.0 / (2 * acos(-1) * sqrt($inductance * ($tank + (31 - $band) * 20.0) * 1e-15))}]
    list $band [expr {abs($predicted - $frequency) < 1}]
} -result {11 1}

test predict-share-lower {a smaller share of the bank's change predicts every band higher and keeps a band further down} -body {
    lassign [trim::predictBand $bands 31 3.4951e9 $inductance 3.2e9] whole
    lassign [trim::predictBand $bands 31 3.4951e9 $inductance 3.2e9 0.9] shared predicted
    list [expr {$shared < $whole}] [expr {abs($predicted - 3.2e9) < 20e6}]
} -result {1 1}

test predict-share-own-band {the run's own band is predicted at the run's frequency whatever the share} -body {
    lassign [trim::predictBand $bands 31 3.2e9 $inductance 3.2e9 0.953] band predicted
    list $band [format %.0f $predicted]
} -result {31 3200000000}

cleanupTests
