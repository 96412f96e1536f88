# Bench progress on the console

# signoff keeps a command's output in its log until the run ends. Where
# $HIMQO_CONSOLE names a progress file (scripts/progress.sh shows it on the
# console), every line that a bench script writes to stdout or stderr is appended
# there too as it is written, led by the bench and corner of the run folder, so a
# long run shows its search, runs, CPU and figures as they come.
namespace eval console {
    variable channel {}
    variable label {}
    variable partial
    array set partial {}
}

# Bench, corner and fault of a signoff run folder, as a line's lead
proc console::label {folder} {
    set parts [file split $folder]
    set spec [lsearch -exact $parts spec]
    if {$spec < 0 || $spec + 2 >= [llength $parts]} { return [file tail $folder] }
    set words [lrange $parts [expr {$spec + 1}] [expr {$spec + 2}]]
    set faults [lsearch -exact $parts faults]
    if {$faults >= 0 && $faults < $spec} {
        set words [linsert $words 0 fault [lindex $parts [expr {$faults + 1}]]]
    }
    return [join $words " "]
}

# Channel transform: pass the bytes on, and copy whole lines to the console
proc console::transform {command handle args} {
    variable channel
    variable label
    variable partial
    switch $command {
        initialize {
            set partial($handle) ""
            return {initialize finalize write flush}
        }
        finalize { return }
        flush { return }
        write {
            set data [lindex $args 0]
            append partial($handle) [encoding convertfrom utf-8 $data]
            set lines [split $partial($handle) \n]
            set partial($handle) [lindex $lines end]
            foreach line [lrange $lines 0 end-1] {
                catch {puts $channel "\[$label\] $line"}
            }
            return $data
        }
    }
}

# Copy stdout and stderr to the progress file named by $HIMQO_CONSOLE, line by line
proc console::start {} {
    variable channel
    variable label
    if {$channel ne ""} return
    if {![info exists ::env(HIMQO_CONSOLE)] || ![info exists ::env(SIGNOFF_DIR)]} return
    if {[catch {open $::env(HIMQO_CONSOLE) {WRONLY CREAT APPEND}} channel]} {
        puts "console: no progress file at $::env(HIMQO_CONSOLE) ($channel), so progress stays in this log"
        set channel {}
        return
    }
    fconfigure $channel -buffering line
    set label [label $::env(SIGNOFF_DIR)]
    foreach stream {stdout stderr} {
        fconfigure $stream -buffering line
        chan push $stream console::transform
    }
}

console::start
