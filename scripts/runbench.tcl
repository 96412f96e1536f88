#!/usr/bin/env tclsh
# Bench runner
#
# Usage: tclsh scripts/runbench.tcl BENCH CORNER ?temp=T? ?vdd=V? ?dir=D? ?PARAMETER=VALUE ...?

source [file join [file dirname [info script]] benchlib.tcl]

proc usage {} {
    puts stderr "usage: tclsh scripts/runbench.tcl BENCH CORNER ?temp=T? ?vdd=V? ?dir=D? ?PARAMETER=VALUE ...?"
    exit 2
}

if {[llength $argv] < 2} usage
lassign $argv name corner
if {[catch {bench::runOptions $corner [lrange $argv 2 end] \
                [file join $bench::root build bench $name $corner]} options]} {
    puts stderr "runbench: $options"
    usage
}
dict with options {}

set deck [file join $bench::root benches $name.sp]
if {![file exists $deck]} {
    puts stderr "runbench: no bench $deck"
    exit 2
}

# Prepare and run
bench::prepare $folder $deck $corner $temp $vdd
if {[catch {bench::setParams $folder $params} message]} {
    puts stderr "runbench: $message"
    exit 2
}
puts "runbench: $name at $corner, $vdd V, $temp C in $folder"
if {[catch {bench::run $folder} message]} {
    puts stderr "runbench: $message"
    exit 1
}
puts "runbench: done, log in [file join $folder bench.log]"
