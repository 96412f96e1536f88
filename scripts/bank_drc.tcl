# Bank DRC in Magic's full rules, varactor gates apart

# The kit's Magic deck marks every gate of its own cap_var_lvt as an uncontacted tap
# (licon.16), even on a varactor that its generator drew alone, while the kit's KLayout
# deck passes the bank. This check stands in for that one rule: it passes only when
# every marker is licon.16, each lies on a varactor gate of the trim units' size, and
# their number is the number of trim fingers in cells/bank.sp. Any other error fails.

# Take another layout, cell or netlist from the environment, as the tests do
set gds build/layout/bank.gds
set cell bank
set netlist cells/bank.sp
foreach {name variable} {BANK_DRC_GDS gds BANK_DRC_CELL cell BANK_DRC_NETLIST netlist} {
    if {[info exists ::env($name)]} { set $variable $::env($name) }
}
set gateWidth 0.18
set gateLength 1.0

proc fail {message} {
    puts "bank_drc: FAIL: $message"
    exit 1
}

# Count the trim fingers of the schematic
if {[catch {open $netlist} channel]} { fail "cannot read $netlist" }
set fingers 0
foreach line [split [read $channel] \n] {
    if {[regexp {sky130_fd_pr__cap_var_lvt\s+w=\S+\s+l=\S+\s+m=(\d+)} $line - count]} {
        incr fingers $count
    }
}
close $channel
if {$fingers == 0} { fail "no trim varactor in $netlist" }

# Read and flatten the drawn bank
puts "progress: reading $gds"
if {![file exists $gds]} { fail "$gds is missing; run make layout" }
drc off
gds read $gds
if {$cell ni [cellname list allcells]} { fail "$gds holds no cell $cell" }
load $cell
select top cell
flatten ${cell}_flat
load ${cell}_flat
select top cell
snap internal

# Run the full rules
puts "progress: running Magic's full rules"
drc style drc(full)
drc on
drc check
drc catchup

# List the markers over the cell and 10 um around it
# drc listall reports only markers that overlap the box, and a marker can lie
# outside the cell's bounding box, as for a width error at its edge.
select top cell
lassign [box values] x1 y1 x2 y2
box [expr {$x1 - 2000}] [expr {$y1 - 2000}] [expr {$x2 + 2000}] [expr {$y2 + 2000}]
set errors [drc listall why]

# Judge every marker
set markers 0
foreach {why boxes} $errors {
    if {![string match "*(licon.16)*" $why]} {
        fail "[llength $boxes] of '$why'"
    }
    foreach area $boxes {
        lassign $area x1 y1 x2 y2
        set width [expr {($x2 - $x1) * 0.005}]
        set height [expr {($y2 - $y1) * 0.005}]
        box $x1 $y1 $x2 $y2
        select area
        set paint [lindex [what -list] 0]
        select clear
        set sizes [lsort -real [list $width $height]]
        if {"varactor" ni $paint || abs([lindex $sizes 0] - $gateWidth) > 0.001
                || abs([lindex $sizes 1] - $gateLength) > 0.001} {
            fail "licon.16 at ($x1 $y1 $x2 $y2) internal units is not a trim varactor gate ($paint)"
        }
        incr markers
    }
}
if {$markers != $fingers} { fail "$markers licon.16 markers for $fingers trim fingers" }
puts "bank_drc: PASS: no error in Magic's full rules but licon.16 on each of the $fingers trim varactor gates of $cell"
quit -noprompt
