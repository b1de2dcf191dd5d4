# nestle-sigma integrator 1 layout, placed from the kit's device generators.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/int1_core.tcl
# Coordinates are in um. The half with the P output is drawn at x < 0 and mirrored
# about x = 0 for the N output, so a shared line meets its mirror image there.

drc off
cellname rename (UNNAMED) int1_core
set side 1
set dev_geo [dict create]

# grid and mirror
proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc X {x} { global side; return [g [expr {$side * $x}]] }

# paint
proc rect {layer x1 y1 x2 y2} {
    set a [X $x1]; set b [X $x2]
    if {$a > $b} { lassign [list $b $a] a b }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box ${a}um [g $y1]um ${b}um [g $y2]um
    paint $layer
}
proc hw {layer y x1 x2 w} { rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc vw {layer x y1 y2 w} { rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }
proc sq {layer x y s} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# vias with their landing pads
proc v1 {x y} { sq metal1 $x $y 0.32; sq metal2 $x $y 0.32; sq via1 $x $y 0.26 }
proc v2 {x y} { sq metal2 $x $y 0.37; sq metal3 $x $y 0.5; sq via2 $x $y 0.28 }
proc v3 {x y} { sq metal3 $x $y 0.5; sq metal4 $x $y 0.5; sq via3 $x $y 0.32 }
proc v4 {x y} { sq metal4 $x $y 1.4; sq metal5 $x $y 1.6; sq via4 $x $y 1.18 }
proc v12 {x y} { v1 $x $y; v2 $x $y }

# Generators place a cell by its corner; move it so that its centre lands on (x, y).
proc centre {name x y} {
    global side
    select cell $name
    if {$side < 0} { sideways }
    lassign [box values] x1 y1 x2 y2
    set dx [expr {round([X $x] * 200) - ($x1 + $x2) / 2}]
    set dy [expr {round($y * 200) - ($y1 + $y2) / 2}]
    if {$dx >= 0} { move e [expr {$dx * 0.005}]um } else { move w [expr {-$dx * 0.005}]um }
    if {$dy >= 0} { move n [expr {$dy * 0.005}]um } else { move s [expr {-$dy * 0.005}]um }
    select clear
}

# MOS with its guard ring. w is the finger width.
proc mos {name dev w l nf x y} {
    global dev_geo
    box 0 0 0 0
    magic::gencell sky130::$dev $name w $w l $l nf $nf
    centre $name $x $y
    set pitch [expr {($l < 0.19 ? 0.19 : $l) + 0.29}]
    set nch [string match *nfet* $dev]
    dict set dev_geo $name [dict create x $x y $y w $w l $l nf $nf pitch $pitch \
        pad [expr {$w / 2.0 + ($nch ? 0.275 : 0.32)}] \
        rx [expr {$nf * $pitch / 2.0 + 0.57}] ry [expr {$w / 2.0 + ($nch ? 0.785 : 0.83)}]]
}
proc mim {name w x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
    centre $name $x $y
}
proc geo {name key} { global dev_geo; return [dict get $dev_geo $name $key] }

# source/drain stripe j (0 .. nf) and gate k (0 .. nf-1)
proc sx {name j} { return [g [expr {[geo $name x] + ($j - [geo $name nf] / 2.0) * [geo $name pitch]}]] }
proc gx {name k} { return [g [expr {[geo $name x] + ($k + 0.5 - [geo $name nf] / 2.0) * [geo $name pitch]}]] }

# metal2 strap over the even (0) or odd (1) stripes, dy above the device centre
proc strap {name parity dy {w 0.4}} {
    set y [expr {[geo $name y] + $dy}]
    set js {}
    for {set j $parity} {$j <= [geo $name nf]} {incr j 2} { lappend js $j }
    hw metal2 $y [sx $name [lindex $js 0]] [sx $name [lindex $js end]] $w
    foreach j $js {
        set x [sx $name $j]
        rect metal1 [expr {$x - 0.13}] [expr {$y - $w / 2}] [expr {$x + 0.13}] [expr {$y + $w / 2}]
        rect metal2 [expr {$x - 0.16}] [expr {$y - $w / 2}] [expr {$x + 0.16}] [expr {$y + $w / 2}]
        sq via1 $x $y 0.26
    }
}

# metal1 over the top gate contacts, from x1 to x2 if given
proc gatebar {name {x1 ""} {x2 ""}} {
    set l [geo $name l]
    set h [expr {$l < 0.35 ? 0.145 : ($l - 0.04) / 2.0}]
    if {$x1 eq ""} { set x1 [expr {[gx $name 0] - $h}] }
    if {$x2 eq ""} { set x2 [expr {[gx $name [expr {[geo $name nf] - 1}]] + $h}] }
    set y [expr {[geo $name y] + [geo $name pad]}]
    hw metal1 $y $x1 $x2 0.23
    return $y
}

# An unused bottom gate contact of a short device is below metal1's minimum area.
proc padfill {name} {
    set x [gx $name 0]; set y [expr {[geo $name y] - [geo $name pad]}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.2}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# Vias may not sit on a MIM contact, so a top plate reaches metal5 through a
# metal4 tab just beyond the capacitor's edge.
proc toptab {x y} {
    vw metal4 $x [expr {$y - 1.7}] [expr {$y + 0.7}] 1.4
    v4 $x $y
}

# contacts and metal1 on one side (n s e w) of a guard ring
proc ringtap {name s} {
    set x [geo $name x]; set y [geo $name y]; set rx [geo $name rx]; set ry [geo $name ry]
    if {$s eq "n" || $s eq "s"} {
        set c [expr {$s eq "n" ? $y + $ry : $y - $ry}]
        set a [expr {$x - $rx + 0.5}]; set b [expr {$x + $rx - 0.5}]
        rect mcon $a [expr {$c - 0.085}] $b [expr {$c + 0.085}]
        rect metal1 [expr {$a - 0.06}] [expr {$c - 0.115}] [expr {$b + 0.06}] [expr {$c + 0.115}]
    } else {
        set c [expr {$s eq "e" ? $x + $rx : $x - $rx}]
        set a [expr {$y - $ry + 0.5}]; set b [expr {$y + $ry - 0.5}]
        rect mcon [expr {$c - 0.085}] $a [expr {$c + 0.085}] $b
        rect metal1 [expr {$c - 0.115}] [expr {$a - 0.06}] [expr {$c + 0.115}] [expr {$b + 0.06}]
    }
    return $c
}

# Two-finger switches at L = 0.15 contact one gate at the top and the other at the
# bottom, so a metal1 loop on the side at xu joins them.
proc gateloop {name xu} {
    set y [geo $name y]; set p [geo $name pad]
    set top [expr {$y + $p}]; set bot [expr {$y - $p}]
    set a [gx $name 0]; set b [gx $name 1]
    vw metal1 $b $top 53.8 0.29
    hw metal1 53.8 $b $xu 0.3
    vw metal1 $xu 47.4 53.8 0.3
    hw metal1 47.4 $a $xu 0.3
    vw metal1 $a 47.4 $bot 0.29
}

# one integrator half: opamp, switches, common-mode capacitors
proc half {s} {
    global side
    set side $s
    set p [expr {$s > 0 ? "p" : "n"}]
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set plvt sky130_fd_pr__pfet_01v8_lvt
    set nreg sky130_fd_pr__nfet_01v8

    # own and cross lines in the channel below the array
    set y_o  [expr {$s > 0 ? 60.0 : 61.0}]
    set y_ox [expr {$s > 0 ? 61.0 : 60.0}]
    set y_x  [expr {$s > 0 ? 61.0 : 63.4}]
    set y_b  [expr {$s > 0 ? 65.8 : 68.2}]

    # rails and bias line
    hw metal2 -8.0 -100.0 0 2.0
    hw metal2 7.5 -97.0 0 0.5
    hw metal2 10.0 -99.0 0 2.0
    hw metal2 44.0 -98.5 0 1.0

    # M7, second-stage load
    mos ${p}m7 $plvt 10 2 42 -51.0 0
    strap ${p}m7 0 -2.5
    strap ${p}m7 1 2.5
    gatebar ${p}m7
    ringtap ${p}m7 s
    foreach x {-90 -70 -50 -30 -10} {
        vw metal1 $x -7.5 -5.83 0.3
        v1 $x -7.5
    }
    foreach j {12 22 32 40} {
        set x [sx ${p}m7 $j]
        v2 $x -2.5; vw metal3 $x -8.0 -2.5 0.4; v2 $x -8.0
    }
    foreach k {0 10 20 31 41} {
        set x [gx ${p}m7 $k]
        vw metal1 $x 5.32 7.5 0.3
        v1 $x 7.5
    }

    # Miller capacitor, bottom plate to the output
    mim ${p}cc 28.13 -118.0 12.0
    hw metal2 2.5 -101.3 [sx ${p}m7 1] 0.4
    v2 -101.3 2.5; v3 -101.3 2.5
    hw metal4 2.5 -103.5 -101.3 0.5

    # M3, M4 mirror and M6, sharing guard rings
    mos ${p}m6 $nlvt 5 1 30 -22.26 17.7
    mos ${p}m4 $nlvt 5 1 8 -47.91 17.7
    mos ${p}m3 $nlvt 5 1 8 -59.37 17.7
    foreach d {m3 m4 m6} {
        strap ${p}$d 0 -1.25
        strap ${p}$d 1 1.25
        gatebar ${p}$d
        ringtap ${p}$d s
    }
    hw metal2 16.45 [sx ${p}m3 0] [sx ${p}m6 30] 0.4
    hw metal1 20.475 [gx ${p}m3 7] [gx ${p}m4 0] 0.23
    foreach x {-62 -50 -40 -30 -20 -10 -4} {
        vw metal1 $x 10.5 14.415 0.3
        v1 $x 10.5
    }
    foreach {d j} {m3 0 m4 4 m6 4 m6 16 m6 28} {
        set x [sx ${p}$d $j]
        v2 $x 16.45; vw metal3 $x 10.0 16.45 0.4; v2 $x 10.0
    }

    # output risers, M6 drains to M7 drains
    foreach j {1 7 13 19 25} {
        set x [sx ${p}m6 $j]
        v2 $x 18.95; vw metal3 $x 2.5 18.95 0.4; v2 $x 2.5
    }

    # input pair, common centroid: dummy A B B A dummy in one tail well
    set units {d0 2 -4.70 a1 8 -14.79 b1 8 -30.25 b2 8 -45.71 a2 8 -61.17 d1 2 -71.26}
    foreach {u nf x} $units {
        mos ${p}$u $plvt 7.5 1.5 $nf $x 34.4
        strap ${p}$u 0 -2.0
        set rw [ringtap ${p}$u w]
        set re [ringtap ${p}$u e]
        v1 $rw 32.4; v1 $re 32.4
    }
    foreach u {d0 d1} {
        strap ${p}$u 1 -2.0
        gatebar ${p}$u [expr {[geo ${p}$u x] - [geo ${p}$u rx]}] [expr {[geo ${p}$u x] + [geo ${p}$u rx]}]
    }
    hw metal2 32.4 -74.75 -2.34 0.4
    foreach u {a1 a2} { strap ${p}$u 1 0.8 }
    hw metal2 35.2 [sx ${p}a2 1] [sx ${p}a1 7] 0.4
    foreach u {b1 b2} { strap ${p}$u 1 2.4 }
    hw metal2 36.8 [sx ${p}b2 1] [sx ${p}b1 7] 0.4
    foreach u {a1 a2 b1 b2} {
        set yg [gatebar ${p}$u]
        set yl [expr {[string index $u 0] eq "a" ? 40.2 : 41.2}]
        foreach k {1 6} {
            set x [gx ${p}$u $k]
            vw metal1 $x $yg $yl 0.3
            v1 $x $yl
        }
    }
    hw metal2 40.2 [gx ${p}a2 1] [gx ${p}a1 6] 0.5
    hw metal2 41.2 [gx ${p}b2 1] 0 0.5

    # M5, tail source, in its own well
    mos ${p}m5 $plvt 8 1 14 -85.5 34.4
    strap ${p}m5 0 -2.0
    strap ${p}m5 1 2.0
    hw metal2 36.4 [sx ${p}m5 13] -74.75 0.4
    v2 -74.75 36.4; vw metal3 -74.75 32.4 36.4 0.4; v2 -74.75 32.4
    set yg [gatebar ${p}m5]
    hw metal1 $yg -97.0 [gx ${p}m5 0] 0.23
    v12 -97.0 $yg; vw metal3 -97.0 7.5 $yg 0.4; v2 -97.0 7.5
    ringtap ${p}m5 s
    v12 -94.51 29.57
    v2 -94.51 32.4; vw metal3 -94.51 -8.0 32.4 0.4; v2 -94.51 -2.5; v2 -94.51 -8.0

    # mirror and second-stage input
    set x [gx ${p}m3 3]
    v2 $x 35.2; vw metal3 $x 18.95 35.2 0.4; v2 $x 18.95; v12 $x 20.475
    set x [sx ${p}m4 5]
    v2 $x 36.8; vw metal3 $x 18.95 36.8 0.4; v2 $x 26.0; v2 $x 18.95
    set x [gx ${p}m6 6]
    v2 $x 36.8; vw metal3 $x 20.475 36.8 0.4; v12 $x 20.475

    # zero resistor, its Z end to the Miller capacitor's top plate through metal5
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 ${p}rz l 11.5
    centre ${p}rz -68.5 19.5
    rect mcon -69.27 11.02 -67.73 11.19
    rect metal1 -69.33 10.99 -67.67 11.22
    vw metal1 -68.5 10.5 11.1 0.3; v1 -68.5 10.5
    hw metal2 26.0 -68.5 [sx ${p}m4 5] 0.4
    v1 -68.5 26.0
    v12 -68.5 12.75; v3 -68.5 12.75; v4 -68.5 12.75
    hw metal5 12.75 -107.3 -68.5 1.6
    vw metal5 -106.5 11.95 27.165 1.6
    toptab -106.5 27.165

    # substrate ties between the rails
    foreach x {-66.5 -98.5} { v2 $x 10.0; vw metal3 $x 10.0 44.0 0.4; v2 $x 44.0 }

    # integrator switches, B and O on the outer stripes, X in the middle
    mos ${p}sbr $nlvt 1 0.15 1 -4.0 50.6
    mos ${p}sb $nlvt 4 0.15 2 -8.0 50.6
    mos ${p}sa $nlvt 4 0.15 2 -14.0 50.6
    mos ${p}sar $nlvt 1 0.15 1 -18.0 50.6
    foreach d {sbr sb sa sar} {
        strap ${p}$d 0 -0.25 0.32
        strap ${p}$d 1 0.25 0.32
    }
    hw metal2 50.35 [sx ${p}sb 0] [sx ${p}sbr 0] 0.32
    hw metal2 50.85 [sx ${p}sar 1] [sx ${p}sbr 1] 0.32
    hw metal2 50.35 [sx ${p}sar 0] [sx ${p}sa 2] 0.32
    gateloop ${p}sb -9.6
    gateloop ${p}sa -12.4
    padfill ${p}sbr; padfill ${p}sar
    foreach x {-4.0 -18.0} {
        vw metal1 $x 51.375 52.3 0.29
        v12 $x 52.3; vw metal3 $x 52.3 57.0 0.4; v2 $x 57.0
        ringtap ${p}[expr {$x > -10 ? "sbr" : "sar"}] s
        vw metal1 $x 44.0 49.315 0.3; v1 $x 44.0
    }
    v12 -9.0 53.8; vw metal3 -9.0 53.8 56.0 0.4; v2 -9.0 56.0
    v12 -13.0 53.8; vw metal3 -13.0 53.8 55.0 0.4; v2 -13.0 55.0
    v2 -6.0 50.35; vw metal3 -6.0 50.35 $y_b 0.4; v3 -6.0 $y_b
    v2 -11.0 50.85; vw metal3 -11.0 40.2 $y_x 0.4; v2 -11.0 40.2; v3 -11.0 $y_x
    v2 -16.0 50.35; vw metal3 -16.0 50.35 $y_o 0.4; v2 -16.0 $y_o

    # DAC and level-shift switches
    mos ${p}dn $nreg 2 0.15 1 -77.0 50.6
    mos ${p}dp $plvt 4 0.35 1 -81.5 50.6
    mos ${p}lp $plvt 2 0.35 1 -85.5 50.6
    mos ${p}ln $nreg 1 0.15 1 -90.0 50.6
    foreach d {dn dp lp ln} {
        strap ${p}$d 0 -0.25 0.32
        strap ${p}$d 1 0.25 0.32
    }
    foreach d {dn dp lp ln} { padfill ${p}$d }
    hw metal2 50.85 [sx ${p}dn 1] [sx ${p}dp 1] 0.32
    hw metal2 50.85 [sx ${p}lp 1] [sx ${p}ln 1] 0.32
    hw metal2 50.35 [sx ${p}dp 0] [sx ${p}lp 0] 0.32
    vw metal1 -77.0 51.875 54.0 0.29
    vw metal1 -81.5 52.92 54.0 0.31
    hw metal1 54.0 -81.5 -77.0 0.3
    v12 -77.3 54.0; vw metal3 -77.3 54.0 58.0 0.4; v2 -77.3 58.0
    vw metal1 -85.5 51.92 54.0 0.31
    vw metal1 -90.0 51.375 54.0 0.29
    hw metal1 54.0 -90.0 -85.5 0.3
    v12 -88.0 54.0; vw metal3 -88.0 54.0 56.0 0.4; v2 -88.0 56.0
    v2 -86.0 50.85; vw metal3 -86.0 50.85 54.4 0.4; v2 -86.0 54.4
    hw metal2 54.4 -86.0 -81.0 0.4; v2 -81.0 54.4
    v2 -83.7 50.35; vw metal3 -83.7 50.35 59.0 0.4; v2 -83.7 59.0
    ringtap ${p}dp s
    ringtap ${p}lp s
    hw metal1 47.77 -82.3 -81.5 0.23
    v1 -82.3 47.77; vw metal2 -82.3 47.77 50.35 0.32
    v1 -85.82 48.77; vw metal2 -85.82 48.77 50.35 0.32
    foreach x {-77.24 -90.24} { v2 $x 50.35; vw metal3 $x 44.0 50.35 0.4; v2 $x 44.0 }

    # control lines; the shared ones run to x = 0
    hw metal2 55.0 -13.0 0 0.5
    hw metal2 56.0 -88.0 0 0.5
    hw metal2 57.0 -18.0 0 0.5
    hw metal2 58.0 -77.3 -1.0 0.5
    hw metal2 59.0 -83.7 0 0.5
    hw metal2 62.5 -70.0 0 1.0
    v2 -30.0 44.0; vw metal3 -30.0 44.0 62.5 0.4; v2 -30.0 62.5

    # common-mode capacitors: CMO to the own output, CMX to the other
    mim ${p}cmo 17.17 -100.0 78.0
    mim ${p}cmx 17.17 -121.0 78.0
    foreach x {-100.73 -121.73} {
        toptab $x 87.685; vw metal5 $x $y_x 87.685 1.6; v4 $x $y_x
    }
    vw metal3 -95.0 $y_o 69.215 1.0; v2 -95.0 $y_o
    vw metal3 -125.0 $y_ox 69.215 1.0; v2 -125.0 $y_ox
}

half 1
half -1
set side 1

# output and top-plate lines under the array
hw metal2 60.0 -95.0 125.0 0.5
hw metal2 61.0 -125.0 95.0 0.5
hw metal4 61.0 -122.43 6.21 1.4
hw metal4 63.4 -7.67 122.43 1.4
hw metal4 65.8 -53.63 45.17 1.4
hw metal4 68.2 -46.63 52.17 1.4

# Capacitor array: 6 x 4 units of 0.5 pF in a ring of dummies. Ci of both halves
# sits in a checkerboard on the outer columns, and Cs, Cdac and the level-shift
# capacitors on the two middle columns. Each half's Ci and Cs have their centroid
# at the array centre; the single Cdac and level-shift units of the two halves
# sit point-symmetric about it.
set pitch_x 19.48
set pitch_y 20.52
set col_x {}
for {set k 0} {$k < 8} {incr k} { lappend col_x [g [expr {-77.92 + ($k + 0.5) * $pitch_x}]] }
set row_y {}
for {set r 0} {$r < 6} {incr r} { lappend row_y [g [expr {68.0 + $r * $pitch_y + 12.51}]] }
set layout_units {
    {Cip Cin Csn Csp Cip Cin}
    {Cin Cip CLp Cdn Cin Cip}
    {Cip Cin Cdp CLn Cip Cin}
    {Cin Cip Csp Csn Cin Cip}
}
# bottom-plate net, trunk x and top-plate strip offset of each unit type
array set bottom {Cip Op Cin On Csp Tp Csn Tn Cdp DPp Cdn DPn CLp LPp CLn LPn}
array set trunk {Op -78.6 Tp -79.4 DPp -80.2 LPp -81.0 On 78.6 Tn 79.4 DPn 80.2 LPn 81.0}
set strip_p -4.23
set strip_n 2.77

for {set r 0} {$r < 6} {incr r} {
    for {set k 0} {$k < 8} {incr k} {
        set x [lindex $col_x $k]; set y [lindex $row_y $r]
        if {$k == 0 || $k == 7 || $r == 0 || $r == 5} {
            mim dum_${k}_$r 15.62 $x $y
            rect metal4 [expr {$x + 6.7}] [expr {$y - 1.0}] [expr {$x + 8.5}] [expr {$y + 1.0}]
            if {($k == 0 || $k == 7) && $r < 5} {
                vw metal3 $x [expr {$y + 8.01}] [expr {$y + $pitch_y - 8.01}] 2.0
            }
            if {($r == 0 || $r == 5) && $k < 7} {
                hw metal3 $y [expr {$x + 8.74}] [expr {$x + $pitch_x - 8.74}] 2.0
            }
            continue
        }
        set type [lindex $layout_units [expr {$r - 1}] [expr {$k - 1}]]
        set w [expr {[string match CL* $type] ? 11.47 : 15.62}]
        mim u_${type}_${k}_$r $w $x $y
        set own [string index $type end]
        toptab [expr {$x + ($own eq "p" ? $strip_p : $strip_n)}] [expr {$y + $w / 2.0 + 1.1}]
        set net $bottom($type)
        set base [expr {68.0 + $r * $pitch_y}]
        switch -glob $net {
            Op { set track [expr {$base + 2.3}] }
            On { set track [expr {$base + 1.5}] }
            default { set track [expr {$base + ($k == 3 ? 3.9 : 3.1)}] }
        }
        vw metal3 $x $track [expr {$y - $w / 2.0 - 0.2}] 1.0
        v2 $x $track
        hw metal2 $track $x $trunk($net) 0.5
        lappend trunk_top($net) $track
    }
}
foreach net [array names trunk_top] {
    set x $trunk($net)
    set top [tcl::mathfunc::max {*}$trunk_top($net)]
    foreach t $trunk_top($net) { v2 $x $t }
    set low [dict get {Op 60.0 On 61.0 Tp 62.0 Tn 62.0 DPp 50.85 DPn 50.85 LPp 54.4 LPn 54.4} $net]
    vw metal3 $x $low $top 0.4
    if {$net in {Op On DPp DPn}} { v2 $x $low }
}
# top-plate strips, each column with its P net on the left and N net on the right
for {set k 1} {$k < 7} {incr k} {
    set x [lindex $col_x $k]
    set mid [expr {$k == 3 || $k == 4}]
    set yp [expr {$mid ? 61.0 : 65.8}]
    set yn [expr {$mid ? 63.4 : 68.2}]
    set top [expr {[lindex $row_y 4] + 10.5}]
    vw metal5 [expr {$x + $strip_p}] $yp $top 1.6; v4 [expr {$x + $strip_p}] $yp
    vw metal5 [expr {$x + $strip_n}] $yn $top 1.6; v4 [expr {$x + $strip_n}] $yn
}
# dummy ring to VSS
vw metal3 [lindex $col_x 0] 62.5 72.5 1.0
v2 [lindex $col_x 0] 62.5

# ports, in the order of the subcircuit
set ports {
    VDD metal2 -50 -8.0   VSS metal2 -50 10.0   VBP metal2 -50 7.5   VICM metal2 -20 41.2
    VREF metal2 -50 59.0  TP metal3 -79.4 63.0  TN metal3 79.4 63.0    AP metal2 -99 2.5
    AN metal2 99 2.5      O1P metal2 -50 60.0   O1N metal2 50 61.0   PH1 metal2 -5 55.0
    PH2 metal2 -5 56.0    RSTI metal2 -5 57.0   DAC1PB metal2 -40 58.0 DAC1NB metal2 40 58.0
}
set index 1
foreach {name layer x y} $ports {
    box [g [expr {$x - 0.1}]]um [g [expr {$y - 0.1}]]um [g [expr {$x + 0.1}]]um [g [expr {$y + 0.1}]]um
    label $name c $layer
    port make $index
    incr index
}

select top cell
file mkdir build/layout
gds write build/layout/int1_core.gds
quit -noprompt
