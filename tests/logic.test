# Tests of the logic bench's parsers

package require tcltest
namespace import ::tcltest::*
set script [file normalize [file join [file dirname [info script]] .. scripts logic.tcl]]
source $script

# Build the text that a bench run prints
proc benchText {passing failing failedChecks summary} {
    set text "bench: 96 rows read from tests/cases/tuning_tt.csv\n"
    for {set index 0} {$index < $passing} {incr index} {
        append text "case good$index: running (frequency scale 1.00000)\n  ok   lock asserted\ncase good$index: PASS\n"
    }
    for {set index 0} {$index < $failing} {incr index} {
        append text "case bad$index: running (frequency scale 1.00000)\n"
        for {set check 0} {$check < $failedChecks} {incr check} {
            append text "  FAIL bad$index: band $check kept\n"
        }
        append text "case bad$index: FAIL\n"
    }
    append text "$summary\n"
    return $text
}

test bench-pass {a clean run parses to its figures} -body {
    logic::parseBench [benchText 3 0 0 "bench: checks = 12, failed = 0, cases = 3"]
} -result {checks 12 failed 0 cases 3}

test bench-fail {failed checks are counted} -body {
    dict get [logic::parseBench [benchText 2 1 2 "bench: checks = 12, failed = 2, cases = 3"]] failed
} -result 2

test bench-missing {a run without its summary fails} -body {
    logic::parseBench [benchText 3 0 0 ""]
} -returnCodes error -match glob -result {*no single summary*}

test bench-garbled {a summary with a word for a number fails} -body {
    logic::parseBench [benchText 3 0 0 "bench: checks = 12, failed = none, cases = 3"]
} -returnCodes error -match glob -result {*no single summary*}

test bench-twice {two summaries fail} -body {
    logic::parseBench [benchText 3 0 0 "bench: checks = 12, failed = 0, cases = 3\nbench: checks = 12, failed = 0, cases = 3"]
} -returnCodes error -match glob -result {*no single summary*}

test bench-lost-case {a case without its result line fails} -body {
    logic::parseBench [benchText 2 0 0 "bench: checks = 12, failed = 0, cases = 3"]
} -returnCodes error -match glob -result {*prints 2 case results*}

test bench-hidden-failure {a failed case with zero failed checks in the summary fails} -body {
    logic::parseBench [benchText 2 1 0 "bench: checks = 12, failed = 0, cases = 3"]
} -returnCodes error -match glob -result {*does not agree*}

test bench-count-mismatch {a summary that hides printed failures fails} -body {
    logic::parseBench [benchText 2 1 3 "bench: checks = 12, failed = 1, cases = 3"]
} -returnCodes error -match glob -result {*prints 3*}

test bench-time-limit {a run stopped by its time limit fails} -body {
    logic::parseBench "case good: running\nbench: time limit reached\n"
} -returnCodes error -match glob -result {*time limit*}

test bench-failed-cases {the failed cases are listed by name} -body {
    logic::failedCases [benchText 2 2 1 "bench: checks = 12, failed = 2, cases = 4"]
} -result {bad0 bad1}

test slip-header {a slip that says what it is passes} -body {
    logic::checkSlipHeader "Deliberate test bug: widens the window.\n\n--- a/rtl/himqo_lock.sv\n+++ b/rtl/himqo_lock.sv\n"
} -result {}

test slip-header-missing {a slip without its first line fails} -body {
    logic::checkSlipHeader "--- a/rtl/himqo_lock.sv\n+++ b/rtl/himqo_lock.sv\n"
} -returnCodes error -match glob -result {*deliberate test bug*}

test slip-outside-rtl {a slip that patches nothing under rtl/ fails} -body {
    logic::checkSlipHeader "Deliberate test bug: edits a script.\n\n--- a/scripts/logic.tcl\n+++ b/scripts/logic.tcl\n"
} -returnCodes error -match glob -result {*no file under rtl/*}

test slips-in-tree {every slip in tests/slips says what it is} -body {
    set folder [file join [file dirname $script] .. tests slips]
    set bad {}
    set patches [glob -nocomplain -directory $folder *.patch]
    foreach path $patches {
        set file [open $path r]
        if {[catch {logic::checkSlipHeader [read $file]}]} { lappend bad [file tail $path] }
        close $file
    }
    list [expr {[llength $patches] >= 6}] $bad
} -result {1 {}}

test reset-clean {a clean reset test reads zero} -body {
    logic::parseReset "reset: asserting reset\nreset: released\nreset: 23 samples\nreset_unknowns = 0\n"
} -result 0

test reset-unknowns {unknown outputs are counted} -body {
    logic::parseReset "reset: band unknown during reset (xxxxx)\nreset: 23 samples\nreset_unknowns = 2\n"
} -result 2

test reset-missing {a reset test without its count fails} -body {
    logic::parseReset "reset: asserting reset\nreset: 23 samples\n"
} -returnCodes error -match glob -result {*no single reset_unknowns*}

test reset-garbled {a garbled count fails} -body {
    logic::parseReset "reset: 23 samples\nreset_unknowns = two\n"
} -returnCodes error -match glob -result {*no single reset_unknowns*}

test reset-no-samples {a reset test that sampled nothing fails} -body {
    logic::parseReset "reset_unknowns = 0\n"
} -returnCodes error -match glob -result {*no samples*}

test lint-clean {a silent lint is clean} -body {
    logic::parseLint "- V e r i l a t i o n   R e p o r t\n" 0
} -result {warnings 0 clean 1}

test lint-warnings {each warning is counted and the lint fails} -body {
    logic::parseLint "%Warning-UNUSEDSIGNAL: a.sv:3:1: unused\n%Warning-WIDTHEXPAND: a.sv:4:1: width\n%Error: Exiting due to 2 warning(s)\n" 1
} -result {warnings 2 clean 0}

test lint-crash {a lint that exits non-zero without a diagnostic fails} -body {
    logic::parseLint "Segmentation fault\n" 139
} -returnCodes error -match glob -result {*no diagnostic*}

test script-missing-tool {the bench exits non-zero and prints no figure without its tools} -setup {
    set savedPath $::env(PATH)
    set folder [makeDirectory logic_empty_path]
    set ::env(PATH) $folder
    set ::env(SIGNOFF_DIR) [file join $folder run]
} -body {
    set status [catch {exec [info nameofexecutable] $script 2>@1} output]
    list $status [string match {*iverilog is not on PATH*} $output] [regexp -line {^failures = } $output]
} -cleanup {
    set ::env(PATH) $savedPath
    unset ::env(SIGNOFF_DIR)
    removeDirectory logic_empty_path
} -result {1 1 0}

cleanupTests
