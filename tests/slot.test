# Tests of the slots that bound the ngspice runs at once

package require tcltest
namespace import ::tcltest::*

set script [file normalize [file join [file dirname [info script]] .. scripts slot.sh]]
testConstraint flock [expr {[auto_execok flock] ne ""}]

# Start a command in a slot of a folder, in the background; returns its channel
proc startInSlot {folder count priority command} {
    global script
    return [open |[list sh $script $folder $count $priority sh -c $command] r]
}

# Greatest number of runs between their start and end lines of a log at once
proc mostAtOnce {log} {
    set running 0
    set most 0
    foreach line [split [string trim [read [set channel [open $log]]]] \n] {
        if {$line eq "start"} { incr running } else { incr running -1 }
        set most [expr {max($most, $running)}]
    }
    close $channel
    return $most
}

test slot-count {six runs in two slots run two at a time, and every run runs} -constraints flock -body {
    set folder [makeDirectory slots-count]
    set log [file join $folder runs.log]
    set channels {}
    for {set run 0} {$run < 6} {incr run} {
        lappend channels [startInSlot $folder 2 0 "echo start >> $log; sleep 0.3; echo end >> $log"]
    }
    foreach channel $channels { close $channel }
    set lines [split [string trim [read [set channel [open $log]]]] \n]
    close $channel
    list [mostAtOnce $log] [llength [lsearch -all $lines start]] [llength [lsearch -all $lines end]]
} -result {2 6 6}

test slot-priority {a waiting run of priority 1 takes the freed slot before an earlier waiting run} -constraints flock -body {
    set folder [makeDirectory slots-priority]
    set log [file join $folder order.log]
    set holder [startInSlot $folder 1 0 "sleep 1; echo holder >> $log"]
    after 200
    set plain [startInSlot $folder 1 0 "echo plain >> $log"]
    after 200
    set first [startInSlot $folder 1 1 "echo first >> $log"]
    foreach channel [list $holder $plain $first] { close $channel }
    set text [string trim [read [set channel [open $log]]]]
    close $channel
    split $text \n
} -result {holder first plain}

test slot-cores {count 0 takes the machine's cores, whatever OMP_NUM_THREADS says} -constraints flock -body {
    set folder [makeDirectory slots-cores]
    set log [file join $folder runs.log]
    set ::env(OMP_NUM_THREADS) 1
    set channels {}
    for {set run 0} {$run < 2} {incr run} {
        lappend channels [startInSlot $folder 0 0 "echo start >> $log; sleep 0.5; echo end >> $log"]
    }
    unset ::env(OMP_NUM_THREADS)
    foreach channel $channels { close $channel }
    expr {[mostAtOnce $log] == min(2, [exec nproc --all])}
} -result 1

test slot-exit-code {the command's exit code comes back through its slot} -constraints flock -body {
    set folder [makeDirectory slots-exit]
    list [catch {exec sh $script $folder 1 0 sh -c {exit 3}} message options] \
        [lindex [dict get $options -errorcode] end]
} -result {1 3}

cleanupTests
