# Tests of the bench runner's options and parallel runs

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts benchlib.tcl]

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]
set scratch [file join [temporaryDirectory] benchlib-[pid]]
file mkdir $scratch

# Write a folder with a bench deck of the given text
proc deckFolder {name text} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    bench::writeFile [file join $folder bench.sp] $text
    return $folder
}

set goodDeck "* good\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho answer = 2.5\n.endc\n.end\n"
set badDeck "* bad\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho Error: planted\n.endc\n.end\n"

test options-default {the corner's supply and temperature stand without options} -body {
    bench::runOptions ss {} /tmp/x
} -result {vdd 1.71 temp 105 folder /tmp/x params {}}

test options-override {temp, vdd and dir replace the corner's values, and other names are deck parameters} -body {
    bench::runOptions ff {temp=105 mode=-1 vdd=1.71 dir=/tmp/y band=0} /tmp/x
} -result {vdd 1.71 temp 105 folder /tmp/y params {mode -1 band 0}}

test options-malformed {a malformed option or an unknown corner is an error} -body {
    list [catch {bench::runOptions tt {step5} /tmp/x} message] $message \
        [catch {bench::runOptions tt {=5} /tmp/x}] [catch {bench::runOptions nokit {} /tmp/x}]
} -result {1 {malformed option step5} 1 1}

test run-all-optional {an optional run that fails is returned to the caller, and the good log is kept} -constraints ngspice -body {
    set good [deckFolder good $goodDeck]
    set bad [deckFolder bad $badDeck]
    set logs [bench::runAll [list $good $bad] 2 [list $bad] failed]
    list [dict keys $logs] [dict keys $failed] [regexp -line {^answer = 2.5$} [dict get $logs $good]]
} -result [list [list [file join $scratch good]] [list [file join $scratch bad]] 1]

test run-all-fresh {a second call starts with no failure of the first} -constraints ngspice -body {
    set good [deckFolder good $goodDeck]
    set bad [deckFolder bad $badDeck]
    bench::runAll [list $good $bad] 2 [list $bad] failed
    bench::runAll [list $good] 1 {} failed
    dict size $failed
} -result 0

test run-all-required {a run that fails and is not optional is an error naming its folder} -constraints ngspice -body {
    set bad [deckFolder bad $badDeck]
    list [catch {bench::runAll [list $bad] 1} message] [string match "*[file join $scratch bad]*" $message]
} -result {1 1}

test varactor-fingers {a multi-finger varactor takes vm and its other fingers' fixed capacitance} -body {
    bench::varactorFingers "XV0p t0 m0p vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4 \$ four fingers"
} -result "XV0p t0 m0p vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 vm=4\nCXV0p_g t0 vss 0.45f\nCXV0p_w m0p vss 0.45f"

test varactor-fingers-others {vm, m=1 and other devices stay as written} -body {
    set text "Xvar a b c sky130_fd_pr__cap_var_lvt w=8.4 l=0.25 vm=22\nXV9 a b c sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=1\nXM1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4"
    expr {[bench::varactorFingers $text] eq $text}
} -result 1

test script-options-signoff {under signoff a script's run comes from the environment and takes no options} -setup {
    array set saved [array get ::env SIGNOFF_*]
    array set ::env {SIGNOFF_CORNER ff SIGNOFF_DIR /tmp/run SIGNOFF_VDD 1.89 SIGNOFF_TEMP -40}
} -body {
    list [bench::options trim {} usage] [catch {bench::options trim {tt} usage} message] $message
} -cleanup {
    foreach name {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP} { unset -nocomplain ::env($name) }
    array set ::env [array get saved]
} -result {{corner ff folder /tmp/run vdd 1.89 temp -40 params {}} 1 {signoff passes no options}}

test script-options-command-line {on the command line a script's run goes to build/NAME/CORNER with the corner's supply} -body {
    set parsed [bench::options trim {ss temp=-40} usage]
    list [dict get $parsed corner] [dict get $parsed vdd] [dict get $parsed temp] \
        [string match */build/trim/ss [dict get $parsed folder]]
} -result {ss 1.71 -40 1}

test script-options-signoff-missing {a missing signoff variable is an error, not a default} -setup {
    array set saved [array get ::env SIGNOFF_*]
    foreach name {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP} { unset -nocomplain ::env($name) }
    set ::env(SIGNOFF_CORNER) tt
} -body {
    bench::options noise {} usage
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_CORNER)
    array set ::env [array get saved]
} -returnCodes error -result {SIGNOFF_DIR is not set}

# Write a header with KLU and prepare a deck of the given name from it under signoff
proc preparedHeader {deckName} {
    global scratch
    set header [file join $scratch header-$deckName.spice]
    bench::writeFile $header "* tt\n.option seed=1 method=trap klu pivrel=1e-2\n.options klu reltol=1e-3\n.temp 27\n.param vdd=1.8\n"
    set netlist [file join $scratch netlist-$deckName.spice]
    bench::writeFile $netlist "* cells\n"
    set deck [file join $scratch $deckName.sp]
    bench::writeFile $deck "* deck\n.end\n"
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) $netlist
    set folder [file join $scratch run-$deckName]
    bench::prepare $folder $deck tt 27 1.8
    array unset ::env SIGNOFF_*
    array set ::env $saved
    return [bench::readFile [file join $folder header.spice]]
}

test sparse-solver-noise {a noise deck's header loses klu and pivrel on every option line and keeps the rest} -body {
    set header [preparedHeader noise_pump]
    list [regexp -nocase {klu|pivrel} $header] [regexp -line {^\.option seed=1 method=trap$} $header] \
        [regexp -line {^\.options reltol=1e-3$} $header]
} -result {0 1 1}

test sparse-solver-other {any other deck keeps klu} -body {
    regexp -line {^\.option seed=1 method=trap klu pivrel=1e-2$} [preparedHeader loop_settle]
} -result 1

# Write a deck folder whose header asks for KLU
proc kluFolder {name text} {
    set folder [deckFolder $name $text]
    bench::writeFile [file join $folder header.spice] "* tt\n.option seed=1 klu pivrel=1e-2\n"
    return $folder
}

test klu-good {a run that passes on KLU runs once and keeps its header} -constraints ngspice -body {
    set folder [kluFolder klu-good "* good\n.include header.spice\n[string range $goodDeck [string first v1 $goodDeck] end]"]
    set logs [bench::runAll [list $folder] 1]
    list [regexp -line {^Using KLU} [dict get $logs $folder]] [file exists [file join $folder bench_klu.log]] \
        [regexp {klu} [bench::readFile [file join $folder header.spice]]]
} -result {1 0 1}

test klu-retry {a run that fails on KLU runs again on the default solver, and still fails if it fails there} -constraints ngspice -body {
    set folder [kluFolder klu-bad "* bad\n.include header.spice\n[string range $badDeck [string first v1 $badDeck] end]"]
    list [catch {bench::runAll [list $folder] 1}] [file exists [file join $folder bench_klu.log]] \
        [regexp {klu|pivrel} [bench::readFile [file join $folder header.spice]]] \
        [regexp -line {^Using KLU} [bench::readFile [file join $folder bench.log]]]
} -result {1 1 0 0}

cleanupTests
file delete -force $scratch
