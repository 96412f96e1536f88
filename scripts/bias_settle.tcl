#!/usr/bin/env tclsh
# Bias settling bench

set here [file dirname [info script]]
source [file join $here benchlib.tcl]

proc fail {message} {
    puts stderr "bias: $message"
    exit 1
}

# Read the corner and folder from signoff or the command line
if {[catch {bench::options bias $argv \
                "tclsh scripts/bias_settle.tcl CORNER ?temp=T? ?vdd=V? ?dir=D? ?PARAMETER=VALUE ...?" 1} parsed]} {
    fail $parsed
}
dict with parsed {}
puts "bias: bench at $corner, $vdd V, $temp C in $folder"
puts "bias: the cores are disabled through the Bias step, so the tails carry no current at its end;\
      they are judged at 1.3 us, where the search starts counting, and the bias outputs at 1.0 us"

# Prepare and run the deck
if {[catch {
    bench::prepare $folder [file join $bench::root benches bias_settle.sp] $corner $temp $vdd
    bench::setParams $folder $params
} message]} { fail $message }
if {[catch {bench::run $folder} log]} { fail $log }

# Check every measurement
if {[regexp -line {^.*failed!.*$} $log line]} { fail "a measurement failed: $line" }

# Read and print the figures
set names {tail_sw_i_error_pct tail_cpl_i_error_pct tail_sw_q_error_pct tail_cpl_q_error_pct tail_error_pct bias_error_pct}
foreach name $names {
    if {![regexp -line "^$name = (\\S+)\\s*$" $log - value] || ![string is double -strict $value]} {
        fail "no figure $name in [file join $folder bench.log]"
    }
    puts "$name = [format %.4g $value]"
}
puts "bias: done, log in [file join $folder bench.log]"
