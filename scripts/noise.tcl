#!/usr/bin/env tclsh
# Noise bench

set here [file dirname [info script]]
source [file join $here benchlib.tcl]
source [file join $here measure.tcl]
source [file join $here trim.tcl]

namespace eval noise {
    variable target 3.2e9
    variable referenceHz 1e8
    variable divideRatio 32
    variable workers 2

    # Band of the first run, which the bank's sweep maps to the band nearest 3.2 GHz
    variable openBand 31

    # Points of f(vctrl) on the chosen band, about vmid (V)
    variable tuneSpan 0.3

    # Kicked and unkicked runs: about 200 steps a cycle, a kick every 2.2 ns from 30 ns
    # The oscillator's frequency still drifts by about 1 MHz over 20 ns after 40 ns,
    # which swamps the kicks' steps, so the kicked run is read against an unkicked
    # run of the same start. The I/Q phase relaxes over tens of ns, longer than the
    # spacing, so the model fits every kick's step and that relaxation together.
    variable stepPs 1.5625
    variable firstKickNs 30
    variable spacingNs 2.2
    variable tailNs 8
    variable guardNs 0.6

    # Kick charge and width
    # 10 fC is under 1 % of a tank node's charge swing. Doubled kicks moved the
    # tank's and tails' sensitivities by under 2 % at tt (doc/notes/noise-kick-linearity.md).
    variable charge 10e-15
    variable widthPs 10

    # Kicked nodes of core I and the kicks on each: {group node kind count node read}
    # A slow node moves the frequency while its step lasts, so its kicks are read
    # against the integral of that step on the node that sets the frequency: a
    # varactor gate for vvar, and the gate of each tail mirror (bias_gate_*, which
    # the script probes) for the bias.
    variable kickPlan {
        tank ip fast 8 ip
        switch_tail xqvco.xcorei.sw fast 4 xqvco.xcorei.sw
        coupling_tail xqvco.xcorei.cpl fast 4 xqvco.xcorei.cpl
        vctrl vctrl slow 2 vctrl
        vvar vvar_pin slow 2 xqvco.xcorei.gp
        switch_bias bias_gate_sw slow 2 bias_gate_sw
        coupling_bias bias_gate_cpl slow 2 bias_gate_cpl
    }
    variable driveOhm 1000
}

# Fail at once on an error in an event handler, which would otherwise leave the runs waiting
proc bgerror {message} {
    puts stderr "noise: $message"
    exit 1
}

proc noise::fail {message} {
    puts stderr "noise: $message"
    exit 1
}

proc noise::show {name format value} {
    puts "$name = [format $format $value]"
}

proc noise::figure {log name context} {
    if {[catch {measure::figure $log $name} value]} { fail "$value ($context)" }
    return $value
}

# Sum of ngspice's user and system time over run folders
proc noise::cpuSeconds {folders} {
    set total 0.0
    foreach folder $folders {
        if {[catch {bench::cpuSeconds $folder} seconds]} { fail $seconds }
        set total [expr {$total + $seconds}]
    }
    return $total
}

# Run folders, two ngspice at a time; any failed run fails the bench
proc noise::runAll {folders} {
    variable workers
    set started [clock seconds]
    if {[catch {bench::runAll $folders $workers} logs]} { fail $logs }
    puts "noise: [join [lmap folder $folders {file tail $folder}] {, }] took [expr {[clock seconds] - $started}] s"
    return $logs
}

# Thermal noise of the kit's res_xhigh_po bodies in a .noise deck's cells
# The kit writes that body as a resistor whose value depends on its own voltage,
# which ngspice turns into a behavioural source with no noise, so only the two
# heads of such a resistor are noisy. Each instance gets a noisy resistor of its
# body's value, from the kit's own sheet and width terms at the corner, and a
# noiseless twin of the negative value, which together add 4kT/R and no conductance.
proc noise::resistorNoise {path} {
    set file [file join $path cells.spice]
    set lines {}
    set count 0
    foreach line [split [bench::readFile $file] \n] {
        lappend lines $line
        if {![regexp -nocase {^(x\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_xhigh_po\s+(.*)$} $line - name a b rest]} continue
        if {![regexp -nocase {(?:^|\s)w=([0-9.]+)} $rest - w] || ![regexp -nocase {(?:^|\s)l=([0-9.]+)} $rest - l]} {
            fail "no w or l on the res_xhigh_po line '$line'"
        }
        if {[regexp -nocase {(?:^|\s)(m|mult)=} $rest]} { fail "a res_xhigh_po with m or mult is not handled: '$line'" }
        set body "sw_sky130_fd_pr__res_xhigh_po_rs*($l-0.0592)/($w-0.056+2*sw_polycd-0.0672*max(0.69-$w,0))"
        set tc "tc1={-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2=2.7e-6"
        lappend lines "R${name}_noise $a $b r={$body} $tc"
        lappend lines "R${name}_twin $a $b r={-($body)} $tc noisy=0"
        incr count
    }
    bench::writeFile $file [join $lines \n]
    return $count
}

# Oscillator instance and probes on the tail mirrors' gates
# The gate of each tail is found from the core's schematic: the bias line itself
# without a filter, or the filter's inner node with one.
proc noise::oscillatorLines {cells renames} {
    set qvcoPorts [dict get [trim::cell $cells qvco] ports]
    set corePorts [dict get [trim::cell $cells vco_core] ports]
    set gates [dict create]
    foreach instance [dict get [trim::cell $cells vco_core] instances] {
        lassign $instance name nodes model
        if {[string match *nfet* $model] && [lindex $nodes 0] in {sw cpl}} {
            dict set gates [lindex $nodes 0] [lindex $nodes 1]
        }
    }
    foreach tail {sw cpl} {
        if {![dict exists $gates $tail]} { fail "no tail transistor drives node $tail in vco_core" }
    }
    set text "[trim::instanceLine $cells qvco xqvco $renames]\n"
    foreach instance [dict get [trim::cell $cells qvco] instances] {
        lassign $instance name nodes model
        if {$model ne "vco_core"} continue
        set suffix [expr {$name eq "xcorei" ? "" : "q"}]
        dict for {tail gate} $gates {
            set position [lsearch -exact $corePorts $gate]
            if {$position >= 0} {
                set net [lindex $nodes $position]
                set target [expr {[dict exists $renames $net] ? [dict get $renames $net] : $net}]
            } else {
                set target "xqvco.$name.$gate"
            }
            append text "Vprobe_$tail$suffix bias_gate_$tail$suffix $target 0\n"
        }
    }
    return $text
}

# Run the model; returns its printed figures, and fails on any error
proc noise::model {arguments} {
    global here
    if {[catch {exec python3 [file join $here .. model noise.py] {*}$arguments 2>@ stderr} output]} {
        fail "the noise model failed: $output"
    }
    return $output
}

proc noise::main {argv} {
    variable target
    variable referenceHz
    variable divideRatio
    variable openBand
    variable tuneSpan
    variable stepPs
    variable firstKickNs
    variable spacingNs
    variable tailNs
    variable guardNs
    variable charge
    variable widthPs
    variable kickPlan
    variable driveOhm
    set benchStart [clock seconds]

    # Read the corner and folder from signoff or the command line
    if {[catch {bench::options noise $argv "tclsh scripts/noise.tcl CORNER ?temp=T? ?vdd=V? ?dir=D?"} parsed]} {
        fail $parsed
    }
    dict with parsed {}
    if {[info exists ::env(SIGNOFF_CORNER)]} {
        foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER} {
            if {![info exists ::env($name)]} { fail "$name is not set" }
        }
    }
    file mkdir $folder
    set vmid [expr {$vdd / 2.0}]
    puts "noise: bench at $corner, $vdd V, $temp C in $folder"
    puts "noise: every jitter and phase noise figure is an estimate from simulated sensitivities and .noise of the devices; ngspice's devices are silent in transient"

    # Read the bank's and coil's figures from the cells
    set schematic ""
    foreach name {vco_core bank qvco} {
        append schematic [bench::readFile [file join $bench::root cells $name.sp]] \n
    }
    if {[catch {
        set cells [trim::readSubckts $schematic]
        set inductance [trim::coilInductance $cells]
    } message]} { fail $message }
    set bankLine [trim::instanceLine $cells bank xbank [dict create vss 0]]
    set kickedLines [oscillatorLines $cells [dict create vdd vddq vss 0 vvar vvar_pin]]
    set heldLines [oscillatorLines $cells [dict create vss 0 vvar vvar_pin]]
    set biasLines [oscillatorLines $cells [dict create vss 0]]

    # Prepare one run folder
    set prepare {{name deck parameters {dut ""}} {
        upvar 1 folder folder corner corner temp temp vdd vdd
        set path [file join $folder $name]
        file delete -force $path
        bench::prepare $path [file join $bench::root benches $deck.sp] $corner $temp $vdd
        if {[catch {bench::setParams $path $parameters} message]} { noise::fail $message }
        if {$dut ne ""} { bench::writeFile [file join $path dut.spice] $dut }
        if {[string match noise_* $deck] && $deck ne "noise_isf" && $deck ne "noise_pfd"} {
            puts "noise: $name: [noise::resistorNoise $path] res_xhigh_po bodies given their thermal noise"
        }
        return $path
    }}
    set runs {}

    # Run the bank's band sweep, the oscillator at band 31 and the PFD and pump
    set bands [apply $prepare bands trim_bank {band 0} "$bankLine\n"]
    set open [apply $prepare open osc_band [dict create band $openBand vc0 $vmid span 0 npoints 1 vcap 0]]
    set pfd [apply $prepare pfd noise_pfd [dict create vstart $vmid]]
    set logs [runAll [list $bands $open $pfd]]
    lappend runs $bands $open $pfd
    if {[catch {
        set bandTable [dict get [trim::bankTable [dict get $logs $bands]] bands]
        set openFrequency [lindex [measure::bandPoints [dict get $logs $open]] 0 1]
    } message]} { fail $message }
    set pfdLog [dict get $logs $pfd]
    set icp [expr {1e-6 * [figure $pfdLog icp_ua "PFD and pump run"]}]
    set upWidth [expr {1e-12 * [figure $pfdLog up_width_ps "PFD and pump run"]}]
    set dnWidth [expr {1e-12 * [figure $pfdLog dn_width_ps "PFD and pump run"]}]
    set pumpPower [figure $pfdLog pump_power_mw "PFD and pump run"]
    lassign [trim::predictBand $bandTable $openBand $openFrequency $inductance $target] band predicted
    puts "noise: band $openBand runs at [format %.4f [expr {$openFrequency / 1e9}]] GHz at vmid, so band $band is predicted at [format %.4f [expr {$predicted / 1e9}]] GHz"
    puts "noise: Icp [format %.2f [expr {$icp * 1e6}]] uA, UP [format %.1f [expr {$upWidth * 1e12}]] ps and DN [format %.1f [expr {$dnWidth * 1e12}]] ps a cycle with the edges aligned"

    # Read f(vctrl) on that band, and move once where 3.2 GHz lies outside the pump's window
    set tried {}
    while 1 {
        lappend tried $band
        set tune [apply $prepare tune$band osc_band [dict create band $band vc0 $vmid span $tuneSpan npoints 3 vcap 0]]
        set log [dict get [runAll [list $tune]] $tune]
        lappend runs $tune
        if {[catch {measure::bandPoints $log} points]} { fail "$points (band $band)" }
        set coefficients [measure::polyFit $points $vmid 2]
        set low 0.45
        set high [expr {$vdd - 0.45}]
        if {![catch {measure::polySolve $coefficients $vmid $target $low $high} lock]} break
        set middle [lindex $points 1 1]
        lassign [trim::predictBand $bandTable $band $middle $inductance $target] next predicted
        if {$next in $tried} { fail "3.2 GHz lies outside the pump's window on bands [join $tried {, }]" }
        puts "noise: band $band runs at [format %.4f [expr {$middle / 1e9}]] GHz at vmid and cannot reach 3.2 GHz in the window; trying band $next"
        set band $next
    }
    set kvco [measure::polySlope $coefficients $vmid $lock]
    set qvcoPower [figure $log qvco_power_mw "band $band"]
    set tankLevel [figure $log tank_cm_v "band $band"]
    set tankPeak [figure $log tank_peak_v "band $band"]
    set vvarLevel [figure $log vvar_v "band $band"]
    puts "noise: band $band reaches 3.2 GHz at vctrl [format %.4f $lock] V, Kvco [format %.2f [expr {$kvco / 1e6}]] MHz/V"
    bench::writeFile [file join $folder oscillator.txt] "band = $band\nvctrl_lock_v = $lock\nvvar_v = $vvarLevel\n"

    # Plan the kicks, each at its own point of the cycle
    set period [expr {1.0 / $target}]
    set kicks {}
    set kickText ""
    set index 0
    foreach {group node kind count decayNode} $kickPlan {
        for {set k 0} {$k < $count} {incr k} {
            set time [expr {($firstKickNs + $index * $spacingNs) * 1e-9 + $period * $k / double($count)}]
            set current [expr {$charge / (($widthPs - 1) * 1e-12)}]
            append kickText [format "Ikick%d 0 %s pwl(0 0 %.6e 0 %.6e %.6e %.6e %.6e %.6e 0)\n" $index $node \
                $time [expr {$time + 1e-12}] $current [expr {$time + ($widthPs - 1) * 1e-12}] $current [expr {$time + $widthPs * 1e-12}]]
            lappend kicks [format {{"time": %.6e, "node": "%s", "group": "%s", "kind": "%s", "decay_node": "%s", "charge_c": %.6e, "width_s": %.6e}} \
                $time $node $group $kind $decayNode $charge [expr {$widthPs * 1e-12}]]
            incr index
        }
    }
    set stopNs [expr {$firstKickNs + $index * $spacingNs + $tailNs}]
    set held {"ip", "in", "qp", "qn", "xqvco.xcorei.sw", "xqvco.xcoreq.sw", "xqvco.xcorei.cpl", "xqvco.xcoreq.cpl"}
    set plan [format {{"first_kick_s": %.6e, "spacing_s": %.6e, "guard_s": %.6e, "drive_ohm": %g, "held": [%s], "kicks": [%s]}} \
        [expr {$firstKickNs * 1e-9}] [expr {$spacingNs * 1e-9}] [expr {$guardNs * 1e-9}] $driveOhm $held [join $kicks {, }]]
    puts "noise: $index kicks of [format %.0f [expr {$charge * 1e15}]] fC from $firstKickNs ns, two transients to [format %.1f $stopNs] ns at $stepPs ps, kicked and unkicked"

    # Run the kicked and unkicked oscillator, then the pump's noise and the divider chain
    set oscillatorParameters [dict create band $band vc $lock vvar_level $vvarLevel tstep ${stepPs}p tstop ${stopNs}n]
    set isf [apply $prepare isf noise_isf $oscillatorParameters $kickedLines]
    bench::writeFile [file join $isf kicks.spice] $kickText
    bench::writeFile [file join $isf plan.json] $plan
    set unkicked [apply $prepare unkicked noise_isf $oscillatorParameters $kickedLines]
    bench::writeFile [file join $unkicked kicks.spice] "* No kicks in the reference run\n"
    set pump [apply $prepare pump noise_pump [dict create vc $lock]]
    set div [apply $prepare div noise_div [dict create vcm $tankLevel amplitude $tankPeak f0 $target]]
    set logs [runAll [list $isf $unkicked $pump $div]]
    lappend runs $isf $unkicked $pump $div
    set qvcoPower [figure [dict get $logs $unkicked] qvco_power_mw "unkicked run"]
    set chainPower [figure [dict get $logs $div] chain_power_mw "divider run"]

    # Fit the kicks' phase steps against the unkicked run
    set output [model [list isf [file join $isf isf_wave.txt] [file join $unkicked isf_wave.txt] \
        [file join $isf plan.json] [file join $isf isf.json]]]
    foreach line [split $output \n] { puts "noise: kick fit: $line" }
    foreach name {gain_sw gain_cpl gain_vvar kvco_kick_hz_per_v vctrl_cap_f} {
        set $name [figure $output $name "kick fit"]
    }
    puts "noise: Kvco from the vctrl kicks [format %.2f [expr {$kvco_kick_hz_per_v / 1e6}]] MHz/V, against [format %.2f [expr {$kvco / 1e6}]] MHz/V from the band's points"

    # Run the oscillator's bias points, the bias lines and the filter
    set qvco [apply $prepare qvco noise_qvco [dict create band $band vc $lock vvar_level $vvarLevel] $heldLines]
    file copy -force [file join $isf held.spice] [file join $qvco held.spice]
    set bias [apply $prepare bias noise_bias [dict create band $band vc $lock gain_sw $gain_sw gain_cpl $gain_cpl gain_vvar $gain_vvar] $biasLines]
    set lpf [apply $prepare lpf noise_lpf [dict create cvar $vctrl_cap_f]]
    set logs [runAll [list $qvco $bias $lpf]]
    lappend runs $qvco $bias $lpf
    set lpfLog [dict get $logs $lpf]

    # Write the corner's figures and run the model
    set power [expr {$qvcoPower + $chainPower + $pumpPower}]
    puts "noise: power_mw is the supply power of the simulated blocks: QVCO [format %.2f $qvcoPower] mW (unkicked run),\
          divider chain and one output buffer [format %.2f $chainPower] mW, bias, PFD and pump [format %.2f $pumpPower] mW;\
          the Q output buffer, the matched load and the phase-order check are not counted"
    set values [dict create corner "\"$corner\"" f_ref_hz $referenceHz divide_ratio $divideRatio \
        kvco_hz_per_v $kvco icp_a $icp r1_ohm [figure $lpfLog r1_ohm filter] c1_f [figure $lpfLog c1_f filter] \
        c2_f [figure $lpfLog c2_f filter] cvar_f $vctrl_cap_f vdd_v $vdd power_mw $power \
        up_width_s $upWidth dn_width_s $dnWidth \
        qvco_dir "\"qvco\"" bias_file "\"bias/bias_noise.txt\"" pump_up_file "\"pump/pump_up_noise.txt\"" \
        pump_dn_file "\"pump/pump_dn_noise.txt\"" r1_file "\"lpf/r1_noise.txt\"" \
        div_log "\"div/bench.log\"" div_wave "\"div/chain_wave.txt\""]
    set items {}
    dict for {key value} $values { lappend items "\"$key\": $value" }
    bench::writeFile [file join $folder corner.json] "{\n  [join $items ",\n  "]\n}\n"
    set figures [model [list jitter [file join $folder corner.json] [file join $folder spectra.json]]]

    # Print the figures
    puts "noise: the loop shapes each source with Kvco, Icp, R1, C1, C2 and the varactors on vctrl from this corner's runs"
    puts "noise: the reference is assumed, -140 dBc/Hz at 10 kHz falling 20 dB a decade to a -155 dBc/Hz floor"
    puts "noise: pn_*_dbc are the free-running oscillator's, bias included; jitter is integrated from 10 kHz to 50 MHz"
    show band %d $band
    show vctrl_lock_v %.4f $lock
    show kvco_mhz_per_v %.2f [expr {$kvco / 1e6}]
    show kvco_kick_mhz_per_v %.2f [expr {$kvco_kick_hz_per_v / 1e6}]
    show vctrl_cap_pf %.3f [expr {$vctrl_cap_f * 1e12}]
    show icp_ua %.2f [expr {$icp * 1e6}]
    show up_width_ps %.1f [expr {$upWidth * 1e12}]
    show dn_width_ps %.1f [expr {$dnWidth * 1e12}]
    puts $figures
    show cpu_s %.0f [cpuSeconds $runs]
    show wall_s %d [expr {[clock seconds] - $benchStart}]
}

# Cross-check: the free-running QVCO with seeded white noise at the held nodes
# The sources carry 20 dB more than .noise gives, so that the phase diffusion
# stands well above the transient's numerical noise; the figures take it back.
proc noise::check {argv} {
    variable target
    variable stepPs
    if {[catch {bench::options noise $argv "tclsh scripts/noise.tcl check CORNER ?dir=D?"} parsed]} { fail $parsed }
    dict with parsed {}
    set gain 100
    set stopNs 120
    foreach path [list [file join $folder oscillator.txt] [file join $folder isf isf.json] \
                      [file join $folder isf dut.spice] [file join $folder qvco dut.spice]] {
        if {![file exists $path]} { fail "no $path; run the noise bench at $corner first" }
    }
    set setup [bench::readFile [file join $folder oscillator.txt]]
    foreach name {band vctrl_lock_v vvar_v} { set $name [figure $setup $name "the bench's oscillator.txt"] }
    puts "noise: check at $corner on band $band, vctrl [format %.4f $vctrl_lock_v] V, from the bench in $folder"

    # Simulate exactly the bench's netlist and models
    set ::env(SIGNOFF_HEADER) [file join $folder isf header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $folder isf cells.spice]

    # Read each held node's white noise near f0 at four bias points
    set held [file join $folder check_held]
    file delete -force $held
    bench::prepare $held [file join $bench::root benches noise_qvco.sp] $corner $temp $vdd
    resistorNoise $held
    bench::setParams $held [dict create band $band vc $vctrl_lock_v vvar_level $vvar_v]
    file copy -force [file join $folder qvco dut.spice] [file join $held dut.spice]
    model [list check-held [file join $folder isf isf.json] $target [file join $held held.spice]]
    runAll [list $held]
    puts [model [list check-sources [file join $folder isf isf.json] $held $gain [file join $held sources.spice]]]

    # Run the oscillator with those currents, seeded by the header's seed, and without them
    # The noiseless run takes out the start-up's drift of the frequency, which
    # over 10 ns moves the phase as much as the noise does.
    set runs {}
    foreach name {check_run check_reference} sources [list [bench::readFile [file join $held sources.spice]] "* No noise\n"] {
        set run [file join $folder $name]
        file delete -force $run
        bench::prepare $run [file join $bench::root benches noise_isf.sp] $corner $temp $vdd
        bench::setParams $run [dict create band $band vc $vctrl_lock_v vvar_level $vvar_v tstep ${stepPs}p tstop ${stopNs}n]
        bench::writeFile [file join $run kicks.spice] $sources
        file copy -force [file join $folder isf dut.spice] [file join $run dut.spice]
        lappend runs $run
    }
    runAll $runs

    # Compare the phase diffusion with the sensitivities' prediction for the same sources
    puts "noise: both figures are for stationary white currents at the held nodes, flicker left out; the bench's own estimate adds the cycle's modulation"
    puts [model [list check [file join $folder check_run isf_wave.txt] [file join $folder check_reference isf_wave.txt] \
                     [file join $folder isf isf.json] $held $gain 40e-9]]
    show cpu_s %.0f [cpuSeconds [list $held {*}$runs]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "check"} {
        noise::check [lrange $argv 1 end]
    } else {
        noise::main $argv
    }
}
