# Tests of the progress lines that reach the console

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts console.tcl]

test console-label {a run folder's bench and corner, and a fault's name, lead its lines} -body {
    list [console::label /p/build/signoff/himqo/spec/loop/tt] \
        [console::label /p/build/signoff/himqo/faults/lpf_r1_half/run/spec/blocks/ss] \
        [console::label /tmp/elsewhere]
} -result {{loop tt} {fault lpf_r1_half blocks ss} elsewhere}

test console-copy {every whole line written to stdout is copied to the progress file with its lead} -body {
    set folder [makeDirectory console]
    set progress [file join $folder progress.log]
    set script [file join $folder bench.tcl]
    set library [file normalize [file join [file dirname [info script]] .. scripts console.tcl]]
    makeFile "source {$library}\nputs first\nputs -nonewline sec\nputs ond\nputs stderr third\n" bench.tcl $folder
    set saved [array get ::env]
    set ::env(HIMQO_CONSOLE) $progress
    set ::env(SIGNOFF_DIR) /p/build/signoff/himqo/spec/noise/ff
    set output [exec tclsh $script 2>@1]
    array unset ::env HIMQO_CONSOLE
    array unset ::env SIGNOFF_DIR
    set channel [open $progress]
    set copied [split [string trim [read $channel]] \n]
    close $channel
    list $output $copied
} -result {{first
second
third} {{[noise ff] first} {[noise ff] second} {[noise ff] third}}}

cleanupTests
