# Trim varactor case for bank_drc

drc off
units internal
snap internal
cellname rename (UNNAMED) trim_case

proc grid {v} { return [expr {round($v * 200.0)}] }

proc r {layer x1 y1 x2 y2 {action paint}} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    $action $layer
}

# Draw two trim fingers as the bank does
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_var_lvt XV w 1 l 0.18 nf 2 guard 0
select clear

# Widen each well over its gate contacts (varac.5)
foreach x {0.755 3.535} {
    r nwell [expr {$x - 0.755}] -0.145 [expr {$x + 0.755}] 2.055
}

# Join the gate contacts of both fingers at each edge, which meets met1.6
r m1 0.61 1.615 3.68 2.055
r m1 0.61 -0.145 3.68 0.295

# Write the clean cell, then copies with a met1 strip under met1.1's width
# The inner strip lies between the fingers. The outer one is the cell's right
# edge, so that its marker lies outside the cell's bounding box.
proc write {name} {
    set path [file join $::env(BANK_DRC_CASES) $name.gds]
    select top cell
    gds write $path
    puts "progress: wrote $path"
}
write trim_case
r m1 2.1 0.7 2.2 1.2
write trim_case_inner
r m1 2.1 0.7 2.2 1.2 erase
r m1 6.0 0.0 6.1 3.0
write trim_case_outer
quit -noprompt
