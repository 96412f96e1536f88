#!/usr/bin/env tclsh
# Trim bench

set here [file dirname [info script]]
source [file join $here benchlib.tcl]
source [file join $here measure.tcl]

namespace eval trim {
    variable target 3.2e9

    # Capacitance added to each node of tank I for the sensitivity (F)
    # 2.5 fF moves the I/Q phase by about 3 degrees at tt, where the phase is
    # still linear in the capacitance.
    variable detune 2.5e-15

    # Trim codes
    variable largest 63
    variable halfCode 32

    # Band of the first run, which opens every band switch
    variable openBand 31

    # Run lengths (ns)
    # The I/Q phase settles with a time constant of about 12 ns at tt, so the
    # phase is read from 56 ns, and every run starts from the same kick so the
    # rest of the start-up cancels in the differences.
    variable stopNs 76
    variable readNs 56
    variable openStopNs 40
    variable openReadNs 30
    variable stepPs 3

    # Largest distance from 3.2 GHz of the chosen band's run, in band steps
    variable bandTolerance 0.5

    # Share of the bank's small-signal change of capacitance between bands that the
    # oscillating tank sees
    # Predicted from band 31 with the whole change, the band that the bench keeps ran
    # 12.4 and 13.7 MHz above its prediction at tt and ff, and the bench moved one band
    # down; at ss it ran 9.4 MHz above. The three read 0.952, 0.950 and 0.959 of the
    # change (sign-off run of the tree before this share), so the prediction takes 0.953
    # and the move stays for a band that still lands over half a step off.
    variable bankShare 0.953

    # Parallel ngspice runs
    variable workers 2

    # I-Q capacitance the trim must span each way, as a share of the tank's
    variable rangeNeeded 0.006

    # Kit limits, printed beside the measured voltages
    # cap_var_lvt: the .SETSOA lines of sky130_fd_pr__cap_var_lvt.model.spice allow
    # |v(c0, c1)| up to 2.071 V over 100 ns, 2.161 V over 20 ns and 2.301 V at any
    # time; an oscillator holds its swing for longer than 100 ns, so 2.071 V applies.
    # nfet_01v8: the kit's models carry no .SETSOA, and its device documentation
    # (1.8V NMOS FET, operating voltages where the SPICE models are valid) gives
    # VDS and VGS 0 to 1.95 V; the band switch is symmetric, so 1.95 V holds for
    # gate to drain as well.
    variable varactorLimit 2.071
    variable switchLimit 1.95
}

proc trim::fail {message} {
    puts stderr "trim: $message"
    exit 1
}

proc trim::show {name format value} {
    puts "$name = [format $format $value]"
}

# Value of a SPICE number with its scale suffix
proc trim::spiceNumber {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$} $text - number suffix]} {
        error "'$text' is not a SPICE number"
    }
    if {$suffix eq ""} { return [expr {double($number)}] }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

# Subcircuits of a netlist: name to a dict of ports, instances and elements
# An instance is {name nodes model}; continuation lines are joined and comments dropped.
proc trim::readSubckts {text} {
    set lines {}
    foreach line [split [string tolower $text] \n] {
        regsub {\$.*$} $line {} line
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} continue
        if {[regexp {^\+(.*)$} $line - rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    set cells [dict create]
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} {
            set current [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} break
                lappend ports $word
            }
            dict set cells $current [dict create ports $ports instances {} elements {}]
        } elseif {[lindex $words 0] eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string index [lindex $words 0] 0] eq "x"} {
            set nodes {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} break
                lappend nodes $word
            }
            set model [lindex $nodes end]
            dict with cells $current {
                lappend instances [list [lindex $words 0] [lrange $nodes 0 end-1] $model]
            }
        } elseif {$current ne ""} {
            dict with cells $current { lappend elements $words }
        }
    }
    return $cells
}

proc trim::cell {cells name} {
    if {![dict exists $cells $name]} { error "no subcircuit $name" }
    return [dict get $cells $name]
}

# Each bank's code for a signed trim code
# The code is signed magnitude: tank I takes a positive code, tank Q the magnitude
# of a negative one.
proc trim::bankCodes {code} {
    variable largest
    if {![string is integer -strict $code] || abs($code) > $largest} {
        error "trim code $code is outside -$largest to $largest"
    }
    return [list [expr {max($code, 0)}] [expr {max(-$code, 0)}]]
}

# Check that the bank has the six trim bits of the code
proc trim::checkTrimBits {cells} {
    set bits [lmap port [dict get [cell $cells bank] ports] {
        expr {[regexp {^t\d+$} $port] ? $port : [continue]}
    }]
    if {$bits ne {t0 t1 t2 t3 t4 t5}} { error "the bank has trim ports {$bits}, not t0 to t5" }
}

# Instance line of a cell whose ports join deck nets of the same name
proc trim::instanceLine {cells name instance renames} {
    set nodes {}
    foreach port [dict get [cell $cells $name] ports] {
        lappend nodes [expr {[dict exists $renames $port] ? [dict get $renames $port] : $port}]
    }
    return "$instance [join $nodes] $name"
}

# Differential coil inductance of tank I
proc trim::coilInductance {cells} {
    foreach element [dict get [cell $cells qvco] elements] {
        if {[lindex $element 0] eq "lci"} { return [spiceNumber [lindex $element 3]] }
    }
    error "the qvco has no coil LcI"
}

# Kind of a watched device, and its terminal pairs
# A varactor is watched gate to well, a band switch across each pair of drain, gate
# and source. A band switch is an NMOS between two inner nets whose gate a band bit
# drives, directly or through one inverter.
proc trim::deviceKind {block instances index} {
    lassign [lindex $instances $index] name nodes model
    if {[string match *cap_var* $model]} {
        return [list [expr {$block eq "vco_core" ? "core_varactor" : "trim_varactor"}] {{0 1}}]
    }
    if {$block ne "bank" || ![string match *__nfet* $model]} { return {} }
    lassign $nodes drain gate source
    if {$drain in {vdd vss} || $source in {vdd vss}} { return {} }
    set bit $gate
    foreach other $instances {
        if {[lindex $other 1 0] eq $gate} { set bit [lindex $other 1 1] }
    }
    if {![regexp {^b\d+$} $gate] && ![regexp {^b\d+$} $bit]} { return {} }
    return [list band_switch {{0 1} {1 2} {0 2}}]
}

# Devices of a block with their nets as the block sees them, through any subcircuits
# Returns a list of {path kind pairs nets}, where path is relative to the block.
proc trim::blockDevices {cells block model {prefix ""} {netMap {}}} {
    set result {}
    set instances [dict get [cell $cells $model] instances]
    for {set index 0} {$index < [llength $instances]} {incr index} {
        lassign [lindex $instances $index] name nodes child
        set nets [lmap node $nodes {expr {[dict exists $netMap $node] ? [dict get $netMap $node] : $node}}]
        if {[dict exists $cells $child]} {
            set ports [dict get [cell $cells $child] ports]
            if {[llength $ports] != [llength $nodes]} { error "$name in $model has [llength $nodes] nodes for the [llength $ports] ports of $child" }
            set childMap [dict create]
            foreach port $ports net $nets { dict set childMap $port $net }
            lappend result {*}[blockDevices $cells $block $child "$prefix$name." $childMap]
            continue
        }
        set kind [deviceKind $block $instances $index]
        if {$kind eq {}} continue
        lappend result [list "$prefix$name" {*}$kind $nets]
    }
    return $result
}

# Whether every inner net of the schematic devices is in the simulated netlist
proc trim::namesKept {devices ports known} {
    foreach device $devices {
        foreach net [lindex $device 3] {
            if {$net ni $ports && $net ni $known} { return 0 }
        }
    }
    return 1
}

# Watched devices of an extracted bank, whose inner nets have no schematic names
# A varactor is watched gate to well. A band switch is an NMOS with neither drain nor
# source on a supply: the pull-downs and drivers each have one on vss or vdd.
proc trim::extractedDevices {instances} {
    set result {}
    foreach instance $instances {
        lassign $instance name nodes model
        if {[string match *cap_var* $model]} {
            lappend result [list $name trim_varactor {{0 1}} [lrange $nodes 0 1]]
        } elseif {[string match *__nfet* $model]} {
            lassign $nodes drain gate source
            if {[regexp {^(vdd|vss)(\.|$)} $drain] || [regexp {^(vdd|vss)(\.|$)} $source]} continue
            lappend result [list $name band_switch {{0 1} {1 2} {0 2}} [list $drain $gate $source]]
        }
    }
    return $result
}

# Probes: for each kind, a list of {device nodeA nodeB} in the deck's node names
# Inner nets keep their schematic names; a net that the simulated netlist lacks is
# an error, because its voltage could not be read. A pair of nets is watched once.
proc trim::probes {cells netlist qvcoRenames} {
    set simulated [readSubckts $netlist]
    set result [dict create]
    set seen [dict create]
    foreach instance [dict get [cell $cells qvco] instances] {
        lassign $instance name nodes model
        if {$model ni {vco_core bank}} continue
        set ports [dict get [cell $cells $model] ports]
        set path "xqvco.$name"
        set body [join [concat [dict get [cell $simulated $model] instances] [dict get [cell $simulated $model] elements]]]
        set known [lsort -unique [regexp -all -inline {[^\s{}]+} $body]]
        set devices [blockDevices $cells $model $model]
        if {$model eq "bank" && ![namesKept $devices [dict get [cell $cells $model] ports] $known]} {
            set devices [extractedDevices [dict get [cell $simulated $model] instances]]
        }
        foreach device $devices {
            lassign $device devicePath kind pairs terminals
            set deckNodes {}
            foreach net $terminals {
                set position [lsearch -exact $ports $net]
                if {$position >= 0} {
                    set outer [lindex $nodes $position]
                    if {[dict exists $qvcoRenames $outer]} { set outer [dict get $qvcoRenames $outer] }
                    lappend deckNodes $outer
                } else {
                    if {$net ni $known} { error "the simulated $model has no net $net (device $devicePath)" }
                    lappend deckNodes "$path.$net"
                }
            }
            foreach pair $pairs {
                set first [lindex $deckNodes [lindex $pair 0]]
                set second [lindex $deckNodes [lindex $pair 1]]
                if {$first eq $second || [dict exists $seen "$kind $first $second"]} continue
                dict set seen "$kind $first $second" 1
                dict lappend result $kind [list "$path.$devicePath" $first $second]
            }
        }
    }
    return $result
}

# Read an ngspice wrdata table whose columns may repeat the scale; the first copy is kept
proc trim::readWave {path} {
    if {![file exists $path]} { error "no waveform file $path" }
    set lines [split [string trim [bench::readFile $path]] \n]
    if {[llength $lines] < 3} { error "$path holds no samples" }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [dict create]
    set index 0
    foreach name $names {
        if {![dict exists $columns $name]} { dict set columns $name $index }
        incr index
    }
    set data [dict create]
    dict for {name index} $columns { dict set data $name {} }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} { error "$path line $row has [llength $fields] fields, not [llength $names]" }
        dict for {name index} $columns { dict lappend data $name [lindex $fields $index] }
    }
    foreach name [dict keys $data] {
        foreach value [dict get $data $name] {
            if {![string is double -strict $value]} { error "$path: '$value' in $name is not a number" }
        }
    }
    return $data
}

proc trim::nodeValues {wave node} {
    if {$node in {0 gnd}} { return [lrepeat [llength [dict get $wave time]] 0.0] }
    return [measure::column $wave $node]
}

# I/Q phase over a window: mean lag of Q's rise behind I's, frequency, and the
# lag's change from the first half to the second
proc trim::phase {wave from} {
    set times [measure::column $wave time]
    set in [nodeValues $wave in]
    set qn [nodeValues $wave qn]
    set vi [lmap p [nodeValues $wave ip] n $in {expr {$p - $n}}]
    set vq [lmap p [nodeValues $wave qp] n $qn {expr {$p - $n}}]
    set risesI [measure::within [measure::crossings $times $vi 0 rise] $from [lindex $times end]]
    set risesQ [measure::crossings $times $vq 0 rise]
    if {[llength $risesI] < 9} { error "only [llength $risesI] rises of tank I in the read window" }
    set lag [measure::lagDeg $risesI $risesQ]
    set middle [expr {[llength $risesI] / 2}]
    set early [measure::lagDeg [lrange $risesI 0 $middle] $risesQ]
    set late [measure::lagDeg [lrange $risesI $middle end] $risesQ]
    set frequency [expr {([llength $risesI] - 1) / ([lindex $risesI end] - [lindex $risesI 0])}]
    set swing [expr {([tcl::mathfunc::max {*}$vi] - [tcl::mathfunc::min {*}$vi]) / 2.0}]
    return [dict create lag $lag drift [expr {$late - $early}] frequency $frequency swing $swing]
}

# Largest voltage of each kind over a window: {kind {volts device netA netB}}
proc trim::largestVoltages {wave probes} {
    set result [dict create]
    dict for {kind list} $probes {
        set best {-1 {} {} {}}
        foreach probe $list {
            lassign $probe device first second
            set a [nodeValues $wave $first]
            set b [nodeValues $wave $second]
            set largest [tcl::mathfunc::max {*}[lmap x $a y $b {expr {abs($x - $y)}}]]
            if {$largest > [lindex $best 0]} { set best [list $largest $device $first $second] }
        }
        dict set result $kind $best
    }
    return $result
}

# Band and trim tables of the bank run: {bands {band c} codes {code c}}, differential fF
proc trim::bankTable {log} {
    variable largest
    set bands [dict create]
    set codes [dict create]
    foreach {- kind index value} [regexp -all -inline -line {^(band|code) (\d+)\n\s*c_diff_ff = (\S+)} $log] {
        dict set [expr {$kind eq "band" ? "bands" : "codes"}] $index $value
    }
    if {[dict size $bands] != 32} { error "the bank run printed [dict size $bands] of 32 bands" }
    if {[dict size $codes] != $largest + 1} { error "the bank run printed [dict size $codes] of [expr {$largest + 1}] trim codes" }
    return [dict create bands $bands codes $codes]
}

# Band nearest the target, predicted from one run's frequency and the bank's band table
# The tank's differential capacitance at the run is 1/(w^2 L); another band adds
# the given share of the bank's change.
proc trim::predictBand {bands runBand frequency inductance target {share 1.0}} {
    set tank [expr {1.0 / (pow(2 * acos(-1) * $frequency, 2) * $inductance)}]
    set best {}
    dict for {band c} $bands {
        set total [expr {$tank + $share * ($c - [dict get $bands $runBand]) * 1e-15}]
        set predicted [expr {1.0 / (2 * acos(-1) * sqrt($inductance * $total))}]
        if {$best eq {} || abs($predicted - $target) < abs([lindex $best 1] - $target)} {
            set best [list $band $predicted]
        }
    }
    return $best
}

# I-Q capacitance a node against the signed code, from the bank's trim table
# A node of a differential tank sees twice the bank's differential capacitance.
proc trim::nodeDifference {codes code} {
    lassign [bankCodes $code] codeI codeQ
    return [expr {2e-15 * ([dict get $codes $codeI] - [dict get $codes $codeQ])}]
}

# Steps between adjacent signed codes over the whole span, in F a node
proc trim::codeSteps {codes} {
    variable largest
    set steps [dict create]
    for {set code -$largest} {$code < $largest} {incr code} {
        dict set steps $code [expr {[nodeDifference $codes [expr {$code + 1}]] - [nodeDifference $codes $code]}]
    }
    return $steps
}

proc trim::main {argv} {
    variable target
    variable detune
    variable openBand
    variable largest
    variable halfCode
    variable stopNs
    variable readNs
    variable openStopNs
    variable openReadNs
    variable stepPs
    variable bandTolerance
    variable bankShare
    variable workers
    variable varactorLimit
    variable switchLimit
    variable rangeNeeded
    set benchStart [clock seconds]

    # Read the corner and folder from signoff or the command line
    if {[catch {bench::options trim $argv "tclsh scripts/trim.tcl CORNER ?temp=T? ?vdd=V? ?dir=D?"} parsed]} {
        fail $parsed
    }
    dict with parsed {}
    file mkdir $folder
    puts "trim: bench at $corner, $vdd V, $temp C in $folder"

    # Read the cells' ports and devices
    set schematic ""
    foreach name {vco_core bank qvco} {
        append schematic [bench::readFile [file join $bench::root cells $name.sp]] \n
    }
    if {[catch {
        set cells [readSubckts $schematic]
        checkTrimBits $cells
        set inductance [coilInductance $cells]
    } message]} { fail $message }
    set qvcoRenames [dict create vdd vddq vss 0]
    set qvcoLine [instanceLine $cells qvco xqvco $qvcoRenames]
    set bankLine [instanceLine $cells bank xbank [dict create vss 0]]
    puts "trim: codes -$largest to $largest, coil [format %.3g $inductance] H"

    # Prepare one run folder
    set prepare {{name deck parameters dut} {
        upvar 1 folder folder corner corner temp temp vdd vdd
        set path [file join $folder $name]
        file delete -force $path
        bench::prepare $path [file join $bench::root benches $deck.sp] $corner $temp $vdd
        bench::setParams $path $parameters
        bench::writeFile [file join $path dut.spice] $dut
        return $path
    }}
    set window [list tstop ${stopNs}n tstart ${readNs}n step ${stepPs}p]

    # Find the probes on the simulated netlist
    set bandFolder [apply $prepare bands trim_bank {band 0} "$bankLine\n"]
    if {[catch {probes $cells [bench::readFile [file join $bandFolder cells.spice]] $qvcoRenames} probes]} { fail $probes }
    foreach kind {core_varactor trim_varactor band_switch} {
        if {![dict exists $probes $kind]} { fail "no device of kind $kind was found to watch" }
    }
    set saved {ip in qp qn}
    dict for {kind list} $probes {
        foreach probe $list {
            foreach node [lrange $probe 1 2] {
                if {$node ni $saved && $node ni {0 gnd}} { lappend saved $node }
            }
        }
        puts "trim: [llength $list] terminal pairs of kind $kind"
    }
    set oscillator "$qvcoLine\n.save [join [lmap node $saved {string cat v( $node )}]] v(vdd) i(vmeter)\n"

    # Run the bank's band sweep and the oscillator with every band switch open
    set open [apply $prepare open trim [dict create band $openBand \
        tstop ${openStopNs}n tstart ${openReadNs}n step ${stepPs}p] $oscillator]
    set started [clock seconds]
    if {[catch {bench::runAll [list $bandFolder $open] $workers} logs]} { fail $logs }
    puts "trim: band sweep and band $openBand took [expr {[clock seconds] - $started}] s"
    if {[catch {
        set bandTable [dict get [bankTable [dict get $logs $bandFolder]] bands]
        set openWave [readWave [file join $open trim_wave.txt]]
        set openPhase [phase $openWave [expr {$openReadNs * 1e-9}]]
    } message]} { fail $message }

    # Choose the band nearest 3.2 GHz, and move once more if its run lands over half a band step off
    lassign [predictBand $bandTable $openBand [dict get $openPhase frequency] $inductance $target $bankShare] band predicted
    set tankAtTarget [expr {1.0 / (pow(2 * acos(-1) * $target, 2) * $inductance)}]
    set bandStep [expr {([dict get $bandTable 0] - [dict get $bandTable 31]) * 1e-15 / 31 / (2 * $tankAtTarget) * $target}]
    puts "trim: band $openBand runs at [format %.4f [expr {[dict get $openPhase frequency] / 1e9}]] GHz, band $band predicted at [format %.4f [expr {$predicted / 1e9}]] GHz, band step [format %.1f [expr {$bandStep / 1e6}]] MHz"
    set runs [dict create]
    set tried {}
    while 1 {
        lappend tried $band
        set base [apply $prepare base trim [dict create band $band {*}$window] $oscillator]
        set detuned [apply $prepare detune trim [dict create band $band cadd $detune {*}$window] $oscillator]
        set started [clock seconds]
        if {[catch {bench::runAll [list $base $detuned] $workers} logs]} { fail $logs }
        puts "trim: band $band at code 0, with and without the detuning, took [expr {[clock seconds] - $started}] s"
        if {[catch {phase [readWave [file join $base trim_wave.txt]] [expr {$readNs * 1e-9}]} basePhase]} { fail $basePhase }
        set frequency [dict get $basePhase frequency]
        if {abs($frequency - $target) <= $bandTolerance * $bandStep} break
        lassign [predictBand $bandTable $band $frequency $inductance $target $bankShare] next predicted
        if {$next in $tried} break
        puts "trim: band $band runs at [format %.4f [expr {$frequency / 1e9}]] GHz, over half a band step from 3.2 GHz, so the bench moves to band $next"
        set band $next
    }
    if {abs($frequency - $target) > $bandStep} {
        fail "the oscillator runs at [format %.4f [expr {$frequency / 1e9}]] GHz at band $band, more than a band step from 3.2 GHz"
    }
    dict set runs base $base
    dict set runs detune $detuned

    # Run the largest code each way and the bank's trim sweep at the band
    set bankFolder [apply $prepare bank trim_bank [dict create band $band] "$bankLine\n"]
    foreach {name code} [list positive $largest negative -$largest] {
        lassign [bankCodes $code] codeI codeQ
        dict set runs $name [apply $prepare $name trim [dict create band $band trimi $codeI trimq $codeQ {*}$window] $oscillator]
    }
    set started [clock seconds]
    if {[catch {bench::runAll [list [dict get $runs positive] [dict get $runs negative] $bankFolder] $workers} logs]} { fail $logs }
    puts "trim: codes $largest and -$largest and the trim sweep took [expr {[clock seconds] - $started}] s"
    if {[catch {dict get [bankTable [dict get $logs $bankFolder]] codes} codeTable]} { fail $codeTable }
    set steps [codeSteps $codeTable]
    set rangePosF [nodeDifference $codeTable $largest]
    set rangeNegF [expr {-[nodeDifference $codeTable -$largest]}]
    set halfF [nodeDifference $codeTable $halfCode]

    # Check linearity: the trim's own capacitance as a fixed capacitor, and half the code
    dict set runs fixed [apply $prepare fixed trim [dict create band $band cadd $rangePosF {*}$window] $oscillator]
    lassign [bankCodes $halfCode] codeI codeQ
    dict set runs half [apply $prepare half trim [dict create band $band trimi $codeI trimq $codeQ {*}$window] $oscillator]
    set started [clock seconds]
    if {[catch {bench::runAll [list [dict get $runs fixed] [dict get $runs half]] $workers} logs]} { fail $logs }
    puts "trim: [format %.2f [expr {$rangePosF * 1e15}]] fF fixed on tank I and code $halfCode took [expr {[clock seconds] - $started}] s"

    # Measure the phase and the device voltages of every run
    set phases [dict create]
    set voltages [dict create]
    dict for {name path} [dict merge [dict create open $open] $runs] {
        if {[catch {
            set wave [expr {$name eq "open" ? $openWave : [readWave [file join $path trim_wave.txt]]}]
            set result [expr {$name eq "open" ? $openPhase : [phase $wave [expr {$readNs * 1e-9}]]}]
            set found [largestVoltages $wave $probes]
        } message]} { fail "$message ($name run)" }
        if {abs([dict get $result lag] - 90) > 45} {
            fail "$name run: Q lags I by [format %.1f [dict get $result lag]] deg, so the oscillator left the Q-lagging mode"
        }
        if {![regexp -line {^power_mw = (\S+)$} [bench::readFile [file join $path bench.log]] - power]} {
            fail "$name run printed no power"
        }
        dict set result power $power
        dict set phases $name $result
        set group [expr {$name eq "open" ? "open" : "band"}]
        dict for {kind best} $found {
            if {![dict exists $voltages $group $kind] || [lindex $best 0] > [lindex [dict get $voltages $group $kind] 0]} {
                dict set voltages $group $kind [linsert $best 1 $name]
            }
        }
        puts "trim: $name run, Q lags I by [format %.4f [dict get $result lag]] deg (drift [format %.4f [dict get $result drift]]), [format %.5f [expr {[dict get $result frequency] / 1e9}]] GHz"
    }

    # Sensitivity from the detuning, against the tank capacitance a node from the frequency and the coil
    set baseLag [dict get $phases base lag]
    set omega [expr {2 * acos(-1) * [dict get $phases base frequency]}]
    set tankNode [expr {2.0 / ($omega * $omega * $inductance)}]
    set degree [expr {acos(-1) / 180}]
    set shift {{name} { upvar 1 phases phases baseLag baseLag; expr {[dict get $phases $name lag] - $baseLag} }}
    set moved [apply $shift detune]
    set sensitivity [expr {abs($moved * $degree) / ($detune / $tankNode)}]
    set sensitivityFixed [expr {abs([apply $shift fixed] * $degree) / ($rangePosF / $tankNode)}]

    # Range from the runs at the largest codes, with the sensitivity each implies
    set rangePos [apply $shift positive]
    set rangeNeg [apply $shift negative]
    set sensitivityPos [expr {abs($rangePos * $degree) / ($rangePosF / $tankNode)}]
    set sensitivityNeg [expr {abs($rangeNeg * $degree) / ($rangeNegF / $tankNode)}]
    set halfDeg [apply $shift half]
    set halfLinearity [expr {100.0 * ($halfDeg / $rangePos - $halfF / $rangePosF)}]

    # Steps in degrees, each at the steepest slope measured between code 0 and either end
    # The phase bends over the span, so no single slope holds everywhere, and the
    # steepest one bounds every step.
    set slopes [list [expr {$sensitivity / $tankNode / $degree}] \
        [expr {abs($halfDeg) / $halfF}] \
        [expr {abs($rangePos - $halfDeg) / ($rangePosF - $halfF)}] \
        [expr {abs($rangeNeg) / $rangeNegF}]]
    set slope [tcl::mathfunc::max {*}$slopes]
    set stepValues [dict values $steps]
    set largestStep [tcl::mathfunc::max {*}$stepValues]
    set smallestStep [tcl::mathfunc::min {*}$stepValues]
    set monotonic [expr {$smallestStep > 0}]
    set codeAt {{value} { upvar 1 steps steps; dict for {code step} $steps { if {$step == $value} { return $code } } }}
    puts "trim: I-Q steps from [format %.4f [expr {$smallestStep * 1e15}]] fF (code [apply $codeAt $smallestStep] to the next) to [format %.4f [expr {$largestStep * 1e15}]] fF (code [apply $codeAt $largestStep]) a node"
    puts "trim: slopes [join [lmap value $slopes {format %.3f [expr {$value * 1e-15}]}] {, }] deg/fF (2.5 fF, code 0 to $halfCode, $halfCode to $largest, 0 to -$largest)"

    # Report the largest voltage of each kind
    dict for {group kinds} $voltages {
        dict for {kind best} $kinds {
            lassign $best volts run device first second
            puts "trim: [expr {$group eq "open" ? "band $openBand" : "band $band"}], largest on a $kind, [format %.3f $volts] V on $device between $first and $second ($run run)"
        }
    }

    # Print the figures
    show band %d $band
    show f_ghz %.5f [expr {[dict get $phases base frequency] / 1e9}]
    show iq_nominal_deg %.4f [expr {$baseLag - 90}]
    show drift_deg %.4f [dict get $phases base drift]
    show swing_diff_peak_v %.4f [dict get $phases base swing]
    show power_mw %.3f [dict get $phases base power]
    show tank_c_pf %.4f [expr {$tankNode * 1e12}]
    show detune_deg %.4f $moved
    show s_rad %.2f $sensitivity
    show s_fixed_rad %.2f $sensitivityFixed
    show s_pos_rad %.2f $sensitivityPos
    show s_neg_rad %.2f $sensitivityNeg
    show range_pos_deg %.4f $rangePos
    show range_neg_deg %.4f $rangeNeg
    show range_deg %.4f [expr {min(abs($rangePos), abs($rangeNeg))}]
    show range_pos_ff %.3f [expr {$rangePosF * 1e15}]
    show range_neg_ff %.3f [expr {$rangeNegF * 1e15}]
    show range_pct %.4f [expr {100.0 * min($rangePosF, $rangeNegF) / $tankNode}]
    set needed [expr {$sensitivity * $rangeNeeded / $degree}]
    show range_needed_deg %.4f $needed
    show range_margin_deg %.4f [expr {min(abs($rangePos), abs($rangeNeg)) - $needed}]
    show half_linearity_pct %.3f $halfLinearity
    show unit_ff %.4f [expr {($rangePosF + $rangeNegF) / (2 * $largest) * 1e15}]
    show step_largest_ff %.4f [expr {$largestStep * 1e15}]
    show step_max_deg %.4f [expr {$largestStep * $slope}]
    show monotonic %d $monotonic
    foreach kind {core_varactor trim_varactor band_switch} {
        set both [lmap group {band open} {lindex [dict get $voltages $group $kind] 0}]
        show vmax_${kind}_v %.3f [tcl::mathfunc::max {*}$both]
        show vmax_${kind}_band_v %.3f [lindex $both 0]
        show vmax_${kind}_open_v %.3f [lindex $both 1]
    }
    show vlimit_varactor_v %.3f $varactorLimit
    show vlimit_switch_v %.3f $switchLimit
    show wall_s %d [expr {[clock seconds] - $benchStart}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    trim::main $argv
}
