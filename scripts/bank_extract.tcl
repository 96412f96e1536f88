# Bank netlist with wire and via resistance

set gds build/layout/bank.gds
set raw build/layout/bank_magic.spice
set netlist build/layout/bank_rc_full.spice

# Read and flatten the drawn bank
puts "progress: reading $gds"
drc off
gds read $gds
load bank
select top cell
flatten bank_flat
load bank_flat
select top cell

# Extract devices and capacitance, then the resistance of every net but vss
# Magic's resistance step crashes on the substrate net that the varactors share, so vss
# stays one node. Sheet and via resistances come from the kit's Magic technology file.
puts "progress: extracting"
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extresist ignore vss
extresist all
ext2spice extresist on
ext2spice -o $raw

# Rewrite the subcircuit line in the schematic's port order
set in [open cells/bank.sp]
regexp -line {^\.subckt\s+bank\s+(.*)$} [read $in] - ports
close $in
set in [open $raw]
set text [read $in]
close $in
if {![regsub -line {^\.subckt[ \t]+bank_flat[^\n]*$} $text ".subckt bank [string trim $ports]" text]} {
    puts "progress: no subcircuit bank_flat in $raw"
    exit 1
}
# Merge each trim unit's varactor fingers into one instance
# A finger each makes the QVCO transient about fifteen times slower. The fingers'
# well nodes are joined into one, so each finger's contacts stay in parallel between that
# node and the unit's wiring, and only the metal between the fingers is shorted.
set units {}
set joined {}
set kept {}
foreach line [split $text \n] {
    if {[regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_var_lvt\s+(.*)$} $line - gate well body size]} {
        set key [list $gate [lindex [split $well .] 0] $body $size]
        if {![dict exists $units $key]} { dict set units $key [list $well 0] }
        lassign [dict get $units $key] first count
        dict set units $key [list $first [incr count]]
        dict set joined $well $first
        continue
    }
    if {[string match .ends* $line]} {
        set i 0
        dict for {key value} $units {
            lassign $key gate - body size
            lassign $value well count
            lappend kept "XV[incr i] $gate $well $body sky130_fd_pr__cap_var_lvt $size m=$count"
        }
    }
    lappend kept $line
}
set merged {}
foreach line $kept {
    if {[regexp {^([RC]\S*)\s+(\S+)\s+(\S+)\s+(.*)$} $line - name a b rest]} {
        if {[dict exists $joined $a]} { set a [dict get $joined $a] }
        if {[dict exists $joined $b]} { set b [dict get $joined $b] }
        if {$a eq $b} continue
        set line "$name $a $b $rest"
    }
    lappend merged $line
}
set text [join $merged \n]
puts "progress: merged the varactor fingers into [dict size $units] instances"

set out [open $netlist w]
puts $out "* Generated from build/layout/bank.gds by scripts/bank_extract.tcl; do not edit"
puts -nonewline $out $text
close $out
set resistors [regexp -all -line {^R} $text]
set capacitors [regexp -all -line {^C} $text]
puts "progress: wrote $netlist with $resistors resistors and $capacitors capacitors"
quit -noprompt
