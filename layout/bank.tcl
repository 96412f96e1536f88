# Bank of one tank, drawn

drc off
units internal
snap internal
cellname rename (UNNAMED) bank

# Paint helpers
proc grid {v} { return [expr {round($v * 200.0)}] }

proc r {layer x1 y1 x2 y2} {
    set gx1 [grid [expr {min($x1, $x2)}]]
    set gy1 [grid [expr {min($y1, $y2)}]]
    set gx2 [grid [expr {max($x1, $x2)}]]
    set gy2 [grid [expr {max($y1, $y2)}]]

    # Give a via an even size in internal units, or Magic writes no cut into it
    if {$layer in {mcon via1 via2 via3}} {
        if {($gx2 - $gx1) % 2} { incr gx2 }
        if {($gy2 - $gy1) % 2} { incr gy2 }
    }
    box $gx1 $gy1 $gx2 $gy2
    paint $layer
}

proc mr {layer x1 y1 x2 y2} {
    r $layer $x1 $y1 $x2 $y2
    r $layer $x1 [expr {-$y1}] $x2 [expr {-$y2}]
}

# A via array with its two metals grown by gx and gy around it
proc via {type x1 y1 x2 y2 {gx 0.1} {gy 0.1}} {
    set metals [dict get {mcon {li m1} via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $type]
    foreach m $metals {
        r $m [expr {$x1 - $gx}] [expr {$y1 - $gy}] [expr {$x2 + $gx}] [expr {$y2 + $gy}]
    }
    r $type $x1 $y1 $x2 $y2
}

proc mvia {type x1 y1 x2 y2 {gx 0.1} {gy 0.1}} {
    via $type $x1 $y1 $x2 $y2 $gx $gy
    via $type $x1 [expr {-$y2}] $x2 [expr {-$y1}] $gx $gy
}

# Place a kit device centred on (cx, cy)
proc place {name type cx cy args} {
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {[grid $cx] - ($x2 - $x1) / 2}] [expr {[grid $cy] - ($y2 - $y1) / 2}]
    select clear
}

# Lift nb from an m1 gate stub at x to the m4 track
proc nbstack {x} {
    set y [expr {$::yg + 0.15}]
    via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] 0.03 0.03
    via via2 [expr {$x - 0.18}] [expr {$y - 0.2}] [expr {$x + 0.18}] [expr {$y + 0.2}] 0.05 0.05
    via via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] 0.1 0.1
}

proc label_at {text layer x1 y1 x2 y2} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $text c $layer
}

# Device sizes from cells/bank.sp
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set mim sky130_fd_pr__cap_mim_m3_1
set res sky130_fd_pr__res_high_po_0p35
set var sky130_fd_pr__cap_var_lvt

# bit: MIM side, switch fingers and finger width, resistor bars and bar length, drivers (I p, I n, F, J n)
set bits {
    4 {16.97 25 7.68 1 6    4 2 4 4}
    3 {12.00 15 6.40 1 12.5 2 1 2 2}
    2 {8.49   5 9.60 2 12.5 1 0.5 1 0.5}
    1 {6.00   5 4.80 4 12.5 1 0.5 1 0.5}
    0 {4.24   3 4.00 4 12.5 1 0.5 1 0.5}
}

# Channel tracks above the axis row
set ya 5.9
set yb [expr {$ya + 0.35}]
set yg [expr {$ya + 0.95}]
set yr [expr {$ya + 1.55}]
set yvdd [expr {$ya + 2.1}]
set yaux [expr {$ya + 3.3}]
set ymim [expr {$yaux + 18.21 + 0.5}]

# Trim cells: two pairs of cell rows, each pair sharing an outp bar; gate tracks and bias resistors above
set rowy {1.8 19.6 23.2 41.0}
set cellpitch 5.56
set ytrack [expr {[lindex $rowy 3] + 1.45}]
set ysupply [expr {$ytrack + 1.5}]
set ytrimres [expr {$ysupply + 0.8}]
set ytop [expr {$ytrimres + 12.5 + 5.71 + 0.6}]
set buswidth 5.0

# Fixed capacitor on the axis, left of the band
set cfside 13.8
set cfhalf [expr {$cfside / 2}]
set xcf [expr {$cfhalf + 0.93}]
place XCf $mim $xcf 0 w $cfside l $cfside
set capx [expr {$xcf - 0.73}]
r m4 [expr {$capx - $cfhalf + 0.195}] [expr {$cfhalf - 0.35}] [expr {$capx + $cfhalf - 0.195}] [expr {$ytop + 0.5}]
r m3 [expr {$xcf - $cfhalf - 0.93}] [expr {-$ytop - $buswidth}] [expr {$xcf + $cfhalf + 0.93}] [expr {-$cfhalf - 0.05}]
via via3 [expr {$xcf - $cfhalf - 0.75}] [expr {-$ytop - $buswidth + 0.2}] [expr {$xcf + $cfhalf + 0.75}] [expr {-$ytop - 0.2}] 0.05 0.05
set xleft 0.0

# Band bits
# The outp half lies above the axis y = 0 and the outn half is its mirror image. Lengths are in um.
set x0 [expr {2 * $xcf + 1.2}]
foreach {bit sizes} $bits {
    lassign $sizes side nf wf nx lbar wip win wjp wjn
    puts "progress: band bit $bit at x = [format %.2f $x0]"

    # Switch on the axis
    set ws [expr {$nf * 0.48 + 1.56}]
    set xs [expr {$x0 + $ws / 2}]
    place XS$bit $nfet $xs 0 w $wf l 0.15 nf $nf
    set ytopstripe [expr {$wf / 2}]
    set xfirst [expr {$xs - $nf * 0.24}]
    set xlast [expr {$xs + $nf * 0.24}]

    # Connect even stripes to the outp side and odd stripes to the outn side
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$xfirst + $k * 0.48}]
        if {$k % 2 == 0} {
            via via1 [expr {$xk - 0.13}] 0.35 [expr {$xk + 0.13}] [expr {$ytopstripe - 0.2}] 0 0.03
        } else {
            via via1 [expr {$xk - 0.13}] [expr {0.2 - $ytopstripe}] [expr {$xk + 0.13}] -0.35 0 0.03
        }
    }
    mr m2 [expr {$xfirst - 0.13}] 0.2 [expr {$xlast + 0.13}] [expr {$ytopstripe - 0.1}]
    mvia via2 [expr {$xfirst - 0.1}] 0.35 [expr {$xlast + 0.1}] [expr {$ytopstripe - 0.2}] 0.03 0.05

    # Tie the gate pads at both ends
    mr m1 [expr {$xfirst}] [expr {$ytopstripe + 0.16}] [expr {$xlast}] [expr {$ytopstripe + 0.39}]
    mr m1 [expr {$xs - 0.15}] [expr {$ytopstripe + 0.16}] [expr {$xs + 0.15}] [expr {$yg + 0.3}]

    # Drivers beside the switch: I inverts the band bit, F follows it onto the resistors, J loads F
    set xin [expr {$x0 + $ws + 0.5 + 1.0}]
    set xip [expr {$xin + 1.0 + 0.5 + 1.055}]
    set xjp [expr {$xip + 1.055 + 0.5 + 1.0}]
    set xjn [expr {$xjp + 1.055 + 0.5 + 1.0}]
    set x1 [expr {$xjn + 1.0}]
    place XIn$bit $nfet $xin 0 w $win l 0.15 nf 1
    place XIp$bit $pfet $xip 0 w $wip l 0.15 nf 1
    place XF$bit $nfet $xjp 0 w $wjp l 0.15 nf 1
    place XJn$bit $nfet $xjn 0 w $wjn l 0.15 nf 1

    # Join the drains and sources between neighbours
    r m1 [expr {$xin + 0.105}] -0.15 [expr {$xip - 0.105}] 0.15
    r m1 [expr {$xip + 0.105}] -0.15 [expr {$xjp - 0.105}] 0.15
    r m1 [expr {$xjp + 0.105}] -0.15 [expr {$xjn - 0.105}] 0.15
    r li [expr {$xin - 0.875}] -0.085 [expr {$xin - 0.22}] 0.085
    r li [expr {$xip + 0.22}] -0.085 [expr {$xip + 0.875}] 0.085
    r li [expr {$xjn + 0.22}] -0.085 [expr {$xjn + 0.875}] 0.085

    # Share J's grounded ring with F, whose drain is on vdd
    r li [expr {$xjp + 0.705}] -0.085 [expr {$xjn - 0.705}] 0.085

    # Band line to the I and F gates
    foreach {x w} [list $xin $win $xip $wip $xjp $wjp] {
        r m1 [expr {$x - 0.145}] [expr {$w / 2.0 + 0.16}] [expr {$x + 0.145}] [expr {$yb + 0.3}]
        r m1 [expr {$x - 0.145}] [expr {-$w / 2.0 - 0.49}] [expr {$x + 0.145}] [expr {-$w / 2.0 - 0.16}]
    }
    r m1 [expr {$xin - 0.145}] $yb [expr {$xjp + 0.145}] [expr {$yb + 0.3}]
    label_at b$bit m1 [expr {$xin}] $yb [expr {$xin + 0.1}] [expr {$yb + 0.3}]

    # Gate line g: I drains to the switch and the pull-downs
    set xg [expr {($xin + $xip) / 2}]
    r m2 [expr {$xg - 0.15}] [expr {-$yg - 0.3}] [expr {$xg + 0.15}] [expr {$yg + 0.3}]
    via via1 [expr {$xg - 0.13}] -0.13 [expr {$xg + 0.13}] 0.13 0.03 0.03
    mvia via1 [expr {$xg - 0.13}] [expr {$yg + 0.02}] [expr {$xg + 0.13}] [expr {$yg + 0.28}] 0.03 0.03
    mr m1 [expr {$xs - 0.15}] $yg [expr {$xg + 0.15}] [expr {$yg + 0.3}]

    # Load bias nb: J's gate up to the m4 track
    r m1 [expr {$xjn - 0.145}] [expr {$wjn / 2.0 + 0.16}] [expr {$xjn + 0.145}] [expr {$yg + 0.3}]
    r m1 [expr {$xjn - 0.145}] [expr {-$wjn / 2.0 - 0.49}] [expr {$xjn + 0.145}] [expr {-$wjn / 2.0 - 0.16}]
    nbstack $xjn

    # Resistor bias line r: F source and J drain
    set xr [expr {($xjp + $xjn) / 2}]
    r m2 [expr {$xr - 0.15}] [expr {-$yr - 0.3}] [expr {$xr + 0.15}] [expr {$yr + 0.3}]
    via via1 [expr {$xr - 0.13}] -0.13 [expr {$xr + 0.13}] 0.13 0.03 0.03
    mvia via1 [expr {$xr - 0.13}] [expr {$yr + 0.02}] [expr {$xr + 0.13}] [expr {$yr + 0.28}] 0.03 0.03

    # Supply: I source and F drain up to the vdd track
    set xv [expr {($xip + $xjp) / 2}]
    r m2 [expr {$xv - 0.2}] -0.15 [expr {$xv + 0.2}] [expr {$yvdd + 0.8}]
    via via1 [expr {$xv - 0.13}] -0.13 [expr {$xv + 0.13}] 0.13 0.03 0.03

    # Pull-downs above and below the switch
    set yd [expr {$yaux + 1.495}]
    place XDp$bit $nfet $xs $yd w 1 l 0.15 nf 1
    place XDn$bit $nfet $xs [expr {-$yd}] w 1 l 0.15 nf 1
    mr m1 [expr {$xs - 0.145}] $yg [expr {$xs + 0.145}] [expr {$yd - 0.66}]
    mr m1 [expr {$xs - 0.145}] [expr {$yd + 0.66}] [expr {$xs + 0.145}] [expr {$yd + 0.99}]
    mr li [expr {$xs + 0.22}] [expr {$yd - 0.085}] [expr {$xs + 0.875}] [expr {$yd + 0.085}]
    mvia via1 [expr {$xs - 0.35}] [expr {$yd - 0.3}] [expr {$xs - 0.09}] [expr {$yd + 0.3}] 0 0.05
    mvia via2 [expr {$xs - 0.37}] [expr {$yd - 0.3}] [expr {$xs - 0.07}] [expr {$yd + 0.3}] 0.05 0.05

    # Bias resistors: bars in series, jumpers alternate between the ends
    set wr [expr {$nx * 0.83 + 0.82}]
    set xrc [expr {$x1 - $wr / 2}]
    set yrc [expr {$yaux + $lbar / 2 + 2.855}]
    place XRp$bit $res $xrc $yrc l $lbar nx $nx
    place XRn$bit $res $xrc [expr {-$yrc}] l $lbar nx $nx
    set ylo [expr {$yrc - $lbar / 2}]
    set yhi [expr {$yrc + $lbar / 2}]
    for {set j 0} {$j < $nx - 1} {incr j} {
        set xa [expr {$xrc + ($j - ($nx - 1) / 2.0) * 0.83}]
        if {$j % 2 == 0} {
            mr m1 [expr {$xa - 0.125}] [expr {$yhi + 1.5}] [expr {$xa + 0.955}] [expr {$yhi + 2.05}]
        } else {
            mr m1 [expr {$xa - 0.125}] [expr {$ylo - 2.05}] [expr {$xa + 0.955}] [expr {$ylo - 1.5}]
        }
    }
    set xbar0 [expr {$xrc - ($nx - 1) / 2.0 * 0.83}]
    set xbarn [expr {$xrc + ($nx - 1) / 2.0 * 0.83}]
    mr m1 [expr {$xbar0 - 0.125}] $yr [expr {$xbar0 + 0.125}] [expr {$ylo - 1.9}]
    mr m1 [expr {min($xbar0, $xr) - 0.15}] $yr [expr {max($xbar0, $xr) + 0.15}] [expr {$yr + 0.3}]
    if {$nx % 2 == 0} {
        set ys1 [expr {$ylo - 1.9}]
        set ys2 [expr {$ylo - 0.2}]
    } else {
        set ys1 [expr {$yhi + 0.2}]
        set ys2 [expr {$yhi + 1.9}]
    }
    mvia via1 [expr {$xbarn - 0.13}] $ys1 [expr {$xbarn + 0.13}] $ys2 0 0.03
    mvia via2 [expr {$xbarn - 0.15}] $ys1 [expr {$xbarn + 0.15}] $ys2 0.05 0.05

    # Switched capacitor and its bottom plate strap down to the switch
    set xm [expr {$x0 + 0.1 + ($side + 1.86) / 2}]
    set ymc [expr {$ymim + $side / 2 + 0.2}]
    place XCp$bit $mim $xm $ymc w $side l $side
    place XCn$bit $mim $xm [expr {-$ymc}] w $side l $side
    set xstrap1 [expr {min($xfirst - 0.13, $xs - 1.0)}]
    set xstrap2 [expr {max($xlast + 0.13, $xs + 1.0)}]
    mr m3 $xstrap1 0.2 $xstrap2 [expr {$ymim + 0.3}]
    mr m3 $xstrap1 [expr {$ys1 - 0.1}] [expr {$xbarn + 0.3}] [expr {$ys2 + 0.1}]
    set capx [expr {$xm - 0.73}]
    mr m4 [expr {$capx - $side / 2 + 0.195}] [expr {$ymc + $side / 2 - 0.3}] \
        [expr {$capx + $side / 2 - 0.195}] [expr {$ytop + 0.5}]

    # Ground the pull-downs and the n drivers on the vss tracks of the bias bands
    set yvss [expr {$yaux + 3.8}]
    via via1 [expr {$xin - 0.35}] -0.15 [expr {$xin - 0.09}] 0.15 0 0.05
    r m2 [expr {$xin - 0.37}] [expr {-$yvss}] [expr {$xin - 0.07}] 0.15
    set xring [expr {$xjn + 0.79}]
    r m1 [expr {$xring - 0.115}] -0.25 [expr {$xring + 0.115}] 0.25
    r mcon [expr {$xring - 0.085}] -0.085 [expr {$xring + 0.085}] 0.085
    via via1 [expr {$xring - 0.13}] -0.13 [expr {$xring + 0.13}] 0.13 0 0.03
    r m2 [expr {$xring - 0.15}] [expr {-$yvss}] [expr {$xring + 0.15}] 0.16
    set xring [expr {$xs + 0.79}]
    mr m1 [expr {$xring - 0.115}] [expr {$yd - 0.25}] [expr {$xring + 0.115}] [expr {$yd + 0.25}]
    mr mcon [expr {$xring - 0.085}] [expr {$yd - 0.085}] [expr {$xring + 0.085}] [expr {$yd + 0.085}]
    mvia via1 [expr {$xring - 0.13}] [expr {$yd - 0.13}] [expr {$xring + 0.13}] [expr {$yd + 0.13}] 0 0.03
    mr m2 [expr {$xring - 0.15}] [expr {$yd - 0.16}] [expr {$xring + 0.15}] $yvss

    # Join the two vss tracks in the gap to the next column
    if {$bit != 0} {
        set xgap [expr {$x1 + 0.6}]
        r m1 [expr {$xgap - 0.15}] [expr {-$yvss}] [expr {$xgap + 0.15}] $yvss
        mvia via1 [expr {$xgap - 0.13}] [expr {$yvss - 0.33}] [expr {$xgap + 0.13}] [expr {$yvss - 0.07}] 0.03 0.03
    }
    set x0 [expr {max($x1, $xm + ($side + 1.86) / 2) + 1.2}]
}

# Load bias of the pull-ups: XQ feeds the diode XM, and each bit's J mirrors XM
set lq 10.0
set xmb [expr {$x0 + 1.0}]
set xqb [expr {$xmb + 1.0 + 0.5 + 1.055 + ($lq - 0.15) / 2}]
place XM $nfet $xmb 0 w 0.5 l 0.15 nf 1
place XQ $pfet $xqb 0 w 0.42 l $lq nf 1

# Tie XM's source to its ring, and the ring to the vss track below
r li [expr {$xmb - 0.875}] -0.085 [expr {$xmb - 0.22}] 0.085
set xring [expr {$xmb - 0.79}]
r m1 [expr {$xring - 0.115}] -0.25 [expr {$xring + 0.115}] 0.25
r mcon [expr {$xring - 0.085}] -0.085 [expr {$xring + 0.085}] 0.085
via via1 [expr {$xring - 0.13}] -0.13 [expr {$xring + 0.13}] 0.13 0 0.03
r m2 [expr {$xring - 0.15}] [expr {-$yaux - 3.8}] [expr {$xring + 0.15}] 0.16

# Join XM's gate to its drain and to XQ's drain, then lift nb to the track
r m1 [expr {$xmb - 0.145}] 0.41 [expr {$xmb + 0.145}] [expr {$yg + 0.3}]
r m1 [expr {$xmb - 0.145}] 0.6 [expr {$xmb + 0.4}] 0.9
r m1 [expr {$xmb + 0.105}] -0.15 [expr {$xmb + 0.4}] 0.9
r m1 [expr {$xmb + 0.105}] -0.15 [expr {$xqb - $lq / 2 - 0.03}] 0.15
nbstack $xmb

# Pad XM's lower gate contact to the m1 minimum area
r m1 [expr {$xmb - 0.145}] -0.90 [expr {$xmb + 0.145}] -0.41

# XQ's gate down to the vss track, its source and well up to the vdd track
r m1 [expr {$xqb - 0.145}] [expr {-$yaux - 3.8}] [expr {$xqb + 0.145}] -0.37
via via1 [expr {$xqb - 0.13}] [expr {-$yaux - 3.73}] [expr {$xqb + 0.13}] [expr {-$yaux - 3.47}] 0.03 0.03
set xqs [expr {$xqb + $lq / 2 + 0.24}]
r li [expr {$xqb + $lq / 2 + 0.145}] -0.085 [expr {$xqb + $lq / 2 + 0.8}] 0.085
r m2 [expr {$xqs - 0.2}] -0.15 [expr {$xqs + 0.2}] [expr {$yvdd + 0.8}]
via via1 [expr {$xqs - 0.13}] -0.13 [expr {$xqs + 0.13}] 0.13 0.03 0.03

# Start the trim units 0.3 um past the 0.1 um grid. Magic's DRC works in steps and clips its
# markers at their edges, and there no trim varactor gate crosses one.
set x0 [expr {ceil(($xqb + $lq / 2 + 2.2) * 10) / 10.0 + 0.3}]

# The nb track on m4, from bit 4's load to XM
r m4 [expr {2 * $xcf + 1.2}] [expr {$yg - 0.2}] [expr {$xmb + 0.3}] [expr {$yg + 0.5}]
set xband $x0

# Supply track of the band, vss tracks, and the supply spine between band and trim
r m2 [expr {2 * $xcf + 1.2}] $yvdd [expr {$xband - 0.3}] [expr {$yvdd + 0.8}]
mr m2 [expr {2 * $xcf + 1.2}] [expr {$yaux + 3.4}] [expr {$xband - 1.2}] [expr {$yaux + 3.8}]
label_at vss m2 [expr {2 * $xcf + 1.5}] [expr {-$yaux - 3.7}] [expr {2 * $xcf + 1.7}] [expr {-$yaux - 3.5}]
set xspine [expr {$xband - 0.5}]
r m2 [expr {$xspine - 0.2}] [expr {-$ytrack - 4.8}] [expr {$xspine + 0.2}] [expr {$ytrack + 4.8}]
label_at vdd m2 [expr {$xspine - 0.1}] -0.1 [expr {$xspine + 0.1}] 0.1

# Trim units
# Every trim cell carries its own two varactor fingers, its series and shunt MIM units and
# its share of the back node wiring, and each bit's resistor ends at its cells, so that a
# bit's back node capacitance scales with its cells (doc/notes/bank-trim-weights.md).
puts "progress: trim units at x = [format %.2f $xband]"
set xt0 [expr {$xband + 0.3}]
set xarr [expr {$xt0 + 5.1}]
set ncells 16
set xcells [expr {$xarr + $ncells * $cellpitch}]

# Rows: y of the fingers, direction away from them to the MIMs, and bit segments (bit, first slot, cells)
set rowdefs [list \
    [list [lindex $rowy 0] 1 {{5 0 16}}] \
    [list [lindex $rowy 1] -1 {{5 0 16}}] \
    [list [lindex $rowy 2] 1 {{4 0 16}}] \
    [list [lindex $rowy 3] -1 {{3 0 8} {2 8 4} {1 12 2} {0 14 1}}]]

# Series and shunt unit sides of each bit, from cells/bank.sp
# A cell's two sides must add up to 3.12 um or less. The unit centres are 3.1 um apart, and
# capm.11 wants 1.34 um from each MIM to the other unit's bottom plate.
set trimunits {0 {1.56 1.51} 1 {1.54 1.49} 2 {1.52 1.50} 3 {1.50 1.49} 4 {1.50 1.50} 5 {1.49 1.50}}

# Back node leads: bits 3 to 0 rise from their row to resistors above them, bits 5 and 4 right of the cells
set xlead5 [expr {$xcells + 0.9}]
set xlead4 [expr {$xlead5 + 0.8}]

# Trim bit lines: bits 5 to 3 end at their rows, bits 2 to 0 at their gate tracks
proc gatetrack {k} { return [expr {$::ytrack + 0.5 * (2 - $k)}] }
set ttop [dict create 5 [expr {[lindex $rowy 1] + 1.1}] 4 [expr {[lindex $rowy 2] + 1.1}] 3 [expr {[lindex $rowy 3] + 1.1}]]
for {set k 0} {$k < 3} {incr k} { dict set ttop $k [expr {[gatetrack $k] + 0.3}] }
for {set k 0} {$k < 6} {incr k} {
    set xtk [expr {$xt0 + 0.8 * $k}]
    r m2 $xtk [expr {-[dict get $ttop $k]}] [expr {$xtk + 0.4}] [dict get $ttop $k]
    label_at t$k m2 [expr {$xtk + 0.1}] -0.1 [expr {$xtk + 0.3}] 0.1
}

# Cell rows
set vm 0
foreach rowdef $rowdefs {
    lassign $rowdef y0 s segments
    set lastslot 0
    foreach segment $segments {
        lassign $segment k first cells
        set lastslot [expr {$first + $cells - 1}]
        set nfv [expr {2 * $cells}]
        set xf0 [expr {$xarr + $first * $cellpitch + 1.39}]
        set xfn [expr {$xf0 + ($nfv - 1) * 2.78}]
        set xrc [expr {($xf0 + $xfn) / 2}]
        incr vm
        place XVp$vm $var $xrc $y0 w 1 l 0.18 nf $nfv guard 0
        place XVn$vm $var $xrc [expr {-$y0}] w 1 l 0.18 nf $nfv guard 0

        # Widen each well to hold the gate contacts, which the generator leaves at its edge (varac.5)
        for {set j 0} {$j < $nfv} {incr j} {
            set xf [expr {$xf0 + $j * 2.78}]
            mr nwell [expr {$xf - 0.755}] [expr {$y0 - 1.1}] [expr {$xf + 0.755}] [expr {$y0 + 1.1}]
            mvia via1 [expr {$xf - 0.3}] [expr {$y0 - 0.2}] [expr {$xf + 0.3}] [expr {$y0 + 0.2}] 0.03 0.03
        }

        # Gates on m1 at both edges, from the bit line or, for bits 2 to 0, from a gate track
        set xtk [expr {$xt0 + 0.8 * $k}]
        set xg1 [expr {$k < 3 ? $xf0 - 0.145 : $xtk}]
        foreach {y1 y2} [list [expr {$y0 + 0.66}] [expr {$y0 + 1.1}] [expr {$y0 - 1.1}] [expr {$y0 - 0.66}]] {
            mr m1 $xg1 $y1 [expr {$xfn + 0.145}] $y2
            if {$k >= 3} {
                mvia via1 [expr {$xtk + 0.07}] [expr {$y1 + 0.05}] [expr {$xtk + 0.33}] [expr {$y2 - 0.05}] 0.03 0.03
            }
        }
        if {$k < 3} {
            set yt [gatetrack $k]
            mr m1 [expr {$xf0 - 0.145}] [expr {$y0 + 1.0}] [expr {$xf0 + 0.145}] [expr {$yt + 0.3}]
            mvia via1 [expr {$xf0 - 0.13}] [expr {$yt + 0.02}] [expr {$xf0 + 0.13}] [expr {$yt + 0.28}] 0.03 0.02
            mr m2 $xtk $yt [expr {$xf0 + 0.2}] [expr {$yt + 0.3}]
        }

        # Well spine, out to the lead of bits 5 and 4
        set xs2 [expr {$xfn + 0.4}]
        if {$k == 5} { set xs2 [expr {$xlead5 + 0.4}] }
        if {$k == 4} { set xs2 [expr {$xlead4 + 0.4}] }
        mr m2 [expr {$xf0 - 0.4}] [expr {$y0 - 0.25}] $xs2 [expr {$y0 + 0.25}]
    }

    # Trim cells: back node stack, shunt and series units, and their joins
    set ysh [expr {$y0 + $s * 4.1}]
    set yse [expr {$y0 + $s * 7.2}]
    foreach segment $segments {
        lassign $segment k first cells
        for {set slot $first} {$slot < $first + $cells} {incr slot} { set slotbit($slot) $k }
    }
    for {set slot 0} {$slot <= $lastslot} {incr slot} {
        set x [expr {$xarr + $slot * $cellpitch}]
        set cx [expr {$x + 1.2}]
        lassign [dict get $trimunits $slotbit($slot)] wse wsh

        # The generator draws units under its own 2 um minimum only when told
        place XHp${vm}_$slot $mim [expr {$cx + 0.73}] $ysh w $wsh l $wsh wmin 1 lmin 1
        place XHn${vm}_$slot $mim [expr {$cx + 0.73}] [expr {-$ysh}] w $wsh l $wsh wmin 1 lmin 1
        place XSp${vm}_$slot $mim [expr {$cx + 0.73}] $yse w $wse l $wse wmin 1 lmin 1
        place XSn${vm}_$slot $mim [expr {$cx + 0.73}] [expr {-$yse}] w $wse l $wse wmin 1 lmin 1

        # Lift the back node from the spine to the shunt's top plate
        mvia via2 [expr {$x + 2.12}] [expr {$y0 - 0.2}] [expr {$x + 2.48}] [expr {$y0 + 0.2}] 0.03 0.03
        mr m3 [expr {$x + 2.05}] [expr {$y0 - $s * 0.25}] [expr {$x + 2.55}] [expr {$y0 + $s * 1.7}]
        mvia via3 [expr {$x + 2.1}] [expr {$y0 + $s * 1.2}] [expr {$x + 2.5}] [expr {$y0 + $s * 1.6}] 0.05 0.1
        mr m4 [expr {$cx - 0.26}] [expr {$y0 + $s * 1.1}] [expr {$x + 2.6}] [expr {$y0 + $s * 1.7}]
        mr m4 [expr {$cx - 0.26}] [expr {$y0 + $s * 1.1}] [expr {$cx + 0.26}] [expr {$y0 + $s * 5.9}]

        # Join the shunt's bottom plate to the row's vss bar
        mr m3 [expr {$cx - 1.0}] [expr {$y0 + $s * 2.6}] [expr {$cx + 2.46}] [expr {$ysh - $s * ($wsh / 2 + 0.1)}]

        # Join the series bottom to the shunt top, and the series top to the outp bar
        set xsb [expr {$cx + 0.73 + $wse / 2 + 0.41}]
        mr m4 [expr {$cx - 0.26}] [expr {$y0 + $s * 5.4}] [expr {$xsb + 0.52}] [expr {$y0 + $s * 5.9}]
        mr m4 $xsb [expr {$y0 + $s * 5.4}] [expr {$xsb + 0.52}] $yse
        mr m4 [expr {$cx - 0.5}] $yse [expr {$cx + 0.5}] [expr {$y0 + $s * 8.5}]
    }

    # Vss bar from the vss line left of the cells, outp bar out to the outp line right of them
    set xlast [expr {$xarr + $lastslot * $cellpitch}]
    mr m3 [expr {$xarr - 1.5}] [expr {$y0 + $s * 2.2}] [expr {$xlast + 3.66}] [expr {$y0 + $s * 3.0}]
    set xoutp [expr {$xlead4 + 1.0}]
    mr m4 [expr {$xarr + 0.5}] [expr {$y0 + $s * 8.5}] [expr {$xoutp + 1.0}] [expr {$y0 + $s * 9.3}]
}
mr m4 $xoutp [expr {[lindex $rowy 0] + 8.5}] [expr {$xoutp + 1.0}] [expr {$ytop + 0.5}]

# Vss: from the band's vss tracks down to the axis on m3, along it, and up the cells' left side
set xvss [expr {$xband - 1.4}]
mr m2 [expr {$xband - 1.4}] [expr {$yaux + 3.4}] [expr {$xband - 1.0}] [expr {$yaux + 3.8}]
mvia via2 [expr {$xvss + 0.05}] [expr {$yaux + 3.45}] [expr {$xvss + 0.35}] [expr {$yaux + 3.75}] 0.05 0.05
r m3 $xvss [expr {-$yaux - 3.85}] [expr {$xvss + 0.4}] [expr {$yaux + 3.85}]
set yvsstop [expr {[lindex $rowy 3] - 2.2}]
r m3 [expr {$xarr - 1.5}] [expr {-$yvsstop}] [expr {$xarr - 1.1}] $yvsstop

# Trim bias resistors: bit k is 2^(k+1) bars of 12.5 um in series, its back node end first
# Bits 3 to 0 lie above their cells, with the lead down to the spine between two cells' fingers.
set xres {}
foreach {k first} {3 0 2 8 1 12 0 14} {
    dict set xres $k [expr {$xarr + $first * $cellpitch + 3.125}]
}
dict set xres 4 $xlead4
dict set xres 5 [expr {$xlead4 + 32 * 0.83 + 1.5}]
set ylo [expr {$ytrimres + 2.855}]
set yhi [expr {$ylo + 12.5}]
set tmidends {}
for {set k 0} {$k < 6} {incr k} {
    set nb [expr {2 << $k}]
    set xa [dict get $xres $k]
    set xb [expr {$xa + ($nb - 1) * 0.83}]
    set xrc [expr {($xa + $xb) / 2}]
    place XBp$k $res $xrc [expr {$ylo + 6.25}] l 12.5 nx $nb
    place XBn$k $res $xrc [expr {-$ylo - 6.25}] l 12.5 nx $nb
    for {set j 0} {$j < $nb - 1} {incr j} {
        set xj [expr {$xa + $j * 0.83}]
        if {$j % 2 == 0} {
            mr m1 [expr {$xj - 0.125}] [expr {$yhi + 1.5}] [expr {$xj + 0.955}] [expr {$yhi + 2.05}]
        } else {
            mr m1 [expr {$xj - 0.125}] [expr {$ylo - 2.05}] [expr {$xj + 0.955}] [expr {$ylo - 1.5}]
        }
    }

    # Back node end down on m3, tmid end down to the tmid track
    mr m1 [expr {$xa - 0.125}] [expr {$ylo - 2.5}] [expr {$xa + 0.125}] [expr {$ylo - 1.9}]
    mvia via1 [expr {$xa - 0.13}] [expr {$ylo - 2.45}] [expr {$xa + 0.13}] [expr {$ylo - 2.15}] 0.03 0.03
    mr m2 [expr {$xa - 0.2}] [expr {$ylo - 3.05}] [expr {$xa + 0.2}] [expr {$ylo - 2.1}]
    mvia via2 [expr {$xa - 0.18}] [expr {$ylo - 3.0}] [expr {$xa + 0.18}] [expr {$ylo - 2.65}] 0.03 0.03
    lappend tmidends $xb
    mr m1 [expr {$xb - 0.125}] [expr {$ysupply - 0.05}] [expr {$xb + 0.125}] [expr {$ylo - 1.9}]
    if {$k <= 3} {
        set y0 [lindex $rowy 3]
        mr m3 [expr {$xa - 0.2}] [expr {$y0 - 0.2}] [expr {$xa + 0.2}] [expr {$ylo - 2.65}]
        mvia via2 [expr {$xa - 0.18}] [expr {$y0 - 0.2}] [expr {$xa + 0.18}] [expr {$y0 + 0.2}] 0.03 0.03
    }
}

# Leads of bits 5 and 4 from their rows' spines
set y5 [lindex $rowy 0]
set y4 [lindex $rowy 2]
set ybend [expr {$ytrack + 0.95}]
mr m3 [expr {$xlead4 - 0.2}] [expr {$y4 - 0.2}] [expr {$xlead4 + 0.2}] [expr {$ylo - 2.65}]
mvia via2 [expr {$xlead4 - 0.18}] [expr {$y4 - 0.2}] [expr {$xlead4 + 0.18}] [expr {$y4 + 0.2}] 0.03 0.03
mr m3 [expr {$xlead5 - 0.2}] [expr {$y5 - 0.2}] [expr {$xlead5 + 0.2}] [expr {$ybend + 0.3}]
foreach y [list $y5 [lindex $rowy 1]] {
    mvia via2 [expr {$xlead5 - 0.18}] [expr {$y - 0.2}] [expr {$xlead5 + 0.18}] [expr {$y + 0.2}] 0.03 0.03
}
set xa5 [dict get $xres 5]
mvia via2 [expr {$xlead5 - 0.18}] [expr {$ybend - 0.02}] [expr {$xlead5 + 0.18}] [expr {$ybend + 0.32}] 0.03 0.03
mr m2 [expr {$xlead5 - 0.2}] $ybend [expr {$xa5 + 0.2}] [expr {$ybend + 0.3}]
mvia via2 [expr {$xa5 - 0.18}] [expr {$ybend - 0.02}] [expr {$xa5 + 0.18}] [expr {$ybend + 0.32}] 0.03 0.03
mr m3 [expr {$xa5 - 0.2}] [expr {$ybend - 0.05}] [expr {$xa5 + 0.2}] [expr {$ylo - 2.65}]
set xresend [expr {$xa5 + 63 * 0.83 + 0.9}]

# Divider for tmid on the axis, right of the resistors: XA from vdd, XZ to vss
set xtm [expr {$xresend + 1.0}]
set wa [expr {16 * 0.83 + 0.82}]
set wz [expr {8 * 0.83 + 0.82}]
set xac [expr {$xtm + 1.5 + $wa / 2}]
set xzc [expr {$xac + $wa / 2 + 0.6 + $wz / 2}]
place XA $res $xac 0 l 12.5 nx 16
place XZ $res $xzc 0 l 12.5 nx 8
foreach {xc nb} [list $xac 16 $xzc 8] {
    for {set j 0} {$j < $nb - 1} {incr j} {
        set xj [expr {$xc + ($j - ($nb - 1) / 2.0) * 0.83}]
        if {$j % 2 == 0} {
            r m1 [expr {$xj - 0.125}] 7.75 [expr {$xj + 0.955}] 8.3
        } else {
            r m1 [expr {$xj - 0.125}] -8.3 [expr {$xj + 0.955}] -7.75
        }
    }
}
set xa1 [expr {$xac - 7.5 * 0.83}]
set xa2 [expr {$xac + 7.5 * 0.83}]
set xz1 [expr {$xzc - 3.5 * 0.83}]
set xz2 [expr {$xzc + 3.5 * 0.83}]

# Tmid: the m1 track under the resistors on each side, down a line left of the divider to XA's and XZ's ends
set ytm [expr {$ysupply - 0.05}]
mr m1 [expr {[tcl::mathfunc::min {*}$tmidends] - 0.125}] $ytm [expr {$xtm + 0.4}] [expr {$ytm + 0.4}]
mr m1 $xtm [expr {$ytm - 0.65}] [expr {$xtm + 0.4}] $ytm
mvia via1 [expr {$xtm + 0.07}] [expr {$ytm - 0.63}] [expr {$xtm + 0.33}] [expr {$ytm - 0.33}] 0.03 0.03
r m2 $xtm [expr {-$ytm + 0.35}] [expr {$xtm + 0.4}] [expr {$ytm - 0.35}]
r m2 $xtm -9.35 [expr {$xz1 + 0.2}] -9.05
foreach x [list $xa2 $xz1] {
    r m1 [expr {$x - 0.125}] -9.35 [expr {$x + 0.125}] -8.15
    via via1 [expr {$x - 0.13}] -9.33 [expr {$x + 0.13}] -9.07 0.03 0.02
}

# Vdd: the supply rails from the spine to XA's first bar
mr m2 [expr {$xspine - 0.2}] $ysupply [expr {$xa1 + 0.2}] [expr {$ysupply + 0.3}]
r m1 [expr {$xa1 - 0.125}] [expr {-$ysupply - 0.3}] [expr {$xa1 + 0.125}] -8.15
via via1 [expr {$xa1 - 0.13}] [expr {-$ysupply - 0.28}] [expr {$xa1 + 0.13}] [expr {-$ysupply - 0.02}] 0.03 0.02

# Vss: the axis line out to a via stack right of the divider, up from XZ's last bar
set xst [expr {$xzc + $wz / 2 + 1.0}]
r m3 $xvss -0.4 [expr {$xst + 0.25}] 0.4
r m1 [expr {$xz2 - 0.125}] -9.35 [expr {$xst + 0.2}] -9.05
r m1 [expr {$xz2 - 0.125}] -9.35 [expr {$xz2 + 0.125}] -8.15
r m1 [expr {$xst - 0.2}] -9.35 [expr {$xst + 0.2}] -0.95
via via1 [expr {$xst - 0.15}] -1.35 [expr {$xst + 0.15}] -1.05 0.05 0.05
r m2 [expr {$xst - 0.25}] -1.45 [expr {$xst + 0.25}] -0.5
via via2 [expr {$xst - 0.15}] -0.95 [expr {$xst + 0.15}] -0.6 0.1 0.1
r m3 [expr {$xst - 0.25}] -1.05 [expr {$xst + 0.25}] 0.4
set xright [expr {$xst + 1.0}]

# Tank buses
r m4 $xleft $ytop $xright [expr {$ytop + $buswidth}]
r m4 $xleft [expr {-$ytop}] $xright [expr {-$ytop - $buswidth}]
label_at outp m4 [expr {$xcf - 0.5}] [expr {$ytop + 2}] [expr {$xcf + 0.5}] [expr {$ytop + 3}]
label_at outn m4 [expr {$xcf - 0.5}] [expr {-$ytop - 3}] [expr {$xcf + 0.5}] [expr {-$ytop - 2}]

# Write the layout
select top cell
file mkdir build/layout
gds write build/layout/bank.gds
puts "progress: wrote build/layout/bank.gds, [box values]"
quit -noprompt
