# Bench run library

source [file join [file dirname [info script]] console.tcl]

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable pdk [file join $::env(PDK_ROOT) sky130A]
    variable combined [file join $pdk libs.tech combined]

    # Corners as the locked limits give them: process, vdd, temp, rescap files, parameter files
    variable corners {
        tt {tt 1.8 27 typical nom}
        ss {ss 1.71 105 high high}
        ff {ff 1.89 -40 low low}
    }
}

proc bench::readFile {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc bench::writeFile {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc bench::cornerValues {corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "unknown corner $corner"
    }
    return [dict get $corners $corner]
}

# Read a runner's corner and its options: temp=, vdd=, dir= and any deck parameter
# Returns a dict of vdd, temp, folder and params (parameter to value); an unknown
# corner or a malformed option is an error.
proc bench::runOptions {corner options folder} {
    lassign [cornerValues $corner] - vdd temp
    set params [dict create]
    foreach option $options {
        if {![regexp {^([A-Za-z_]\w*)=(.+)$} $option - key value]} {
            error "malformed option $option"
        }
        switch $key {
            temp { set temp $value }
            vdd { set vdd $value }
            dir { set folder [file normalize $value] }
            default { dict set params $key $value }
        }
    }
    return [dict create vdd $vdd temp $temp folder $folder params $params]
}

# Corner, folder, supply, temperature and parameters of a bench script's run
# Under signoff they come from its environment and the script takes no options;
# otherwise from CORNER ?temp=T? ?vdd=V? ?dir=D? ?PARAMETER=VALUE ...?, in
# build/NAME/CORNER unless dir= names another folder. A bad command line prints
# the usage and exits 2.
proc bench::options {name argv usage {withParams 0}} {
    variable root
    if {[info exists ::env(SIGNOFF_CORNER)]} {
        foreach variable {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP} {
            if {![info exists ::env($variable)]} { error "$variable is not set" }
        }
        if {[llength $argv]} { error "signoff passes no options" }
        return [dict create corner $::env(SIGNOFF_CORNER) folder $::env(SIGNOFF_DIR) \
                    vdd $::env(SIGNOFF_VDD) temp $::env(SIGNOFF_TEMP) params {}]
    }
    set corner [lindex $argv 0]
    if {[catch {runOptions $corner [lrange $argv 1 end] [file join $root build $name $corner]} parsed]
            || (!$withParams && [dict size [dict get $parsed params]])} {
        puts stderr "usage: $usage"
        exit 2
    }
    return [dict merge $parsed [dict create corner $corner]]
}

# Write the corner's model header, as signoff writes it
proc bench::writeHeader {path corner temp vdd} {
    variable combined
    lassign [cornerValues $corner] process - - rescap parameter
    set text "* $corner\n"
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} { append text ".param $name=0\n" }
    foreach name {corner_factor process_mc_factor mismatch_factor} { append text ".param $name=1\n" }
    append text ".include $combined/continuous/parameters_fet_$process.spice\n"
    append text ".include $combined/continuous/parameters_res_$parameter.spice\n"
    append text ".include $combined/continuous/parameters_cap_$parameter.spice\n"
    foreach part {global fet bjt diodes resistors capacitors} {
        append text ".include $combined/continuous/models_$part.spice\n"
    }
    append text ".include $combined/corners/$process.spice\n"
    append text ".include $combined/corners/$process/specialized_cells.spice\n"
    append text ".include $combined/rescap/res_${rescap}__cap_${rescap}.spice\n"
    append text ".include $combined/rescap/res_${rescap}__cap_${rescap}__lin.spice\n"
    append text ".option seed=1 klu pivrel=1e-2\n.temp $temp\n.param vdd=$vdd\n"
    writeFile $path $text
}

# Gather the leaf cells, the parents and the kit's standard cells, varactor fingers as vm
proc bench::writeCells {path} {
    variable root
    variable pdk
    set text "* Cells of the project\n"
    foreach file [lsort [glob -nocomplain [file join $root cells *.sp]]] {
        append text [readFile $file] "\n"
    }
    append text ".include [file join $pdk libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]\n"
    writeFile $path [varactorFingers $text]
}

# Kit standard cells that the parents or the deck use and the netlist lacks
# signoff's netlist holds only the kit cells of the listed blocks.
proc bench::kitCells {cells deck} {
    variable pdk
    set defined {}
    foreach {- name} [regexp -all -inline -nocase {\.subckt\s+(sky130_fd_sc_hd__\w+)} $cells] {
        lappend defined [string tolower $name]
    }
    set wanted {}
    foreach name [regexp -all -inline {sky130_fd_sc_hd__\w+} "$cells\n$deck"] {
        set name [string tolower $name]
        if {$name ni $defined && $name ni $wanted} { lappend wanted $name }
    }
    if {![llength $wanted]} { return "" }
    set text "\n* Kit cells of the parents and the deck\n"
    set found {}
    set copying 0
    foreach line [split [readFile [file join $pdk libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]] \n] {
        if {!$copying && [regexp -nocase {^\.subckt\s+(\S+)} $line - name]
                && [string tolower $name] in $wanted} {
            set copying 1
            lappend found [string tolower $name]
        }
        if {$copying} {
            append text $line "\n"
            if {[regexp -nocase {^\.ends} $line]} { set copying 0 }
        }
    }
    foreach name $wanted {
        if {$name ni $found} { error "no kit cell $name" }
    }
    return $text
}

# Write each multi-finger varactor with the kit's vm in place of m
# The kit's cap_var_lvt draws one mismatch sample for all m copies of an instance,
# but averages it over vm fingers, as the fingers of one drawn device are. signoff's
# lvs and pex multiply by m alone, so the bank's netlists keep m and every run
# rewrites them here. vm leaves the model's fixed 0.15 fF from each terminal to the
# bulk single, so the other fingers' share is added as plain capacitors, which
# keeps the nominal capacitance exactly (doc/notes/bank-trim-mismatch.md).
proc bench::varactorFingers {text} {
    set lines {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [regsub {\$.*$} $line {}]]
        set model [lsearch -exact [string tolower $words] sky130_fd_pr__cap_var_lvt]
        set count [lsearch -regexp $words {^[mM]=\d+$}]
        if {[string match -nocase x* [lindex $words 0]] && $model == 4 && $count > $model
                && [lsearch -regexp $words {^vm=}] < 0} {
            set fingers [lindex [split [lindex $words $count] =] 1]
            if {$fingers > 1} {
                lassign $words name gate well bulk
                set extra [format %.6gf [expr {($fingers - 1) * 0.15}]]
                lappend lines [join [lreplace $words $count $count vm=$fingers]]
                lappend lines "C${name}_g $gate $bulk $extra"
                lappend lines "C${name}_w $well $bulk $extra"
                continue
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Fill a run folder with header, cells and the deck
# Under signoff the header and the leaf cells come from $SIGNOFF_HEADER and
# $SIGNOFF_NETLIST, so a bench sees exactly what signoff simulates. The parents
# are not listed cells and are added from cells/.
proc bench::prepare {folder deck corner temp vdd} {
    variable root
    file mkdir $folder
    if {[info exists ::env(SIGNOFF_HEADER)]} {
        set header [readFile $::env(SIGNOFF_HEADER)]
        regsub -line {^\.temp .*$} $header ".temp $temp" header
        regsub -line {^\.param vdd=.*$} $header ".param vdd=$vdd" header
        writeFile [file join $folder header.spice] $header
        set cells [readFile $::env(SIGNOFF_NETLIST)]
        foreach parent {qvco clocks himqo} {
            set file [file join $root cells $parent.sp]
            if {[file exists $file]} { append cells "\n" [readFile $file] }
        }
        append cells [kitCells $cells [readFile $deck]]
        writeFile [file join $folder cells.spice] [varactorFingers $cells]
    } else {
        writeHeader [file join $folder header.spice] $corner $temp $vdd
        writeCells [file join $folder cells.spice]
    }
    file copy -force $deck [file join $folder bench.sp]
    if {[string match *noise* [file tail $deck]]} { sparseSolver [file join $folder header.spice] }
    writeFile [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
}

# Take KLU and its pivot threshold off a header's option lines, so that ngspice
# keeps its default solver with its default threshold
# KLU breaks .noise, so the noise decks, named for it, run on the default solver
# whole, their transients too, and read as they did before KLU.
proc bench::sparseSolver {path} {
    set lines {}
    foreach line [split [readFile $path] \n] {
        if {[regexp -nocase {^\.options?\s} $line]} {
            regsub -all -nocase {\s+(klu|pivrel=\S+)(?=\s|$)} $line {} line
        }
        lappend lines $line
    }
    writeFile $path [join $lines \n]
}

# Scheduling priority of this bench's ngspice runs, and whether they take a free slot first
# The loop bench, the longest chain of runs in a sign-off, keeps niceness 0 and
# priority 1 so that the other benches fill the cores around it instead of
# stretching it.
namespace eval bench {
    variable niceness 5
    variable priority 0
}

# Shell command that runs ngspice on a folder's deck and keeps its CPU time in cpu.txt
proc bench::command {folder} {
    variable niceness
    variable priority
    variable root
    set script [file join $root scripts ngspice.sh]
    return "cd '$folder' && { TIMEFORMAT='%3U %3S'; time sh '$script' $niceness $priority; } 2> cpu.txt"
}

# CPU seconds (user and system) of a finished run
proc bench::cpuSeconds {folder} {
    set path [file join $folder cpu.txt]
    if {[catch {readFile $path} text] || ![regexp {^\s*([0-9.]+)\s+([0-9.]+)\s*$} $text - user system]} {
        error "no CPU time in $path"
    }
    return [expr {$user + $system}]
}

# Print a finished run's CPU time, which the CI ledger adds up from the bench's log
proc bench::reportCpu {folder} {
    puts "bench: [file tail $folder] used [format %.1f [cpuSeconds $folder]] s of CPU"
    if {[file exists [file join $folder bench_klu.log]]} {
        puts "bench: [file tail $folder] aborted on KLU and ran again on the default solver (bench_klu.log)"
    }
}

# Run ngspice on the folder's deck; an error in its log is a failure
proc bench::run {folder} {
    variable exits
    set exits($folder) [catch {exec bash -c [command $folder]}]
    set log [checkLog $folder]
    reportCpu $folder
    return $log
}

# Run several prepared folders, at most `workers` ngspice processes at a time
# Returns a dict of folder to log; any failed run is an error naming it, except
# a folder in `optional`, whose failure goes into the caller's dict named by
# `failedName` (folder to message) and which has no log.
proc bench::runAll {folders workers {optional {}} {failedName {}}} {
    variable running 0
    variable finished 0
    if {$failedName ne ""} { upvar 1 $failedName failed }
    set failed [dict create]
    set pending $folders
    set failures {}
    set logs [dict create]
    set total [llength $folders]
    while {$finished < $total} {
        while {$running < $workers && [llength $pending]} {
            set pending [lassign $pending folder]
            set channel [open |[list bash -c [command $folder]] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list bench::reap $channel $folder]
            incr running
        }
        vwait bench::finished
    }
    foreach folder $folders {
        if {![catch {checkLog $folder} log]} {
            reportCpu $folder
            dict set logs $folder $log
        } elseif {$folder in $optional} {
            catch {reportCpu $folder}
            dict set failed $folder $log
        } else {
            lappend failures $log
        }
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return $logs
}

proc bench::reap {channel folder} {
    variable running
    variable finished
    variable exits
    read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set exits($folder) [catch {close $channel}]
    incr running -1
    incr finished
}

# Read a finished run's log; a non-zero exit or an error line is a failure
proc bench::checkLog {folder} {
    variable exits
    set log [file join $folder bench.log]
    set text [expr {[file exists $log] ? [readFile $log] : ""}]
    if {[info exists exits($folder)] && $exits($folder)} {
        error "ngspice failed in $folder"
    }
    foreach pattern {{^Error.*$} {^.*[Ff]atal.*$} {^.*simulation\(s\) aborted.*$} {^.*Timestep too small.*$}} {
        if {[regexp -line $pattern $text line]} {
            error "ngspice failed in $folder: $line"
        }
    }
    return $text
}

# Replace .param defaults of a prepared deck; a parameter it does not define is an error
proc bench::setParams {folder parameters} {
    set deck [file join $folder bench.sp]
    set lines {}
    set inParam 0
    set found {}
    foreach line [split [readFile $deck] \n] {
        if {[regexp -nocase {^\.param\s} $line]} {
            set inParam 1
        } elseif {![regexp {^\+} $line]} {
            set inParam 0
        }
        if {$inParam} {
            dict for {key value} $parameters {
                if {[regsub "(^|\\s)$key\\s*=\\s*\[^\\s\]+" $line "\\1$key=$value" line]} {
                    lappend found $key
                }
            }
        }
        lappend lines $line
    }
    dict for {key value} $parameters {
        if {$key ni $found} { error "[file tail $deck] has no .param $key" }
    }
    writeFile $deck [join $lines \n]
}
