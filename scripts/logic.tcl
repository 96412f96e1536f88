#!/usr/bin/env tclsh
# Logic bench

namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] ..]]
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

# Run a command, echo its case lines as they come, and return its output
proc logic::run {command logPath echoPattern} {
    set channel [open |[concat $command [list 2>@1]] r]
    set text ""
    while {[gets $channel line] >= 0} {
        append text $line\n
        if {[regexp $echoPattern $line]} {
            puts "logic: $line"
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

proc logic::main {} {
    variable root

    # Check the tools
    foreach tool {iverilog vvp verilator} {
        if {[auto_execok $tool] eq ""} { fail "$tool is not on PATH" }
    }

    # Choose the run folder
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build logic]
    }
    file mkdir $folder
    puts "logic: running in $folder"

    # Check the inputs
    set sources [lsort [glob -nocomplain -directory [file join $root rtl] himqo_*.sv]]
    if {[llength $sources] == 0} { fail "no logic sources in rtl/" }
    set bench [file join $root rtl tb himqo_tb.sv]
    set plant [file join $root rtl tb himqo_plant.sv]
    set reset [file join $root rtl tb himqo_reset_tb.sv]
    set table [file join $root tests cases tuning_tt.csv]
    foreach path [list $bench $plant $reset $table] {
        if {![file exists $path]} { fail "missing $path" }
    }
    cd $folder

    # Lint the logic
    puts "logic: linting [llength $sources] files with verilator -Wall"
    lassign [run [concat {verilator --lint-only -Wall --top-module himqo_logic} $sources] \
                 [file join $folder lint.log] {^%(Warning|Error)}] status text
    if {[catch {parseLint $text $status} lint]} { fail "lint: $lint" }
    puts "logic: lint [expr {[dict get $lint clean] ? {clean} : {failed}}]"

    # Build and run the self-checking bench
    puts "logic: building the bench"
    lassign [run [concat {iverilog -g2012 -o bench.vvp} $sources [list $plant $bench]] \
                 [file join $folder bench_build.log] {error}] status text
    if {$status != 0} { fail "bench build failed, see [file join $folder bench_build.log]" }
    puts "logic: running the bench on [file tail $table]"
    lassign [run [list vvp -n bench.vvp +table=$table] [file join $folder bench.log] \
                 {^(case \S+: (PASS|FAIL)|  FAIL |  enable to lock)}] status text
    if {$status != 0} { fail "bench exited with $status, see [file join $folder bench.log]" }
    if {[catch {parseBench $text} result]} { fail "bench: $result" }

    # Build and run the reset test
    puts "logic: building the reset test"
    lassign [run [concat {iverilog -g2012 -o reset.vvp} $sources [list $reset]] \
                 [file join $folder reset_build.log] {error}] status text
    if {$status != 0} { fail "reset test build failed, see [file join $folder reset_build.log]" }
    puts "logic: running the reset test"
    lassign [run {vvp -n reset.vvp} [file join $folder reset.log] {^reset: .* unknown}] status text
    if {$status != 0} { fail "reset test exited with $status" }
    if {[catch {parseReset $text} unknowns]} { fail "reset: $unknowns" }

    # Report
    set failures [expr {[dict get $result failed] + ([dict get $lint clean] ? 0 : 1)}]
    puts "failures = $failures"
    puts "cases = [dict get $result cases]"
    puts "reset_unknowns = $unknowns"
    puts "lint_warnings = [dict get $lint warnings]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    logic::main
}
