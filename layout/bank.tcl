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

# bit: MIM side, switch fingers and finger width, resistor bars and bar length, drivers (I p, I n, J p, J n)
set bits {
    4 {16.97 25 7.68 1 6    4 2 4 2}
    3 {12.00 15 6.40 1 12.5 2 1 2 1}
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

# Trim rows: trim bit and varactor fingers, from the axis outwards
set rows {{0 4} {1 8} {2 16} {3 16} {3 16} {4 16} {4 16} {4 16} {4 16}}
set rowpitch 3.6
set rowtop [expr {1.8 + 8 * $rowpitch + 1.45}]
set ytrack [expr {$rowtop + 0.45}]
set ytrimres [expr {$ytrack + 6 * 0.6 + 0.5}]
set ytop [expr {$ytrimres + 12.5 + 5.71 + 0.6}]
set buswidth 5.0

# Fixed capacitor on the axis, left of the band
set cfside 14.6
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

    # Drivers beside the switch: I inverts the band bit, J biases the resistors
    set xin [expr {$x0 + $ws + 0.5 + 1.0}]
    set xip [expr {$xin + 1.0 + 0.5 + 1.055}]
    set xjp [expr {$xip + 2.11}]
    set xjn [expr {$xjp + 1.055 + 0.5 + 1.0}]
    set x1 [expr {$xjn + 1.0}]
    place XIn$bit $nfet $xin 0 w $win l 0.15 nf 1
    place XIp$bit $pfet $xip 0 w $wip l 0.15 nf 1
    place XJp$bit $pfet $xjp 0 w $wjp l 0.15 nf 1
    place XJn$bit $nfet $xjn 0 w $wjn l 0.15 nf 1

    # Join the drains and sources between neighbours
    r m1 [expr {$xin + 0.105}] -0.15 [expr {$xip - 0.105}] 0.15
    r m1 [expr {$xip + 0.105}] -0.15 [expr {$xjp - 0.105}] 0.15
    r m1 [expr {$xjp + 0.105}] -0.15 [expr {$xjn - 0.105}] 0.15
    r li [expr {$xin - 0.875}] -0.085 [expr {$xin - 0.22}] 0.085
    r li [expr {$xip + 0.22}] -0.085 [expr {$xip + 0.875}] 0.085
    r li [expr {$xjp - 0.875}] -0.085 [expr {$xjp - 0.22}] 0.085
    r li [expr {$xjn + 0.22}] -0.085 [expr {$xjn + 0.875}] 0.085

    # Band line to the I gates
    foreach {x w} [list $xin $win $xip $wip] {
        r m1 [expr {$x - 0.145}] [expr {$w / 2.0 + 0.16}] [expr {$x + 0.145}] [expr {$yb + 0.3}]
        r m1 [expr {$x - 0.145}] [expr {-$w / 2.0 - 0.49}] [expr {$x + 0.145}] [expr {-$w / 2.0 - 0.16}]
    }
    r m1 [expr {$xin - 0.145}] $yb [expr {$xip + 0.145}] [expr {$yb + 0.3}]
    label_at b$bit m1 [expr {$xin}] $yb [expr {$xin + 0.1}] [expr {$yb + 0.3}]

    # Gate line g: I drains to the J gates, the switch and the pull-downs
    set xg [expr {($xin + $xip) / 2}]
    r m2 [expr {$xg - 0.15}] [expr {-$yg - 0.3}] [expr {$xg + 0.15}] [expr {$yg + 0.3}]
    via via1 [expr {$xg - 0.13}] -0.13 [expr {$xg + 0.13}] 0.13 0.03 0.03
    mvia via1 [expr {$xg - 0.13}] [expr {$yg + 0.02}] [expr {$xg + 0.13}] [expr {$yg + 0.28}] 0.03 0.03
    mr m1 [expr {$xs - 0.15}] $yg [expr {$xjn + 0.15}] [expr {$yg + 0.3}]
    foreach {x w} [list $xjp $wjp $xjn $wjn] {
        mr m1 [expr {$x - 0.145}] [expr {$w / 2.0 + 0.16}] [expr {$x + 0.145}] [expr {$yg + 0.3}]
    }

    # Resistor bias line r: J drains
    set xr [expr {($xjp + $xjn) / 2}]
    r m2 [expr {$xr - 0.15}] [expr {-$yr - 0.3}] [expr {$xr + 0.15}] [expr {$yr + 0.3}]
    via via1 [expr {$xr - 0.13}] -0.13 [expr {$xr + 0.13}] 0.13 0.03 0.03
    mvia via1 [expr {$xr - 0.13}] [expr {$yr + 0.02}] [expr {$xr + 0.13}] [expr {$yr + 0.28}] 0.03 0.03

    # Supply: I and J sources up to the vdd track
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
set xband $x0

# Supply track of the band, vss tracks, and the supply spine between band and trim
r m2 [expr {2 * $xcf + 1.2}] $yvdd [expr {$xband - 0.3}] [expr {$yvdd + 0.8}]
mr m2 [expr {2 * $xcf + 1.2}] [expr {$yaux + 3.4}] [expr {$xband - 1.2}] [expr {$yaux + 3.8}]
label_at vss m2 [expr {2 * $xcf + 1.5}] [expr {-$yaux - 3.7}] [expr {2 * $xcf + 1.7}] [expr {-$yaux - 3.5}]
set xspine [expr {$xband - 0.5}]
r m2 [expr {$xspine - 0.2}] [expr {-$ytrack - 3.8}] [expr {$xspine + 0.2}] [expr {$ytrack + 3.8}]
label_at vdd m2 [expr {$xspine - 0.1}] -0.1 [expr {$xspine + 0.1}] 0.1

# Trim units
puts "progress: trim units at x = [format %.2f $xband]"
set xt0 [expr {$xband + 0.3}]
set xrow [expr {$xt0 + 4.3}]
set xmim [expr {$xrow + 44.2 + 1.2}]
set ymims {1.9 5.4 9.0 14.4 25.2}

# Trim bit lines, one per bit, across the axis
set tspan {}
for {set i 0} {$i < [llength $rows]} {incr i} {
    dict set tspan [lindex $rows $i 0] [expr {1.8 + $i * $rowpitch + 1.2}]
}
for {set k 0} {$k < 5} {incr k} {
    set xtk [expr {$xt0 + 0.8 * $k}]
    set ytk [dict get $tspan $k]
    r m2 $xtk [expr {-$ytk}] [expr {$xtk + 0.4}] $ytk
    label_at t$k m2 [expr {$xtk + 0.1}] -0.1 [expr {$xtk + 0.3}] 0.1
}

# Varactor rows: gates on m1 at both edges, wells on an m2 spine in the middle
for {set i 0} {$i < [llength $rows]} {incr i} {
    lassign [lindex $rows $i] k nfv
    set yrow [expr {1.8 + $i * $rowpitch}]
    set hw [expr {$nfv * 1.39 - 0.14}]
    set xrc [expr {$xrow + $hw}]
    place XVp$i $var $xrc $yrow w 1 l 0.18 nf $nfv guard 0
    place XVn$i $var $xrc [expr {-$yrow}] w 1 l 0.18 nf $nfv guard 0
    set xf0 [expr {$xrc - ($nfv - 1) / 2.0 * 2.78}]
    set xfn [expr {$xrc + ($nfv - 1) / 2.0 * 2.78}]
    set xtk [expr {$xt0 + 0.8 * $k}]
    foreach {y1 y2} [list [expr {$yrow + 0.66}] [expr {$yrow + 1.1}] [expr {$yrow - 1.1}] [expr {$yrow - 0.66}]] {
        mr m1 $xtk $y1 [expr {$xfn + 0.145}] $y2
        mvia via1 [expr {$xtk + 0.07}] [expr {$y1 + 0.05}] [expr {$xtk + 0.33}] [expr {$y2 - 0.05}] 0.03 0.03
    }

    # Widen each well to hold the gate contacts, which the generator leaves at its edge (varac.5)
    for {set j 0} {$j < $nfv} {incr j} {
        set xf [expr {$xf0 + $j * 2.78}]
        mr nwell [expr {$xf - 0.755}] [expr {$yrow - 1.1}] [expr {$xf + 0.755}] [expr {$yrow + 1.1}]
    }
    set xmk [expr {$xmim + 5.2 * $k + 1.93}]
    mr m2 [expr {$xf0 - 0.4}] [expr {$yrow - 0.25}] [expr {$xmk + 1.25}] [expr {$yrow + 0.25}]
    for {set j 0} {$j < $nfv} {incr j} {
        set xf [expr {$xf0 + $j * 2.78}]
        mvia via1 [expr {$xf - 0.3}] [expr {$yrow - 0.2}] [expr {$xf + 0.3}] [expr {$yrow + 0.2}] 0.03 0.03
    }
    mvia via2 [expr {$xmk + 0.45}] [expr {$yrow - 0.2}] [expr {$xmk + 1.15}] [expr {$yrow + 0.2}] 0.03 0.04
}

# Trim capacitors beside the rows, top plates up to the outp bus
for {set k 0} {$k < 5} {incr k} {
    set len [expr {2 << $k}]
    set xmk [expr {$xmim + 5.2 * $k + 1.93}]
    set ymk [lindex $ymims $k]
    # The generator clamps a MIM at 30 um long unless told otherwise
    place XMp$k $mim $xmk $ymk w 2 l $len lmax 32
    place XMn$k $mim $xmk [expr {-$ymk}] w 2 l $len lmax 32
    set capx [expr {$xmk - 0.73}]
    mr m4 [expr {$capx - 0.805}] [expr {$ymk + $len / 2.0 - 0.3}] [expr {$capx + 0.805}] [expr {$ytop + 0.5}]

    # Reach the trim node track
    set ytk [expr {$ytrack + 0.6 * $k}]
    mr m3 [expr {$xmk + 0.4}] [expr {$ymk + $len / 2.0}] [expr {$xmk + 1.2}] [expr {$ytk + 0.35}]
    mvia via2 [expr {$xmk + 0.45}] [expr {$ytk + 0.01}] [expr {$xmk + 1.15}] [expr {$ytk + 0.29}] 0.03 0.02
}

# Trim bias resistors above the rows: eight bars of 12.5 um in series
for {set k 0} {$k < 5} {incr k} {
    set xrc [expr {$xrow + $k * 8.06 + 3.73}]
    set yrc [expr {$ytrimres + 6.25 + 2.855}]
    place XBp$k $res $xrc $yrc l 12.5 nx 8
    place XBn$k $res $xrc [expr {-$yrc}] l 12.5 nx 8
    set ylo [expr {$yrc - 6.25}]
    set yhi [expr {$yrc + 6.25}]
    for {set j 0} {$j < 7} {incr j} {
        set xa [expr {$xrc + ($j - 3.5) * 0.83}]
        if {$j % 2 == 0} {
            mr m1 [expr {$xa - 0.125}] [expr {$yhi + 1.5}] [expr {$xa + 0.955}] [expr {$yhi + 2.05}]
        } else {
            mr m1 [expr {$xa - 0.125}] [expr {$ylo - 2.05}] [expr {$xa + 0.955}] [expr {$ylo - 1.5}]
        }
    }
    set xa [expr {$xrc - 3.5 * 0.83}]
    set xb [expr {$xrc + 3.5 * 0.83}]
    set ytk [expr {$ytrack + 0.6 * $k}]
    set ysup [expr {$ytrack + 3.0}]
    set xmk [expr {$xmim + 5.2 * $k + 1.93}]
    mr m1 [expr {$xa - 0.125}] $ytk [expr {$xa + 0.125}] [expr {$ylo - 1.9}]
    mvia via1 [expr {$xa - 0.13}] [expr {$ytk + 0.02}] [expr {$xa + 0.13}] [expr {$ytk + 0.28}] 0.03 0.02
    mr m2 [expr {$xa - 0.2}] $ytk [expr {$xmk + 1.2}] [expr {$ytk + 0.3}]
    mr m1 [expr {$xb - 0.125}] $ysup [expr {$xb + 0.125}] [expr {$ylo - 1.9}]
    mvia via1 [expr {$xb - 0.13}] [expr {$ysup + 0.07}] [expr {$xb + 0.13}] [expr {$ysup + 0.33}] 0.03 0.02
}
mr m2 [expr {$xspine - 0.2}] [expr {$ytrack + 3.0}] [expr {$xrow + 4 * 8.06 + 3.73 + 3.0}] [expr {$ytrack + 3.4}]
set xright [expr {$xmim + 5.2 * 4 + 3.86}]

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
