# Project test runner

package require tcltest
set folder [file normalize [file dirname [info script]]]
set passed 0
set failed 0
foreach file [lsort [glob -directory $folder *.test]] {
    puts "tests: running [file tail $file]"
    set output [exec tclsh $file 2>@1]
    puts $output
    if {![regexp {Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output - good skipped bad]} {
        puts "tests: [file tail $file] printed no totals"
        incr failed
        continue
    }
    incr passed $good
    incr failed $bad
    if {$skipped} {
        puts "tests: [file tail $file] skipped $skipped"
        incr failed $skipped
    }
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
