# Tests of the decks' instance lines

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]

# Join continuation lines and drop comments
proc logicalLines {text} {
    set lines {}
    foreach line [split $text \n] {
        regsub {\$.*$} $line {} line
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} continue
        if {[regexp {^\+(.*)$} $line - rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Ports of every cell in cells/
set ports [dict create]
foreach file [glob -directory [file join $root cells] *.sp] {
    foreach line [logicalLines [tcltest::viewFile $file]] {
        set words [string tolower [regexp -all -inline {\S+} $line]]
        if {[lindex $words 0] eq ".subckt"} {
            dict set ports [lindex $words 1] [lsearch -all -inline -not -regexp [lrange $words 2 end] =]
        }
    }
}

# Instances of project cells whose node count differs from the cell's ports
proc mismatches {files} {
    global ports root
    set found {}
    foreach file $files {
        foreach line [logicalLines [tcltest::viewFile $file]] {
            set words [string tolower [regexp -all -inline {\S+} $line]]
            if {![string match x* [lindex $words 0]]} continue
            set nodes [lsearch -all -inline -not -regexp [lrange $words 1 end] =]
            set cell [lindex $nodes end]
            if {![dict exists $ports $cell]} continue
            set count [expr {[llength $nodes] - 1}]
            set wanted [llength [dict get $ports $cell]]
            if {$count != $wanted} {
                lappend found "[file tail $file]: [lindex $words 0] has $count nodes for the $wanted ports of $cell"
            }
        }
    }
    return $found
}

test cells-ports {every instance of a project cell inside cells/ connects each of its ports} -body {
    mismatches [glob -directory [file join $root cells] *.sp]
} -result {}

test benches-ports {every instance of a project cell in a bench connects each of its ports} -body {
    mismatches [glob -directory [file join $root benches] *.sp]
} -result {}

test qvco-tail-short {the tail filters' switch port reaches both cores through qvco and clocks} -body {
    lmap cell {vco_core qvco clocks} { expr {"tail_short" in [dict get $ports $cell]} }
} -result {1 1 1}

cleanupTests
