#!/usr/bin/env tclsh
# Tuning table from the band sweep
#
# Usage: tclsh scripts/tuning_table.tcl CORNER ?temp=T? ?vdd=V? ?dir=D?

source [file join [file dirname [info script]] benchlib.tcl]
source [file join [file dirname [info script]] measure.tcl]

proc usage {} {
    puts stderr "usage: tclsh scripts/tuning_table.tcl CORNER ?temp=T? ?vdd=V? ?dir=D?"
    exit 2
}

proc fail {message} {
    puts stderr "tuning_table: $message"
    exit 1
}

if {[llength $argv] < 1} usage
set corner [lindex $argv 0]
if {[catch {bench::runOptions $corner [lrange $argv 1 end] \
                [file join $bench::root build tuning $corner]} options]} {
    puts stderr "tuning_table: $options"
    usage
}
dict with options {}
if {[dict size $params]} usage

# Prepare the sweep with its third pass at vmid, Q lagging
set deck [file join $bench::root benches osc_sweep.sp]
bench::prepare $folder $deck $corner $temp $vdd
if {[catch {bench::setParams $folder {mode 1 midpass 1}} message]} { fail $message }

# Put the drawn bank in both tanks, as the sign-off benches simulate it
set extracted [file join $bench::root build layout bank_rc_merged.spice]
if {![file exists $extracted]} { fail "no extracted bank $extracted; run make layout first" }
set cellsPath [file join $folder cells.spice]
set cells [bench::readFile $cellsPath]
set start [string first "\n.subckt bank " "\n$cells"]
set end [string first "\n.ends" $cells $start]
if {$start < 0 || $end < 0} { fail "the cells hold no bank subcircuit" }
set end [expr {[string first "\n" $cells [expr {$end + 1}]]}]
set bank [bench::varactorFingers [bench::readFile $extracted]]
bench::writeFile $cellsPath "[string range $cells 0 [expr {$start - 1}]]$bank[string range $cells $end end]"

# Run it
puts "tuning_table: osc_sweep at $corner, $vdd V, $temp C in $folder"
if {[catch {bench::run $folder} log]} { fail $log }

# Read every band at the three control voltages
set levels [dict create lo 0.45 mid [expr {$vdd / 2.0}] hi [expr {$vdd - 0.45}]]
set rows {}
for {set band 0} {$band < 32} {incr band} {
    foreach side {lo mid hi} {
        if {[catch {measure::figure $log f_b${band}_${side}_ghz} value] || $value <= 0} {
            fail "no frequency for band $band at $side in [file join $folder bench.log]"
        }
        lappend rows [format "%d,%.3f,%.4f" $band [dict get $levels $side] $value]
    }
}

# Write the table
set table [file join $bench::root tests cases tuning_$corner.csv]
file mkdir [file dirname $table]
set header "# Measured by scripts/tuning_table.tcl with benches/osc_sweep.sp at $corner, $vdd V, $temp C, Q lagging, on the extracted bank (build/layout/bank_rc_merged.spice)"
bench::writeFile $table "$header\nband,vctrl_v,f_ghz\n[join $rows \n]\n"
puts "tuning_table: wrote [llength $rows] rows to $table"
