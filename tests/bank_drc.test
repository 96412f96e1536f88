# Tests of the trim varactor DRC check

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] bank_drc_[pid]]
file mkdir $folder

# Run a Magic script with the given environment; returns its exit code and output
proc magic {script environment} {
    global root
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file exists $rcfile]} { error "no Magic start-up file $rcfile" }
    dict for {name value} $environment { set ::env($name) $value }
    set code [catch {exec -ignorestderr magic -dnull -noconsole -rcfile $rcfile $script < /dev/null 2>@1} output options]
    dict for {name value} $environment { unset ::env($name) }
    if {$code} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} { error "magic did not run: $output" }
        set code $status
    }
    return [list $code $output]
}

# Run bank_drc on a case layout against a case netlist; returns its exit code and verdict
proc bankDrc {layout netlist} {
    global root folder cases
    puts "bank_drc.test: checking $layout against $netlist"
    lassign [magic [file join $root scripts bank_drc.tcl] [dict create \
        BANK_DRC_GDS [file join $folder $layout.gds] BANK_DRC_CELL trim_case \
        BANK_DRC_NETLIST [file join $cases $netlist]]] code output
    if {![regexp -line {^bank_drc: (PASS|FAIL): (.*)$} $output - verdict reason]} {
        error "bank_drc printed no verdict: $output"
    }
    return [list $code $verdict $reason]
}

puts "bank_drc.test: drawing the trim cases in $folder"
cd $root
lassign [magic [file join $cases bank_drc_case.tcl] [dict create BANK_DRC_CASES $folder]] code output
if {$code} {
    file delete -force $folder
    error "the trim cases were not drawn: $output"
}

test bank-drc-clean {two trim fingers with only their licon.16 markers pass} -body {
    bankDrc trim_case bank_drc_two.sp
} -match glob -result {0 PASS *2 trim varactor gates*}

test bank-drc-inner {a met1 strip under met1.1's width between the fingers fails} -body {
    bankDrc trim_case_inner bank_drc_two.sp
} -match glob -result {1 FAIL *met1.1*}

test bank-drc-outer {a met1 strip under met1.1's width at the cell's edge fails} -body {
    bankDrc trim_case_outer bank_drc_two.sp
} -match glob -result {1 FAIL *met1.1*}

test bank-drc-count {two markers against three trim fingers in the netlist fail} -body {
    bankDrc trim_case bank_drc_three.sp
} -match glob -result {1 FAIL {2 licon.16 markers for 3 trim fingers}}

test bank-drc-netlist {a netlist without trim varactors fails} -body {
    bankDrc trim_case bank_drc_none.sp
} -match glob -result {1 FAIL {no trim varactor in *}}

file delete -force $folder
cleanupTests
