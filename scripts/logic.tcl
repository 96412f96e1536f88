#!/usr/bin/env tclsh
# Logic bench

source [file join [file dirname [info script]] console.tcl]

namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {tt ss ff}
}

proc logic::fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# Read the testbench summary and check it against its own case lines
proc logic::parseBench {text} {
    if {[regexp -line {^bench: time limit reached} $text]} {
        error "bench stopped at its time limit"
    }
    set summaries [regexp -all -line -inline {^bench: checks = (\d+), failed = (\d+), cases = (\d+)$} $text]
    if {[llength $summaries] != 4} {
        error "bench printed no single summary line"
    }
    lassign $summaries - checks failed cases
    set passing [llength [regexp -all -line -inline {^case \S+: PASS$} $text]]
    set failing [llength [regexp -all -line -inline {^case \S+: FAIL$} $text]]
    set failedChecks [llength [regexp -all -line -inline {^  FAIL \S+: .*$} $text]]
    if {$passing + $failing != $cases} {
        error "bench reports $cases cases but prints [expr {$passing + $failing}] case results"
    }
    if {$failedChecks != $failed} {
        error "bench reports $failed failed checks but prints $failedChecks"
    }
    if {($failing > 0) != ($failed > 0) || $cases == 0 || $checks < $failed} {
        error "bench summary does not agree with its case results"
    }
    return [dict create checks $checks failed $failed cases $cases]
}

# Read the reset test's count of unknown outputs
proc logic::parseReset {text} {
    set counts [regexp -all -line -inline {^reset_unknowns = (\d+)$} $text]
    if {[llength $counts] != 2} {
        error "reset test printed no single reset_unknowns line"
    }
    if {![regexp -line {^reset: (\d+) samples$} $text - samples] || $samples == 0} {
        error "reset test took no samples"
    }
    return [lindex $counts 1]
}

# Count the warnings and errors of a Verilator lint
proc logic::parseLint {text status} {
    set warnings [llength [regexp -all -line -inline {^%Warning} $text]]
    set errors [llength [regexp -all -line -inline {^%Error} $text]]
    if {$status != 0 && $warnings == 0 && $errors == 0} {
        error "verilator exited with $status and printed no diagnostic"
    }
    return [dict create warnings $warnings clean [expr {$status == 0 && $warnings == 0 && $errors == 0}]]
}

# List the cases that a bench run failed
proc logic::failedCases {text} {
    set names {}
    foreach {- name} [regexp -all -line -inline {^case (\S+): FAIL$} $text] {
        lappend names $name
    }
    return $names
}

# Check that a planted slip says what it is in its first line
proc logic::checkSlipHeader {text} {
    set first [lindex [split $text \n] 0]
    if {![string match "Deliberate test bug*" $first]} {
        error "first line does not say that it is a deliberate test bug"
    }
    if {![regexp -line {^--- a/rtl/} $text]} {
        error "patch touches no file under rtl/"
    }
}

# Run a command, echo the lines that match, and return its status and output
proc logic::run {command logPath echoPattern {prefix ""}} {
    set channel [open |[concat $command [list 2>@1]] r]
    set text ""
    while {[gets $channel line] >= 0} {
        append text $line\n
        if {$echoPattern ne "" && [regexp $echoPattern $line]} {
            puts "logic: $prefix$line"
            flush stdout
        }
    }
    set status 0
    if {[catch {close $channel} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            set status [lindex [dict get $options -errorcode] 2]
        } else {
            set status -1
            append text $message\n
        }
    }
    set file [open $logPath w]
    puts -nonewline $file $text
    close $file
    return [list $status $text]
}

# Lint the logic in rtlFolder, run the bench on every tuning table and the reset test
# Returns the figures and the failed cases as table:case; a run that cannot finish is an error.
proc logic::benchRun {rtlFolder folder {echo 1}} {
    variable root
    variable corners

    set sources [lsort [glob -nocomplain -directory $rtlFolder himqo_*.sv]]
    if {[llength $sources] == 0} { error "no logic sources in $rtlFolder" }
    set bench [file join $rtlFolder tb himqo_tb.sv]
    set plant [file join $rtlFolder tb himqo_plant.sv]
    set reset [file join $rtlFolder tb himqo_reset_tb.sv]
    set tables {}
    foreach corner $corners {
        lappend tables $corner [file join $root tests cases tuning_$corner.csv]
    }
    foreach path [concat [list $bench $plant $reset] [dict values $tables]] {
        if {![file exists $path]} { error "missing $path" }
    }
    file mkdir $folder
    set caseEcho [expr {$echo ? {^(case \S+: (PASS|FAIL)|  FAIL |  enable to lock)} : {^case \S+: FAIL$}}]

    # Lint the logic
    if {$echo} { puts "logic: linting [llength $sources] files with verilator -Wall" }
    lassign [run [concat {verilator --lint-only -Wall --top-module himqo_logic} $sources] \
                 [file join $folder lint.log] {^%(Warning|Error)}] status text
    if {[catch {parseLint $text $status} lint]} { error "lint: $lint" }
    if {$echo} { puts "logic: lint [expr {[dict get $lint clean] ? {clean} : {failed}}]" }

    # Build the self-checking bench
    if {$echo} { puts "logic: building the bench" }
    set image [file join $folder bench.vvp]
    lassign [run [concat [list iverilog -g2012 -o $image] $sources [list $plant $bench]] \
                 [file join $folder bench_build.log] {error}] status text
    if {$status != 0} { error "bench build failed, see [file join $folder bench_build.log]" }

    # Run it on each corner's tuning table
    set failed 0
    set cases 0
    set failedCases {}
    dict for {corner table} $tables {
        if {$echo} { puts "logic: running the bench on [file tail $table]" }
        set log [file join $folder bench_$corner.log]
        lassign [run [list vvp -n $image +table=$table] $log $caseEcho "$corner: "] status text
        if {$status != 0} { error "bench exited with $status on $corner, see $log" }
        if {[catch {parseBench $text} result]} { error "bench on $corner: $result" }
        incr failed [dict get $result failed]
        incr cases [dict get $result cases]
        foreach name [failedCases $text] { lappend failedCases $corner:$name }
        puts "logic: $corner: [dict get $result cases] cases, [dict get $result failed] failed checks"
    }

    # Build and run the reset test
    if {$echo} { puts "logic: building the reset test" }
    set image [file join $folder reset.vvp]
    lassign [run [concat [list iverilog -g2012 -o $image] $sources [list $reset]] \
                 [file join $folder reset_build.log] {error}] status text
    if {$status != 0} { error "reset test build failed, see [file join $folder reset_build.log]" }
    if {$echo} { puts "logic: running the reset test" }
    lassign [run [list vvp -n $image] [file join $folder reset.log] {^reset: .* unknown}] status text
    if {$status != 0} { error "reset test exited with $status" }
    if {[catch {parseReset $text} unknowns]} { error "reset: $unknowns" }

    return [dict create failures [expr {$failed + ([dict get $lint clean] ? 0 : 1)}] \
                failed_checks $failed cases $cases reset_unknowns $unknowns \
                lint_warnings [dict get $lint warnings] lint_clean [dict get $lint clean] \
                failed_cases $failedCases]
}

# Choose the run folder
proc logic::runFolder {} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        return [file normalize $::env(SIGNOFF_DIR)]
    }
    return [file join $root build logic]
}

proc logic::checkTools {tools} {
    foreach tool $tools {
        if {[auto_execok $tool] eq ""} { fail "$tool is not on PATH" }
    }
}

proc logic::main {} {
    variable root
    checkTools {iverilog vvp verilator}
    set folder [runFolder]
    file mkdir $folder
    puts "logic: running in $folder"
    if {[catch {benchRun [file join $root rtl] $folder} figures]} { fail $figures }

    # Report
    foreach name [dict get $figures failed_cases] {
        puts "logic: missed case $name"
    }
    puts "failures = [dict get $figures failures]"
    puts "cases = [dict get $figures cases]"
    puts "reset_unknowns = [dict get $figures reset_unknowns]"
    puts "lint_warnings = [dict get $figures lint_warnings]"
}

# Apply each planted slip to a copy of rtl/ and run the bench on the copy
proc logic::slips {} {
    variable root
    checkTools {iverilog vvp verilator patch}
    set patches [concat [lsort [glob -nocomplain -directory [file join $root tests slips] *.patch]] \
                     [lsort [glob -nocomplain -directory [file join $root tests faults] logic_*.patch]]]
    if {[llength $patches] == 0} { fail "no slips in tests/slips" }
    set base [file join $root build slips]
    file delete -force $base
    set missed {}
    set summary {}
    foreach patch $patches {
        set name [file rootname [file tail $patch]]
        set copy [file join $base $name]
        puts "slips: $name: applying [file join {*}[lrange [file split $patch] end-2 end]] to a copy of rtl/"
        flush stdout
        set file [open $patch r]
        set text [read $file]
        close $file
        if {[catch {checkSlipHeader $text} message]} { fail "$name: $message" }
        file mkdir $copy
        file copy [file join $root rtl] [file join $copy rtl]
        if {[catch {exec patch -p1 -s --no-backup-if-mismatch -d $copy -i [file normalize $patch] 2>@1} message]} {
            fail "$name: patch does not apply: $message"
        }
        if {[catch {benchRun [file join $copy rtl] [file join $copy run] 0} figures]} {
            fail "$name: $figures"
        }
        set failedCases [dict get $figures failed_cases]
        set byCase [dict create]
        foreach entry $failedCases {
            lassign [split $entry :] corner caseName
            dict lappend byCase $caseName $corner
        }
        set listed {}
        dict for {caseName corners} $byCase {
            lappend listed "$caseName ([join $corners {, }])"
        }
        if {[llength $failedCases] > 0} {
            puts "slips: $name: caught, [dict get $figures failed_checks] failed checks in [join $listed {, }]"
            lappend summary [list $name caught [dict keys $byCase]]
        } else {
            puts "slips: $name: NOT CAUGHT, every case passed"
            lappend missed $name
            lappend summary [list $name missed {}]
        }
        if {![dict get $figures lint_clean]} {
            puts "slips: $name: lint not clean ([dict get $figures lint_warnings] warnings)"
        }
    }

    # Report
    puts "slips: [llength $patches] slips run, [expr {[llength $patches] - [llength $missed]}] caught"
    foreach entry $summary {
        lassign $entry name verdict caseNames
        puts [format "  %-28s %-7s %s" $name $verdict [join $caseNames {, }]]
    }
    if {[llength $missed] > 0} {
        puts "slips: not caught: [join $missed {, }]"
        exit 1
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    switch -- [lindex $::argv 0] {
        "" { logic::main }
        slips { logic::slips }
        default {
            puts stderr "usage: tclsh scripts/logic.tcl ?slips?"
            exit 2
        }
    }
}
