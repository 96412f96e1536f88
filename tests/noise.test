# Tests of the noise bench's resistor noise

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts noise.tcl]

# Turn the bench's exit on failure into an error that a test can read
proc noise::fail {message} { error $message }

set scratch [makeDirectory noise_cases]
testConstraint ngspice [expr {![catch {exec sh -c "command -v ngspice"}]}]

# Write cells.spice into a fresh folder and return the folder
proc cellsFolder {name text} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    bench::writeFile [file join $folder cells.spice] $text
    return $folder
}

test resistor-noise-pair {each res_xhigh_po gets a noisy resistor and a noiseless negative twin across it} -body {
    set folder [cellsFolder pair ".subckt filt a b vss\nXR1 a b vss sky130_fd_pr__res_xhigh_po w=0.35 l=640 \$ comment\n.ends filt\n"]
    set count [noise::resistorNoise $folder]
    set text [bench::readFile [file join $folder cells.spice]]
    list $count [regexp -line {^RXR1_noise a b r=\{sw_sky130_fd_pr__res_xhigh_po_rs\*\(640-0\.0592\)/} $text] \
        [regexp -line {^RXR1_twin a b r=\{-\(.*\)\} .* noisy=0$} $text] [regexp -line {^RXR1_noise .* noisy=0} $text]
} -result {1 1 1 0}

test resistor-noise-other-devices {other resistors and devices are left alone} -body {
    set folder [cellsFolder other "XR2 a b vss sky130_fd_pr__res_high_po w=1.41 l=50.9\nXM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"]
    noise::resistorNoise $folder
} -result 0

test resistor-noise-multiplier {a multiplied res_xhigh_po is refused, not silently summed} -body {
    set folder [cellsFolder mult "XR3 a b vss sky130_fd_pr__res_xhigh_po w=0.35 l=100 mult=2\n"]
    noise::resistorNoise $folder
} -returnCodes error -match glob -result {*m or mult is not handled*}

test resistor-noise-value {the added resistor has the kit body's value at tt, within 1 %} -constraints ngspice -body {
    set folder [cellsFolder value "XR1 a 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=640\n"]
    noise::resistorNoise $folder
    bench::writeHeader [file join $folder header.spice] tt 27 1.8
    set cells [bench::readFile [file join $folder cells.spice]]
    regexp -line {^RXR1_noise (.*)$} $cells - noisy
    bench::writeFile [file join $folder bench.sp] [join [list "* resistor value" ".include header.spice" \
        "Va a 0 0.1" "XR1 a 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=640" \
        "Vb b 0 0.1" "RXR1_noise b 0 [lrange $noisy 2 end]" \
        ".control" "op" "print 0.1/abs(i(va)) 0.1/abs(i(vb))" ".endc" ".end"] \n]
    set log [exec sh -c "cd '$folder' && ngspice -b bench.sp 2>&1"]
    regexp {0\.1/abs\(i\(va\)\) = ([0-9.eE+-]+)} $log - kit
    regexp {0\.1/abs\(i\(vb\)\) = ([0-9.eE+-]+)} $log - added
    expr {abs($added / $kit - 1) < 0.01}
} -result 1

cleanupTests
