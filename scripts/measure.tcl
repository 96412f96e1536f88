# Waveform measurements

namespace eval measure {}

# Read an ngspice wrdata file written with wr_singlescale and wr_vecnames
proc measure::readTable {path} {
    if {![file exists $path]} {
        error "no waveform file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        error "$path holds no samples"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set count [llength $names]
    if {$count < 2} {
        error "$path has no vector names on its first line"
    }
    foreach name $names { set columns($name) {} }
    set number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "$path line $row has [llength $fields] fields, not $count"
        }
        foreach name $names field $fields {
            if {![regexp $number $field]} {
                error "$path line $row: '$field' is not a number"
            }
            lappend columns($name) $field
        }
    }
    set table [dict create]
    foreach name $names { dict set table $name $columns($name) }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "no vector $name in the waveform (has: [dict keys $table])"
    }
    return [dict get $table $name]
}

# Times where values cross level on the given edge, by linear interpolation
proc measure::crossings {times values level edge} {
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall, not $edge"
    }
    set result {}
    set previousTime [lindex $times 0]
    set previousValue [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set up [expr {$previousValue < $level && $value >= $level}]
        set down [expr {$previousValue > $level && $value <= $level}]
        if {($edge eq "rise" && $up) || ($edge eq "fall" && $down)} {
            set fraction [expr {($level - $previousValue) / double($value - $previousValue)}]
            lappend result [expr {$previousTime + $fraction * ($time - $previousTime)}]
        }
        set previousTime $time
        set previousValue $value
    }
    return $result
}

proc measure::within {edges from to} {
    set result {}
    foreach edge $edges {
        if {$edge >= $from && $edge <= $to} { lappend result $edge }
    }
    return $result
}

proc measure::mean {values} {
    if {[llength $values] == 0} {
        error "mean of no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc measure::differences {edges} {
    set result {}
    foreach first [lrange $edges 0 end-1] second [lrange $edges 1 end] {
        lappend result [expr {$second - $first}]
    }
    return $result
}

# Position of the first later edge within each period of the leading edges, as a share
proc measure::shares {leading later} {
    set result {}
    foreach first [lrange $leading 0 end-1] second [lrange $leading 1 end] {
        foreach edge $later {
            if {$edge >= $first && $edge < $second} {
                lappend result [expr {($edge - $first) / ($second - $first)}]
                break
            }
        }
    }
    return $result
}

# Duty cycle in percent from rising and falling edges
proc measure::dutyPct {rises falls} {
    if {[llength $rises] < 2 || [llength $falls] < 1} {
        error "duty cycle needs two rising edges and a falling edge"
    }
    set highs [shares $rises $falls]
    if {[llength $highs] == 0} {
        error "no falling edge lies between two rising edges"
    }
    return [expr {100.0 * [mean $highs]}]
}

# Mean delay of each lagging edge after its leading edge, in degrees of the period
proc measure::lagDeg {leading lagging} {
    if {[llength $leading] < 2 || [llength $lagging] < 1} {
        error "phase needs two leading edges and a lagging edge"
    }
    set phases [shares $leading $lagging]
    if {[llength $phases] == 0} {
        error "no lagging edge lies between two leading edges"
    }
    return [expr {360.0 * [mean $phases]}]
}

# Phase error of each reference edge: the nearest feedback edge less the reference edge
proc measure::phaseErrors {references feedbacks period} {
    set result {}
    foreach reference $references {
        set best {}
        foreach feedback $feedbacks {
            set error [expr {$feedback - $reference}]
            if {abs($error) <= $period / 2.0 && ($best eq {} || abs($error) < abs($best))} {
                set best $error
            }
        }
        if {$best ne {}} { lappend result [list $reference $best] }
    }
    return $result
}

# Lock rule
# The loop is locked when, over the last `window` reference cycles, every
# reference edge has a feedback edge, the phase error moves by at most
# `settleBand` peak to peak, its mean is within `staticLimit`, and every
# feedback period is within `periodTolerance` of the reference period.
proc measure::judgeLock {references feedbacks period window settleBand staticLimit periodTolerance} {
    if {[llength $references] < $window + 1 || [llength $feedbacks] < $window + 1} {
        error "lock needs more than $window reference and feedback edges"
    }
    set errors [phaseErrors $references $feedbacks $period]
    set last [lrange $references end-[expr {$window - 1}] end]
    set lastErrors {}
    foreach pair $errors {
        if {[lindex $pair 0] >= [lindex $last 0]} { lappend lastErrors [lindex $pair 1] }
    }
    set start [lindex $last 0]
    set feedbackPeriods [differences [within $feedbacks [expr {$start - $period}] [lindex $references end]]]
    set complete [expr {[llength $lastErrors] == $window}]
    if {[llength $lastErrors] == 0} {
        set lastErrors {0}
        set complete 0
    }
    set staticError [mean $lastErrors]
    set spread [expr {[tcl::mathfunc::max {*}$lastErrors] - [tcl::mathfunc::min {*}$lastErrors]}]
    set periodError 0.0
    foreach value $feedbackPeriods {
        set periodError [expr {max($periodError, abs($value - $period))}]
    }
    set locked [expr {$complete && $spread <= $settleBand && abs($staticError) <= $staticLimit
                      && [llength $feedbackPeriods] >= $window - 1 && $periodError <= $periodTolerance}]

    # Settling time: the first reference edge after which the error stays in band
    set settle [lindex $references 0]
    foreach pair $errors {
        if {abs([lindex $pair 1] - $staticError) > $settleBand / 2.0} {
            set settle [lindex $pair 0]
        }
    }
    return [dict create locked $locked static $staticError spread $spread \
                period_error $periodError settle $settle errors $errors]
}

# Values at the given times, by linear interpolation; times must rise
proc measure::sampleAt {times values at} {
    set result {}
    set index 0
    set last [expr {[llength $times] - 1}]
    foreach time $at {
        if {$time < [lindex $times 0] || $time > [lindex $times end]} {
            error "time $time lies outside the waveform"
        }
        while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] < $time} { incr index }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        lappend result [expr {$t1 == $t0 ? $v0 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
    }
    return $result
}

# Time average of a sampled waveform between two times, by the trapezoid rule
proc measure::average {times values from to} {
    if {$to <= $from} {
        error "average needs a window that ends after it starts"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "average window lies outside the waveform"
    }
    set area 0.0
    set previousTime {}
    foreach time $times value $values {
        if {$previousTime ne {}} {
            set start [expr {max($previousTime, $from)}]
            set stop [expr {min($time, $to)}]
            if {$stop > $start} {
                set slope [expr {($value - $previousValue) / double($time - $previousTime)}]
                set first [expr {$previousValue + $slope * ($start - $previousTime)}]
                set last [expr {$previousValue + $slope * ($stop - $previousTime)}]
                set area [expr {$area + 0.5 * ($first + $last) * ($stop - $start)}]
            }
        }
        set previousTime $time
        set previousValue $value
    }
    return [expr {$area / ($to - $from)}]
}

# Number of fast edges in each interval between consecutive slow edges
proc measure::countsBetween {slow fast} {
    if {[llength $slow] < 2} {
        error "counting needs two slow edges"
    }
    set result {}
    foreach first [lrange $slow 0 end-1] second [lrange $slow 1 end] {
        set count 0
        foreach edge $fast {
            if {$edge >= $first && $edge < $second} { incr count }
        }
        lappend result $count
    }
    return $result
}

# Least-squares polynomial through points {x y}, about x0, lowest power first
proc measure::polyFit {points x0 degree} {
    set size [expr {$degree + 1}]
    if {[llength $points] < $size} {
        error "a fit of degree $degree needs $size points, not [llength $points]"
    }

    # Build the normal equations
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column <= $size} {incr column} { set matrix($row,$column) 0.0 }
    }
    foreach point $points {
        lassign $point x y
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "fit point '$point' is not two numbers"
        }
        set u [expr {$x - $x0}]
        for {set row 0} {$row < $size} {incr row} {
            for {set column 0} {$column < $size} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) + $u ** ($row + $column)}]
            }
            set matrix($row,$size) [expr {$matrix($row,$size) + $y * $u ** $row}]
        }
    }

    # Solve by elimination with partial pivoting
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            if {abs($matrix($row,$pivot)) > abs($matrix($best,$pivot))} { set best $row }
        }
        if {abs($matrix($best,$pivot)) < 1e-300} {
            error "fit points do not fix a polynomial of degree $degree"
        }
        for {set column 0} {$column <= $size} {incr column} {
            set swap $matrix($pivot,$column)
            set matrix($pivot,$column) $matrix($best,$column)
            set matrix($best,$column) $swap
        }
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} continue
            set factor [expr {$matrix($row,$pivot) / $matrix($pivot,$pivot)}]
            for {set column $pivot} {$column <= $size} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) - $factor * $matrix($pivot,$column)}]
            }
        }
    }
    set result {}
    for {set row 0} {$row < $size} {incr row} {
        lappend result [expr {$matrix($row,$size) / $matrix($row,$row)}]
    }
    return $result
}

proc measure::polyValue {coefficients x0 x} {
    set value 0.0
    set power 0
    foreach coefficient $coefficients {
        set value [expr {$value + $coefficient * ($x - $x0) ** $power}]
        incr power
    }
    return $value
}

proc measure::polySlope {coefficients x0 x} {
    set value 0.0
    set power 0
    foreach coefficient $coefficients {
        if {$power > 0} {
            set value [expr {$value + $power * $coefficient * ($x - $x0) ** ($power - 1)}]
        }
        incr power
    }
    return $value
}

# Where a polynomial that rises through [low, high] reaches level, by bisection
proc measure::polySolve {coefficients x0 level low high} {
    set below [expr {[polyValue $coefficients $x0 $low] - $level}]
    set above [expr {[polyValue $coefficients $x0 $high] - $level}]
    if {$below > 0 || $above < 0} {
        error "the fit does not reach $level between $low and $high"
    }
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[polyValue $coefficients $x0 $middle] < $level} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Coverage of a band table: dict band -> {f at the window's low end, f at its high end}
# Overlap is taken between neighbours in the order of their centre frequency.
proc measure::coverage {table} {
    if {[dict size $table] < 2} {
        error "coverage needs at least two bands"
    }
    set centres {}
    dict for {band ends} $table {
        lassign $ends low high
        if {![string is double -strict $low] || ![string is double -strict $high] || $high <= $low} {
            error "band $band has no rising pair of frequencies: '$ends'"
        }
        lappend centres [list $band [expr {($low + $high) / 2.0}]]
    }
    set order {}
    foreach pair [lsort -real -index 1 $centres] { lappend order [lindex $pair 0] }
    set lowest {}
    set highest {}
    set overlap {}
    set worst {}
    foreach band $order {
        lassign [dict get $table $band] low high
        if {$lowest eq {} || $low < $lowest} { set lowest $low }
        if {$highest eq {} || $high > $highest} { set highest $high }
    }
    foreach lower [lrange $order 0 end-1] upper [lrange $order 1 end] {
        set gap [expr {[lindex [dict get $table $lower] 1] - [lindex [dict get $table $upper] 0]}]
        if {$overlap eq {} || $gap < $overlap} {
            set overlap $gap
            set worst [list $lower $upper]
        }
    }
    return [dict create low $lowest high $highest overlap $overlap pair $worst]
}

# Correction over a run started with a phase error: the error must shrink
# Errors are taken from the lock phase. It shrinks when the mean of the last
# three errors is at most half of the first error's size and has moved from the
# first towards the lock phase.
proc measure::correction {errors {lock 0.0}} {
    if {[llength $errors] < 4} {
        error "the correction needs at least four phase errors"
    }
    set first [expr {[lindex $errors 0 1] - $lock}]
    set last [expr {[lindex $errors end 1] - $lock}]
    set tail [expr {[mean [lmap pair [lrange $errors end-2 end] {lindex $pair 1}]] - $lock}]
    set shrinks [expr {abs($tail) <= 0.5 * abs($first) && ($first - $tail) * $first > 0}]
    return [dict create first $first last $last tail $tail shrinks $shrinks]
}

# One figure printed by a deck as "name = number"
proc measure::figure {log name} {
    set number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    if {![regexp -line "^\\s*$name\\s*=\\s*($number)\\s*$" $log - value]} {
        error "the deck printed no $name"
    }
    return $value
}

# Frequency points printed by the band deck as "point K: vctrl_v = V f_ghz = F"
# Returns a list of {vctrl f} in volts and hertz; a point that read no frequency fails.
proc measure::bandPoints {log} {
    set points {}
    set expected 0
    foreach line [split $log \n] {
        if {![string match "point *" $line]} continue
        if {![regexp {^point (\d+): vctrl_v = (\S+) f_ghz = (\S+)$} $line - index level frequency]} {
            error "garbled point line '$line'"
        }
        if {$index != $expected} {
            error "point $index is out of order"
        }
        if {![string is double -strict $level] || ![string is double -strict $frequency] || $frequency <= 0} {
            error "point $index read no frequency"
        }
        lappend points [list $level [expr {$frequency * 1e9}]]
        incr expected
    }
    if {![llength $points]} {
        error "the deck printed no points"
    }
    return $points
}

# Coverage of a second mode that holds in only some bands of the reference table
# Bands keep the reference's frequency order. The other mode's low end counts
# only where it holds at the reference's lowest band, its high end only where it
# holds at the highest, and its overlap only between neighbours that both hold.
# Returns a dict of the figures that count, and the number of pairs judged.
proc measure::partialCoverage {reference other} {
    set centres {}
    dict for {band ends} $reference {
        lappend centres [list $band [expr {([lindex $ends 0] + [lindex $ends 1]) / 2.0}]]
    }
    set order [lmap pair [lsort -real -index 1 $centres] {lindex $pair 0}]
    set result [dict create pairs 0]
    if {[dict exists $other [lindex $order 0]]} {
        dict set result low [tcl::mathfunc::min {*}[lmap ends [dict values $other] {lindex $ends 0}]]
    }
    if {[dict exists $other [lindex $order end]]} {
        dict set result high [tcl::mathfunc::max {*}[lmap ends [dict values $other] {lindex $ends 1}]]
    }
    foreach lower [lrange $order 0 end-1] upper [lrange $order 1 end] {
        if {![dict exists $other $lower] || ![dict exists $other $upper]} continue
        set gap [expr {[lindex [dict get $other $lower] 1] - [lindex [dict get $other $upper] 0]}]
        if {![dict exists $result overlap] || $gap < [dict get $result overlap]} {
            dict set result overlap $gap
        }
        dict incr result pairs
    }
    return $result
}

# Worse coverage of the two quadrature modes
# The second mode's figures count only where it has them (measure::partialCoverage):
# the higher low end, the lower high end and the smaller overlap.
proc measure::worseCoverage {first second} {
    set worst [dict create]
    foreach {name pick} {low max high min overlap min} {
        if {![dict exists $first $name]} {
            error "the first mode's coverage has no $name"
        }
        set value [dict get $first $name]
        if {[dict exists $second $name]} {
            set value [tcl::mathfunc::$pick $value [dict get $second $name]]
        }
        dict set worst $name $value
    }
    return $worst
}

# PFD reset delay in picoseconds: the narrower of the UP and DN pulses in lock
proc measure::resetWidthPs {log} {
    return [expr {min([figure $log up_width_ps], [figure $log dn_width_ps])}]
}
