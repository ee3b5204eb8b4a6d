# rq_qvco: the capacitive-coupled quadrature VCO core, drawn along its RF paths

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out; cd $out
drc off; snap internal
set TOP rq_qvco; load $TOP

# ---- geometry, in um; a drawing frame whose local x runs away from a core's axis (S = -1
# mirrors it) and whose local y runs from the cores' top edge
proc g {v} { return [expr {round($v * 200.0)}] }
proc rect {layer x1 y1 x2 y2} {
    lassign [lsort -real [list $x1 $x2]] x1 x2; lassign [lsort -real [list $y1 $y2]] y1 y2
    box values [g $x1] [g $y1] [g $x2] [g $y2]; paint $layer
}
proc sq {layer x y hw {hh {}}} {
    if {$hh eq {}} { set hh $hw }
    rect $layer [expr {$x-$hw}] [expr {$y-$hh}] [expr {$x+$hw}] [expr {$y+$hh}]
}
# via stack centred on (x, y) between two layers, pads meeting each layer's enclosure and area
set VIAS {li {li 0.165 0.165 mcon 0.085 0.085 m1 0.145 0.175} m1 {m1 0.185 0.215 via1 0.13 0.13 m2 0.2 0.2}
          m2 {m2 0.2 0.2 via2 0.14 0.14 m3 0.25 0.25} m3 {m3 0.25 0.25 via3 0.16 0.16 m4 0.25 0.25}
          m4 {m4 0.8 0.8 via4 0.59 0.59 m5 0.8 0.8}}
proc stack {x y from to} {
    set x [expr {round($x * 200) / 200.0}]; set y [expr {round($y * 200) / 200.0}]
    set ls {li m1 m2 m3 m4 m5}
    foreach l [lrange $ls [lsearch $ls $from] [expr {[lsearch $ls $to] - 1}]] {
        foreach {layer hw hh} [dict get $::VIAS $l] { sq $layer $x $y $hw $hh }
    }
}
set OX 0.0; set OY 0.0; set S 1
proc frame {ox oy s} { set ::OX $ox; set ::OY $oy; set ::S $s }
proc X {x} { expr {$::OX + $::S * $x} }
proc Y {y} { expr {$::OY + $y} }
proc lx {x} { expr {($x - $::OX) * $::S} }
proc R {layer x1 y1 x2 y2} { rect $layer [X $x1] [Y $y1] [X $x2] [Y $y2] }
proc V {x y from to} { stack [X $x] [Y $y] $from $to }
# a wire of width w through the points x1 y1 x2 y2 ..., in the frame
proc W {layer w args} {
    set h [expr {$w / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        R $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
    }
}

# ---- kit cells: one cell per parameter set, generated once and read back for its geometry
proc parse_mag {file} {
    set f [open $file]; set layer ""; set d [dict create]
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c e]} { dict lappend d $layer [lmap v [list $a $b $c $e] {expr {$v / 200.0}}] }
    }
    close $f; return $d
}
proc bbox_of {rects} {
    foreach i {0 1 2 3} { set v$i [lmap r $rects {lindex $r $i}] }
    list [tcl::mathfunc::min {*}$v0] [tcl::mathfunc::min {*}$v1] [tcl::mathfunc::max {*}$v2] [tcl::mathfunc::max {*}$v3]
}
proc kitcell {gen args} {
    set key "$gen $args"
    if {![info exists ::CELLS($key)]} {
        set c [magic::gencell_makecell sky130::$gen {*}$args]
        load $c; save $c; load $::TOP
        set ::CELLS($key) [list $c [parse_mag $c.mag]]
    }
    return $::CELLS($key)
}
# place a kit cell's geometry (mirrored in the frame if lf) centred on local (x, y) by its key
# layer's box; returns the geometry as placed and the cell's origin
proc put {c geo name x y lf key} {
    set fl [expr {($::S < 0) ^ $lf}]
    if {$fl} { set geo [dict map {k rects} $geo {lmap r $rects {lassign $r a b cc e; list [expr {-$cc}] $b [expr {-$a}] $e}}] }
    lassign [bbox_of [dict get $geo $key]] a b cc e
    set ox [expr {[X $x] - ($a + $cc) / 2.0}]; set oy [expr {[Y $y] - ($b + $e) / 2.0}]
    box values 0 0 0 0
    getcell $c child 0 0 parent [g $ox] [g $oy]
    identify $name
    regexp {__([a-z]+)} $c -> kind; incr ::PLACED($kind)
    if {$fl} {
        # mirror about the cell's own origin
        select cell $name; lassign [box values] a b cc e; sideways
        set s [expr {$a + $cc - 2 * [g $ox]}]
        if {$s != 0} { move w [expr {$s / 200.0}]um }
    }
    return [list $geo $ox $oy $fl]
}
# a box of the placed geometry in local coordinates
proc lbox {r ox oy} {
    lassign $r a b c e; set p [lx [expr {$a + $ox}]]; set q [lx [expr {$c + $ox}]]
    list [expr {min($p,$q)}] [expr {$b + $oy - $::OY}] [expr {max($p,$q)}] [expr {$e + $oy - $::OY}]
}

# ---- MOS device with its straps, centred at local (x, y). Gates: metal1 bars over the poly
# contacts (the generator alternates them above and below the fingers, whatever botc says),
# joined by a strap on the device's local left and raised to metal2 above it (pin G). Several
# fingers: a via1 on every stripe, sources strapped by a metal2 bar across the lower quarter,
# drains the upper (pins S, D: x1 x2 y); tie joins the source bar (2: both bars) to the ring's
# bottom bar. One finger: source led out left of the gate strap, drain right (pins: x y).
proc mos {name model w l nf x y {lf 0} {tie 0}} {
    lassign [kitcell $model w $w l $l nf $nf botc 0 viagb 100] c geo
    lassign [put $c $geo $name $x $y $lf locali] geo ox oy fl
    lassign [bbox_of [dict get $geo locali]] rl rb rr rt
    set rl [expr {$rl + $ox}]; set rr [expr {$rr + $ox}]; set rb [expr {$rb + $oy}]; set rt [expr {$rt + $oy}]
    set vy0 [tcl::mathfunc::min {*}[lmap r [dict get $geo viali] {lindex $r 1}]]
    set stripes {}; set gates {}
    foreach r [dict get $geo viali] {
        lassign $r a b cc e
        if {abs($b - $vy0) < 1e-6} continue
        if {($e - $b) > 0.3 && ($cc - $a) < 0.25} { lappend stripes [list [expr {($a+$cc)/2.0+$ox}] [expr {$b+$oy}] [expr {$e+$oy}]]; continue }
        lappend gates [list [expr {$a+$ox}] [expr {$b+$oy}] [expr {$cc+$ox}] [expr {$e+$oy}]]
    }
    set stripes [lsort -real -index 0 $stripes]
    if {$fl} { set stripes [lreverse $stripes] }
    lassign [lindex $stripes 0] - sa sb
    set gx [expr {$fl ? $rr + 0.6 : $rl - 0.6}]; set ym [expr {($sa + $sb) / 2.0}]; set ylow 1e9
    foreach side {1 -1} {
        set gs {}; foreach r $gates { if {([lindex $r 1] - $ym) * $side > 0} { lappend gs $r } }
        if {![llength $gs]} continue
        lassign [bbox_of $gs] a b cc e
        rect m1 [expr {min($gx - 0.15, $a - 0.06)}] [expr {$b - 0.03}] [expr {max($gx + 0.15, $cc + 0.06)}] [expr {$e + 0.03}]
        if {$side > 0} { set gy [expr {$e + 0.6}] }
        set ylow [expr {min($ylow, $b - 0.03)}]
    }
    rect m1 [expr {$gx - 0.15}] $ylow [expr {$gx + 0.15}] $gy
    stack $gx $gy m1 m2
    set pins [dict create G [list [lx $gx] [expr {$gy - $::OY}]] ring [lbox [list $rl $rb $rr $rt] 0 0]]
    set sg [expr {$fl ? -1 : 1}]
    if {$nf == 1} {
        lassign [lindex $stripes 0] x0; lassign [lindex $stripes 1] x1
        set sx [expr {$gx - $sg * 1.2}]; set dx [expr {$fl ? $rl - 0.6 : $rr + 0.6}]
        foreach e [list [expr {$x0 + $sg * 0.115}] [expr {$x1 - $sg * 0.115}]] d [list [expr {-$sg}] $sg] end [list $sx $dx] {
            rect m1 $e [expr {$ym - 0.215}] [expr {$e + $d * 0.37}] [expr {$ym + 0.215}]
            rect via1 [expr {$e + $d * 0.055}] [expr {$ym - 0.13}] [expr {$e + $d * 0.315}] [expr {$ym + 0.13}]
            rect m2 $e [expr {$ym - 0.2}] [expr {$end + $d * 0.2}] [expr {$ym + 0.2}]
        }
        return [dict merge $pins [dict create S [list [lx $sx] [expr {$ym - $::OY}]] D [list [lx $dx] [expr {$ym - $::OY}]]]]
    }
    set h [expr {$sb - $sa}]; set hb [expr {min(0.5, $h * 0.25 - 0.1)}]
    set ys [expr {$sa + $h * 0.25}]; set yd [expr {$sa + $h * 0.75}]
    set i 0
    foreach s $stripes {
        set xs [lindex $s 0]; set yy [expr {$i % 2 ? $yd : $ys}]
        rect m1 [expr {$xs - 0.185}] [expr {$yy - $hb}] [expr {$xs + 0.185}] [expr {$yy + $hb}]
        rect via1 [expr {$xs - 0.13}] [expr {$yy - $hb + 0.085}] [expr {$xs + 0.13}] [expr {$yy + $hb - 0.085}]
        # tie: a metal2 leg from the bar down to the ring's bottom bar, on every other stripe
        if {(($i % 2 == 0 && $tie) || ($i % 2 && $tie == 2)) && $i % 4 < 2} {
            rect m2 [expr {$xs - 0.15}] [expr {$rb + 0.17}] [expr {$xs + 0.15}] $yy
            stack $xs [expr {$rb + 0.17}] m1 m2
        }
        incr i
    }
    set xa [expr {min([lindex $stripes 0 0], [lindex $stripes end 0]) - 0.185}]
    set xz [expr {max([lindex $stripes 0 0], [lindex $stripes end 0]) + 0.185}]
    set p [lx $xa]; set q [lx $xz]
    foreach pin {S D} yy [list $ys $yd] {
        rect m2 $xa [expr {$yy - $hb}] $xz [expr {$yy + $hb}]
        dict set pins $pin [list [expr {min($p,$q)}] [expr {max($p,$q)}] [expr {$yy - $::OY}]]
    }
    return $pins
}

# ---- MIM capacitor, w square, centred at local x with its metal3 top edge at local yt; the
# bottom plate's contact strip on the local right (lf mirrors it). Pins: top (the plate's
# centre), bc (x of a via2 row on the bottom plate beside its capm), the capm box.
proc mim {name w x yt {lf 0}} {
    lassign [kitcell sky130_fd_pr__cap_mim_m3_1 w $w l $w] c geo
    lassign [bbox_of [dict get $geo metal3]] - b - e
    lassign [put $c $geo $name $x [expr {$yt - ($e - $b) / 2.0}] $lf metal3] geo ox oy
    lassign [lbox [bbox_of [dict get $geo mimcap]] $ox $oy] a b cc e
    dict create top [list [expr {($a + $cc) / 2.0}] [expr {($b + $e) / 2.0}]] bc [expr {$lf ? $a - 0.35 : $cc + 0.35}] capm [list $a $b $cc $e]
}
proc bot {x y} { V $x $y m2 m3 }
proc topv {x y} { V $x $y m4 m5 }
# top-plate contact: a via4 just above the plate's top edge (none may sit over the plate's own
# contact), metal4 reaching into the plate; returns the via's y
proc topc {m x} {
    set y [expr {[lindex [dict get $m capm] 3] + 0.75}]
    R m4 [expr {$x - 0.8}] [expr {$y - 1.35}] [expr {$x + 0.8}] $y
    topv $x $y; return $y
}

# ---- poly resistor, w = 1 um, snaked in nx segments (even: both ends at the bottom, raised to
# metal2), centred at local x with its bottom at local yb; returns the ends {x y}, left first.
# Magic extracts a snake short of 0.52 um a segment plus 3.64 um (high_po) or less 1.72 um
# (xhigh_po) if each segment is a whole number of 10 nm (a 5 nm remainder adds up to 0.47 um)
set HR sky130_fd_pr__res_high_po_0p35
set XR sky130_fd_pr__res_xhigh_po_0p35
proc res {name model l nx x yb} {
    set a [expr {[string match *xhigh* $model] ? -1.72 : 3.64}]
    set seg [expr {round(($l + $a + 0.52 * $nx) / double($nx) * 100) / 100.0}]
    lassign [kitcell $model w 1 l $seg nx $nx snake 1 guard 1 viagb 100] c geo
    lassign [bbox_of [dict get $geo locali]] - b - e
    lassign [put $c $geo $name $x [expr {$yb + ($e - $b) / 2.0}] 0 locali] geo ox oy
    set ends [lmap r [dict get $geo xpolycontact] {
        lassign [lbox $r $ox $oy] a b cc e; list [expr {($a + $cc) / 2.0}] [expr {($b + $e) / 2.0}]
    }]
    foreach p $ends { V {*}$p li m2 }
    lsort -real -index 0 $ends
}

# ================================================================ the cores
set N sky130_fd_pr__nfet_01v8; set NL sky130_fd_pr__nfet_01v8_lvt; set P sky130_fd_pr__pfet_01v8
# metal3 lines on a core's axis (axis-frame x): switch gates, bank biases, tail drain-switch gates
set AXL {BD0 -3.6 BD1 -2.8 BD2 -2.0 BM0 -1.2 BM1 -0.4 BM2 0.4 AD0 1.2 AD1 2.0 AD2 2.8 AD3 3.6}
# metal3 lines at a column's outer edge (column-frame x); VSS also shields the column
set LC {VCTRL 52.2 VB_VAR 53.0 VBV2 53.8 VBV3 54.6 VGB 55.4 VPT2 56.2 VSS 59.6}
proc ax {net} { dict get $::AXL $net }
proc lc {net} { dict get $::LC $net }
# a metal2 strap from local (x, y) to the axis line of net n (as: the axis frame's sign here)
proc toax {n as x y} { set xa [expr {$as * [ax $n]}]; W m2 0.3 $x $y $xa $y; V $xa $y m2 m3 }
# a metal2 strap from local (x, y) to the column line of net n, at that y
proc tolc {n x y {w 0.3}} { W m2 $w $x $y [lc $n] $y; V [lc $n] $y m2 m3 }
# tank buses (metal4, 1.6 um for the coupling capacitors' share of the tank current) across
# every tap, 1.45 um from their VSS shields; y from the cores' top
set BUS {IP -88.85 IN -93.95 QP -99.05 QN -104.15}
set SHIELD {-86.3 -91.4 -96.5 -101.6 -106.7}
set BW 0.8
# fixed tank capacitor, um square (spice/rq_qvco.spice)
set FW 13.3
# bank rows (row 1): unit j's centre, and the gaps between the switches for the bias straps;
# source-bank rows (row 3)
proc yb {j} { expr {-6.9 - 11.8 * $j} }
proc gap {j} { expr {[yb $j] - 5.9} }
proc yk {j} { expr {-172.55 - 10.9 * $j} }

# one row of tails centred at local y0, for tank half cp: items {name nf drain-net switch-gate ...}
# left to right from x = 6; drain net S joins the source strap, any other (T..) reaches it through
# a drain switch (w=2 l=0.15, nf from the schematic) beside the group, its source bar level with
# the group's drain bar. The first group's gate goes straight to NTF's line at the row's gate
# height; every later gate rises to a lane of its own above the row (0.8 um apart, left to right
# upward), so that no gate strap crosses another. Sources: tied to the rings and joined on metal2
# to the column's VSS line.
set SWNF {B0 1 B1 2 B2 3 A0 1 A1 2 A2 4 A3 4}
proc tailrow {cp as y0 items} {
    set x 6.0; set lane [expr {$y0 + 4.0}]; set first 1; set sx0 {}
    foreach {nm nf dn sg} $items {
        set w [expr {$nf * 1.29 + 1.31}]
        set t [mos XT$cp$nm $::N 4 1 $nf [expr {$x + $w / 2.0}] $y0 0 1]
        lassign [dict get $t G] gx gy
        if {$first} { W m2 0.3 $gx $gy 4.4 $gy; V 4.4 $gy m2 m3; set first 0 } else {
            W m2 0.3 $gx $gy $gx $lane 4.4 $lane; V 4.4 $lane m2 m3; set lane [expr {$lane + 0.8}]
        }
        lassign [dict get $t S] s1 s2 ys; if {$sx0 eq {}} { set sx0 $s1 }
        lassign [dict get $t D] x1 x2 yd
        set x [expr {$x + $w + 1.4}]
        if {$dn eq "S"} {
            for {set xx [expr {$x1 + 1.0}]} {$xx < $x2 - 0.5} {set xx [expr {$xx + 4.0}]} { V $xx $yd m2 m4 }
            R m4 [expr {min($x1 + 0.75, 33.2)}] [expr {$yd - 0.25}] [expr {max($x2 - 0.5, 34.6)}] [expr {$yd + 0.25}]
            continue
        }
        # the group's drain switch: its source level with the group's drain bar
        set k [string range $nm 0 1]; set snf [dict get $::SWNF $k]
        if {$snf == 1} { set sw 1.75; set yc [expr {$yd + 0.155}] } else {
            set sw [expr {$snf * 0.48 + 1.31}]; set yc [expr {$yd + 0.47}]
        }
        set u [mos XW$cp$nm $::N 2 0.15 $snf [expr {$x + $sw / 2.0}] $yc]
        set x [expr {$x + $sw + 1.4}]
        set sp [dict get $u S]; set dp [dict get $u D]
        if {$snf == 1} { set sxl [lindex $sp 0]; lassign $dp dx dy } else {
            set sxl [lindex $sp 0]; lassign $dp d1 d2 dy; set dx [expr {($d1 + $d2) / 2.0}]
        }
        R m2 [expr {$x2 - 0.2}] [expr {$yd - 0.2}] [expr {$sxl + 0.2}] [expr {$yd + 0.2}]
        V $dx $dy m2 m4; W m4 0.5 $dx $dy 33.9 $dy
        lassign [dict get $u G] ux uy; set xa [expr {$as * [ax $sg]}]
        W m2 0.3 $ux $uy $ux $lane $xa $lane; V $xa $lane m2 m3; set lane [expr {$lane + 0.8}]
    }
    # sources to the column's VSS line
    W m2 0.6 $sx0 [expr {$y0 - 1.125}] [lc VSS] [expr {$y0 - 1.125}]; V [lc VSS] [expr {$y0 - 1.125}] m2 m3
}

# one tank half-column, x from the core's axis outward, for tank node cp (IP, IN, QP, QN); as is
# the sign of this frame's x in the axis frame (-1 for the P half)
proc half {c p as} {
    set cp $c$p; set ab [expr {$p eq "P" ? "A" : "B"}]; set other [expr {$p eq "P" ? "N" : "P"}]
    set partner $c$other; set cross [expr {$c eq "I" ? "Q$other" : "I$p"}]
    # ---- row 1: bank units beside the axis with their resistors under them; the fixed and
    # varactor capacitors outside, over the varactors and their resistors; the spine between
    foreach u {2a 2b 2c 2d 1a 1b 0} j {0 1 2 3 4 5 6} {
        set m [mim XB$cp$u 9.4 15.63 [expr {[yb $j] + 4.9}] 1]
        set bc [dict get $m bc]; bot $bc [yb $j]
        set yv [topc $m 16.4]; W m5 1.6 16.4 $yv 30.5 $yv
    }
    # each group's plates joined on metal2 along their contacts; its resistor's bias end to the
    # axis line through a gap between the switches, its plate end to the contact row
    W m2 0.3 $bc [yb 0] $bc [yb 3]; W m2 0.3 $bc [yb 4] $bc [yb 5]
    foreach k {2 1 0} gj {1 3 5} yt [list -22.0 [yb 4] [yb 6]] {
        lassign [res XR$ab$c$k $::HR 150 8 15.7 [expr {[gap $gj] - 1.9}]] e1 e2
        toax BM$k $as {*}$e1
        W m2 0.3 {*}$e2 [lindex $e2 0] $yt $bc $yt
    }
    set f [mim XF$cp $::FW [expr {25.5 + ($::FW + 1.86) / 2.0}] -2.0]
    topc $f 30.5
    set yf [lindex [dict get $f top] 1]; bot [dict get $f bc] $yf; tolc VSS [dict get $f bc] $yf 0.4
    # four varactor slices under it, each resistor's bias end on metal1 to its lane (metal2),
    # which jogs onto its column line under the slices
    foreach k {1 2 3 4} n {VBV3 VBV2 VB_VAR VB_VAR} xl {22.2 23.0 23.8 23.8} yj {-82.8 -82.0 -81.2 -81.2} {
        set cv [mim XCV$cp$k 12.6 32.73 [expr {-19.0 - 15.0 * ($k - 1)}]]
        set yc [lindex [dict get $cv top] 1]; topc $cv 30.5
        set v [mos XV$cp$k [expr {$k == 4 ? $::NL : $::N}] 5.5 0.5 18 42.0 $yc]
        lassign [dict get $v G] gx gy
        W m2 0.3 $gx $gy [dict get $cv bc] $gy; bot [dict get $cv bc] $gy
        foreach t {D S} { lassign [dict get $v $t] x1 x2 yy; tolc VCTRL $x2 $yy 0.4 }
        # its resistor: plate end up to the gate's strap, bias end to the lane
        lassign [res XRV$cp$k $::HR 36 4 29.55 [expr {$yc - 6.23}]] e1 e2
        W m2 0.3 {*}$e2 32.6 [lindex $e2 1] 32.6 $gy $gx $gy
        W m1 0.3 {*}$e1 $xl [lindex $e1 1]; V $xl [lindex $e1 1] m1 m2
        W m2 0.3 $xl [lindex $e1 1] $xl $yj [lc $n] $yj; V [lc $n] $yj m2 m3
    }
    # spine: the tank node from the port at the top edge down to the core device's drain
    R m5 29.0 0.0 32.0 -114.0
    topv 30.5 [dict get $::BUS $cp]
    # ---- row 2: cross and quadrature coupling capacitors beside the core device's gate, their
    # taps crossing the whole bus channel
    set cc [mim XCC$cp 15.8 18.83 -109.5]
    set cq [mim XCQ$cp 12.25 42.055 -109.5 1]
    foreach m [list $cc $cq] bus [list $partner $cross] {
        lassign [dict get $m top] tx
        set ty [topc $m $tx]
        R m5 [expr {$tx - 0.8}] -85.5 [expr {$tx + 0.8}] $ty
        topv $tx [dict get $::BUS $bus]
    }
    set mm [mos XM$cp $::N 5 0.15 24 31.2 -116.0]
    lassign [dict get $mm G] gx gy
    W m2 0.3 19.7 $gy [dict get $cq bc] $gy; bot [dict get $cc bc] $gy; bot [dict get $cq bc] $gy
    lassign [dict get $mm D] x1 x2 yd
    foreach xx {29.5 30.5 31.5} { V $xx $yd m2 m4 }
    R m4 29.25 [expr {$yd - 0.25}] 31.75 [expr {$yd + 0.25}]; topv 30.5 $yd
    # source: a metal4 strap down over the source capacitor and bank to the tails
    lassign [dict get $mm S] x1 x2 ys
    V 33.9 $ys m2 m4; R m4 33.2 $ys 34.6 -263.0
    lassign [res XRG$cp $::HR 60 6 16.0 -123.8] e1 e2
    W m2 0.3 {*}$e2 19.7 $gy
    W m2 0.3 {*}$e1 [lindex $e1 0] -125.5; tolc VGB [lindex $e1 0] -125.5
    # ---- row 3: source capacitor over its MOS part and bias resistor, the source bank below
    set cm [mim XCM$cp 38 29.93 -127.7 1]; set bcm [dict get $cm bc]
    set mc [mos XMC$cp $::N 10 1 10 35.3 -137.0 0 2]
    lassign [dict get $mc G] gx gy
    W m2 0.3 $gx $gy $bcm $gy; bot $bcm $gy
    lassign [dict get $mc ring] rx1 ry1
    W m1 0.4 $rx1 [expr {$ry1 + 0.17}] [lc VSS] [expr {$ry1 + 0.17}]; V [lc VSS] [expr {$ry1 + 0.17}] m1 m3
    lassign [res XRM$cp $::HR 120 6 18.0 -161.0] e1 e2
    W m2 0.3 {*}$e1 $bcm [lindex $e1 1]; bot $bcm [lindex $e1 1]
    tolc VPT2 {*}$e2
    # source-bank units, inner column 2a 2c 1a 0 and outer 2b 2d 1b, plates joined on metal2,
    # top plates on metal5 to the source strap
    foreach u {2a 2c 1a 0 2b 2d 1b} j {0 1 2 3 0 1 2} xm {15.18 15.18 15.18 15.18 27.54 27.54 27.54} {
        set m [mim XK$cp$u 8.5 $xm [expr {[yk $j] + 4.45}] 1]
        set yj [expr {[yk $j] - 2.0}]
        bot [dict get $m bc] $yj
        if {$xm < 20} { set bk [dict get $m bc]; set kv($j) [topc $m 15.9] } else {
            set bk2 [dict get $m bc]; W m2 0.3 $bk $yj $bk2 $yj; topc $m 28.3
        }
    }
    foreach j {0 1 2 3} { W m5 1.6 15.9 $kv($j) 33.9 $kv($j); topv 33.9 $kv($j) }
    W m2 0.3 $bk [expr {[yk 0] - 2.0}] $bk [expr {[yk 1] - 2.0}]
    # source-bank resistors under the units
    lassign [res XK$ab${c}2 $::HR 150 8 16.1 -189.9] e1 e2
    toax BM2 $as {*}$e1; W m2 0.3 {*}$e2 [lindex $e2 0] [expr {[yk 1] - 2.0}]
    lassign [res XK$ab${c}1 $::HR 150 8 31.1 -188.4] e1 e2
    W m2 0.3 {*}$e1 [lindex $e1 0] -189.0; toax BM1 $as [lindex $e1 0] -189.0
    W m2 0.3 {*}$e2 [lindex $e2 0] -192.0 $bk2 -192.0; bot $bk2 -192.0
    lassign [res XK$ab${c}0 $::HR 150 8 16.1 -212.9] e1 e2
    toax BM0 $as {*}$e1; W m2 0.3 {*}$e2 [lindex $e2 0] -207.0 $bk -207.0; bot $bk -207.0
    # ---- row 4: tails, six rows of w=4 l=1 units on NTF; each row a group and its drain switch
    # beside it (the fixed units' drains straight onto the source strap), a second group and switch
    # after them where they fit. Groups of one net in two rows merge into one device.
    foreach {y0 items} {
        -219.0 {F 24 S {} B0 4 TB0 BD0}
        -228.0 {A3a 24 TA3 AD3}
        -237.0 {A3b 24 TA3 AD3}
        -246.0 {A2 24 TA2 AD2}
        -255.0 {B2 16 TB2 BD2 A0 6 TA0 AD0}
        -264.0 {A1 12 TA1 AD1 B1 8 TB1 BD1}
    } { tailrow $cp $as $y0 $items }
    # the two rows of the code's largest group share one drain node
    V 20.0 -227.185 m2 m3; V 20.0 -236.185 m2 m3; R m3 19.85 -227.185 20.15 -236.185
    # NTF: a metal3 line beside the axis lines, from the tails down to its track
    R m3 4.25 -212.5 4.55 [expr {[trk NTF] + 0.25}]; tk NTF 4.4
    # ---- column lines down to their tracks
    foreach n {VCTRL VB_VAR VBV2 VBV3 VGB VPT2} top {-22.0 -81.2 -82.0 -82.8 -125.5 -159.0} {
        R m3 [expr {[lc $n] - 0.15}] $top [expr {[lc $n] + 0.15}] [expr {[trk $n] + 0.25}]; tk $n [lc $n]
    }
    tk VSS [lc VSS]; R m3 [expr {[lc VSS] - 0.5}] -1.0 [expr {[lc VSS] + 0.5}] [expr {[trk VSS] - 0.5}]
}

# the switches on a core's axis (frame x from the axis, P side at negative x): drain bars to
# the P plates and source bars to the N plates on equal metal3 straps, gates to the axis lines
proc axis {c} {
    foreach j {0 1 2 3 4 5 6 0 2 3} nm {SI2a SI2b SI2c SI2d SI1a SI1b SI0 KSI2 KSI1 KSI0} nf {17 17 17 17 17 17 17 16 8 4} {
        set k [string index $nm end-[expr {$nf == 17 && $nm ne "SI0"}]]
        set nm [string map [list I $c] $nm]
        set t [mos X$nm $::N [expr {$nf == 17 ? 4.3 : 4}] 0.15 $nf 0 [expr {[string match K* $nm] ? [yk $j] : [yb $j]}]]
        foreach pin {D S} s {-1 1} {
            lassign [dict get $t $pin] x1 x2 yy
            W m2 0.6 [expr {$s * 4.6}] $yy [expr {$s < 0 ? $x2 : $x1}] $yy
            V [expr {$s * 4.4}] $yy m2 m3; W m3 0.5 [expr {$s * 4.4}] $yy [expr {$s * 10.3}] $yy
        }
        toax BD$k 1 {*}[dict get $t G]
    }
    foreach {n top} {BD0 -3.0 BD1 -3.0 BD2 -3.0 BM0 -71.0 BM1 -48.0 BM2 -24.0 AD0 -212.5 AD1 -212.5 AD2 -212.5 AD3 -212.5} {
        R m3 [expr {[ax $n] - 0.15}] $top [expr {[ax $n] + 0.15}] [expr {[trk $n] + 0.25}]; tk $n [ax $n]
    }
}

# tracks under the cores, one metal4 line a net, top down; a track that a reservoir reaches with
# a via4 keeps 2 um from its neighbours
# (the code drivers' nets above every net that the logic row below reaches, so that no riser
# from below meets a line from above)
set TRACKS {VCTRL VB_VAR VBV2 VBV3 VGB VPT2 AD0 AD1 AD2 AD3 A0 A1 A2 A3 AN0 AN1 AN2 AN3 NTF BD0 BD1 BD2 BM0 BM1 BM2 BN0 BN1 BN2 EN ENB HOLD NB_TAIL VGT B0 B1 B2 VHALF VPTAT VDD VSS}
set y -279.0; set prev {}
foreach n $TRACKS {
    set wide {VB_VAR VBV2 VBV3 VGB VPT2 VHALF NTF}
    if {$prev ne {}} { set y [expr {$y - (($n in $wide || $prev in $wide) ? 2.0 : 1.0)}] }
    set TY($n) $y; set prev $n
}
proc trk {n} { return $::TY($n) }
# everything under the tracks moves down with them (the drawing of fa9e49e had VSS's track at -281)
set DY [expr {$TY(VSS) + 281.0}]
# a via onto net n's track at local x (the track is drawn later across all its vias); a riser
# from a metal2 pin at local (x, y) up to it
proc tk {n x} { V $x [trk $n] m3 m4; lappend ::TX($n) [X $x] }
proc rise {n x y} { V $x $y m2 m3; R m3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [trk $n]; tk $n $x }

set AX 62.0
proc cores {} {
    foreach c {I Q} s {-1 1} {
        # the P half outward (away from x = 0), the N half inward
        frame [expr {$s * $::AX}] 0.0 $s; half $c P -1
        frame [expr {$s * $::AX}] 0.0 [expr {-$s}]; half $c N 1; axis $c
    }
    frame 0.0 0.0 1
    foreach {n y} $::BUS { rect m4 -106.5 [expr {$y - $::BW}] 106.5 [expr {$y + $::BW}] }
    foreach y $::SHIELD {
        rect m4 -107.5 [expr {$y - 0.3}] 107.5 [expr {$y + 0.3}]
        foreach xx [list [expr {-$::AX + [lc VSS]}] [expr {$::AX - [lc VSS]}]] { stack $xx $y m3 m4 }
    }
}

# ================================================================ bias logic, ladders, reservoirs
# one row of single-finger devices under the tracks, every pin raised on metal3 to its net's
# track; x avoids the lines that come down from the cores to higher tracks
set LOGIC {
    XBP0 P 1 -109.5 BN0 B0 VDD   XDP0 P 4 -102.9 BD0 BN0 VDD  XBN0 N 0.5 -96.3 BN0 B0 VSS
    XDN0 N 2 -90.7 BD0 BN0 VSS   XHM0 N 1 -69.5 VHALF BN0 BM0 XLM0 N 1 -54.0 BM0 BD0 VSS
    XENP P 1 -47.4 ENB EN VDD    XGBP P 2 -40.2 VGT ENB VDD   XENN N 0.5 -32.2 ENB EN VSS
    XTBY N 4 -26.6 NTF HOLD NB_TAIL XGBN N 1 -21.0 VGB ENB VSS XBP1 P 1 -11.3 BN1 B1 VDD
    XDP1 P 4 7.0 BD1 BN1 VDD     XBN1 N 0.5 13.6 BN1 B1 VSS   XDN1 N 2 19.2 BD1 BN1 VSS
    XHM1 N 1 36.0 VHALF BN1 BM1  XLM1 N 1 41.6 BM1 BD1 VSS
    XBP2 P 1 48.2 BN2 B2 VDD     XDP2 P 4 70.0 BD2 BN2 VDD   XBN2 N 0.5 76.6 BN2 B2 VSS
    XDN2 N 2 82.2 BD2 BN2 VSS    XHM2 N 1 99.0 VHALF BN2 BM2  XLM2 N 1 104.6 BM2 BD2 VSS
}
# the amplitude code's drivers, one bit under each tank half's tails (between its column lines),
# their pins dropped on metal3 to the tracks; sources on metal2 rails, VDD's across the cell to the
# n-well ring over them and VSS's to the half's VSS line under them
set CODE {0 -99.15 -121.6 1 -42.3 -2.4 2 24.7 2.4 3 81.55 121.6}
proc logicrow {list y} {
    frame 0.0 0.0 1
    foreach {nm t w x d gn sn} $list {
        set pins [mos $nm [expr {$t eq "P" ? $::P : $::N}] $w 0.15 1 $x $y]
        foreach pin {D G S} n [list $d $gn $sn] {
            if {$n in {VDD VSS} && [info exists ::RAIL($n)]} {
                lassign [dict get $pins $pin] px py; W m2 0.4 $px $py $px $::RAIL($n)
            } else { rise $n {*}[dict get $pins $pin] }
        }
        if {$t ne "P"} continue
        # the pFET's n-well ring to VDD: from its bottom bar to its source, or a riser of its own
        lassign [dict get $pins ring] rx1 ry1 rx2; set yr [expr {$ry1 + 0.17}]
        if {$sn eq "VDD"} {
            lassign [dict get $pins S] sx sy
            W m1 0.3 $sx $yr [expr {$rx1 + 0.3}] $yr; V $sx $yr m1 m2; W m2 0.4 $sx $yr $sx $sy
        } else {
            W m1 0.3 [expr {$rx2 - 0.3}] $yr [expr {$rx2 + 1.6}] $yr; V [expr {$rx2 + 1.6}] $yr m1 m2
            rise VDD [expr {$rx2 + 1.6}] $yr
        }
    }
}
proc logic {} {
    logicrow $::LOGIC [expr {-285.0 + $::DY}]
    # the code drivers between the tails and the tracks, on their two rails
    set ::RAIL(VDD) -267.6; set ::RAIL(VSS) -276.5; set list {}
    foreach {k x0 xv} $::CODE {
        lappend list XAP$k P 1 $x0 AN$k A$k VDD XAQ$k P 4 [expr {$x0 + 6.6}] AD$k AN$k VDD \
                     XAN$k N 0.5 [expr {$x0 + 13.2}] AN$k A$k VSS XAR$k N 2 [expr {$x0 + 18.8}] AD$k AN$k VSS
        W m2 0.4 [expr {min($x0 - 3.0, $xv)}] -276.5 [expr {max($x0 + 21.0, $xv)}] -276.5; V $xv -276.5 m2 m3
    }
    logicrow $list -272.0
    unset ::RAIL
    R m2 -129.4 -267.8 129.4 -267.4
    foreach s {-1 1} { stack [expr {$s * 129.4}] -267.6 m1 m2 }
}
# a bias ladder down from its first net: resistors {name model l nx x ...}, the first on gap gx in
# the logic row, the others beside it on side s, each joined to the next at the bottom; the taps'
# leads on metal2 up past the reservoirs to risers in the gap, the last end to VSS
proc ladder {gx s nets rs} {
    set yr [expr {-366.0 + $::DY}]; set ends {}
    foreach {nm model l nx x} $rs {
        set e [res X$nm $model $l $nx $x $yr]; lappend ends [expr {$s > 0 ? $e : [lreverse $e]}]
    }
    foreach a [lrange $ends 0 end-1] b [lrange $ends 1 end] { W m2 0.3 {*}[lindex $a 1] {*}[lindex $b 0] }
    foreach n $nets i [lsearch -all $nets *] {
        set e [expr {$i ? [lindex $ends $i-1 1] : [lindex $ends 0 0]}]
        set xl [expr {$gx + ($i - 0.5) * $s}]; set yj [expr {[lindex $e 1] + $i + 1.0}]
        set yg [expr {-290.0 + $::DY}]
        W m2 0.3 {*}$e [lindex $e 0] $yj $xl $yj $xl $yg
        rise $n $xl $yg
    }
    set e [lindex $ends end 1]; W m1 0.3 {*}$e [lindex $e 0] [expr {$yr + 0.17}]
}
# the reservoirs over the ladders in three rows, the gate, mid-rail and PTAT filter capacitors in
# the last: top plates rise on metal5 to their tracks (dx beside the plate's centre), bottom
# plates (VSS) are bridged on metal3 and tied to the outer ring
set RESV {
    XCVBa 50 -80.79 -293.0 VBV2 -6   XCVAa 50 -26.93 -293.0 VB_VAR -6  XCVAb 50 26.93 -293.0 VB_VAR -6
    XCVBb 50 80.79 -293.0 VBV2 -6    XCVCa 50 -80.79 -345.4 VBV3 6     XCVAc 50 -26.93 -345.4 VB_VAR 6
    XCVAd 50 26.93 -345.4 VB_VAR 6   XCVCb 50 80.79 -345.4 VBV3 6      XCVBc 50 -88.86 -397.8 VBV2 -6
    XCGB 20 -50.0 -397.8 VGB 0       XCHB 20 0.0 -397.8 VHALF 0        XCPT 20 50.0 -397.8 VPT2 0
    XCVCc 50 88.86 -397.8 VBV3 6     XCTFa 50 -80.79 -450.2 NTF 12     XCTFb 50 -26.93 -450.2 NTF 12
}
proc reservoirs {} {
    foreach {nm w x yt0 n dx} $::RESV {
        set yt [expr {$yt0 + $::DY}]
        set m [mim $nm $w $x $yt [expr {$x < 0}]]
        set xv [expr {[lindex [dict get $m top] 0] + $dx}]
        R m5 [expr {$xv - 0.8}] [topc $m $xv] [expr {$xv + 0.8}] [trk $n]; topv $xv [trk $n]; lappend ::TX($n) $xv
        # the last row's bottom plates bridged up to the row above
        set xb [expr {$x < 0 ? $x - 10.2 : $x + 10.2}]
        if {$yt0 < -350} { R m3 [expr {$xb - 0.7}] [expr {$yt + 2.8}] [expr {$xb + 0.7}] [expr {$yt - 0.7}] }
    }
    foreach yt0 {-293.0 -345.4} { set yt [expr {$yt0 + $::DY}]; foreach x {-53.86 0.0 53.86} { R m3 [expr {$x - 1.2}] [expr {$yt - 10.0}] [expr {$x + 1.2}] [expr {$yt - 12.0}] } }
    # the filter capacitor's two units joined
    set yt [expr {-450.2 + $::DY}]; R m3 -55.06 [expr {$yt - 10.0}] -52.66 [expr {$yt - 12.0}]
    foreach s {-1 1} {
        set a [expr {-336.0 + $::DY}]; set b [expr {-356.0 + $::DY}]; set c [expr {-354.0 + $::DY}]
        R m3 [expr {$s * 106.72}] $a [expr {$s * 104.72}] $b; R m3 [expr {$s * 106.72}] $c [expr {$s * 126.4}] $b
    }
}
# the tail reference filter under its capacitor, at the cell's left edge where NB_TAIL enters:
# three 205-square resistors in series, NB_TAIL's lead and NTF's up on metal2 to their tracks
proc tailfilter {} {
    frame 0.0 0.0 1
    set yb [expr {-450.2 + $::DY - 48.0}]; set ends {}
    foreach nm {RTF1 RTF2 RTF3} x {-104.0 -89.0 -74.0} { lappend ends [res X$nm $::HR 205 8 $x $yb] }
    # the joins labelled with the schematic's names, which a series chain does not give them
    foreach a [lrange $ends 0 end-1] b [lrange $ends 1 end] n {NTF1 NTF2} {
        W m2 0.3 {*}[lindex $a 1] {*}[lindex $b 0]
        lassign [lindex $a 1] x y; box values [g [expr {$x + 0.6}]] [g [expr {$y - 0.1}]] [g [expr {$x + 0.8}]] [g [expr {$y + 0.1}]]
        label $n c m2
    }
    set e [lindex $ends 0 0]; W m2 0.3 {*}$e -120.5 [lindex $e 1] -120.5 [trk NB_TAIL]; V -120.5 [trk NB_TAIL] m2 m4
    set e [lindex $ends 2 1]; set yl [expr {$yb + 32.0}]
    W m2 0.3 {*}$e [lindex $e 0] $yl -119.5 $yl -119.5 [trk NTF]; V -119.5 [trk NTF] m2 m4; lappend ::TX(NTF) -119.5
}
set PORTS {VDD VSS IP IN QP QN VCTRL B0 B1 B2 A0 A1 A2 A3 EN HOLD NB_TAIL VB_VAR VPTAT}

# the outer rings: a p+ ring on VSS 4 um outside everything and an n-well ring on VDD outside it,
# as for any oscillator beside other blocks; a side is tap, li and metal1 over a contact row
proc ring {x1 y1 x2 y2 diff cont {well {}}} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.8}] $x1 [expr {$y2 - 0.8}] $x2 $y2 $x1 $y1 [expr {$x1 + 0.8}] $y2 [expr {$x2 - 0.8}] $y1 $x2 $y2] {
        if {$well ne {}} { rect $well [expr {$a - 0.6}] [expr {$b - 0.6}] [expr {$c + 0.6}] [expr {$d + 0.6}] }
        rect $diff $a $b $c $d
        set h [expr {($c - $a) > ($d - $b)}]; set m [expr {$h ? ($b + $d) / 2.0 : ($a + $c) / 2.0}]
        foreach {layer hw e} [list $cont 0.085 0.3 li 0.25 0 mcon 0.085 0.3 m1 0.4 0] {
            if {$h} { rect $layer [expr {$a + $e}] [expr {$m - $hw}] [expr {$c - $e}] [expr {$m + $hw}] } \
            else { rect $layer [expr {$m - $hw}] [expr {$b + $e}] [expr {$m + $hw}] [expr {$d - $e}] }
        }
    }
}
proc finish {} {
    cores; logic
    frame 0.0 0.0 1
    ladder -74.5 1 {VGT VGB} [list RGT $::HR 22 2 -74.5 RGB $::HR 210 4 -62.5]
    ladder -16.8 1 {VDD VHALF} [list RHT $::XR 150 4 -16.8 RHB $::XR 150 4 -4.8]
    ladder 53.5 1 {VPTAT VPT2} [list RPT $::XR 160 4 53.5 RPB $::XR 540 8 66.0]
    ladder 109.0 -1 {VB_VAR VBV2 VBV3} [list RVT $::HR 175 4 109.0 RVM $::HR 63 2 101.0 RVB $::HR 462 8 91.0]
    R m1 -126.0 [expr {-366.0 + $::DY}] 126.0 [expr {-365.66 + $::DY}]
    reservoirs; tailfilter
    # the tracks across their vias; ports among them run out to the cell's left edge
    foreach n $::TRACKS {
        set x1 [tcl::mathfunc::min {*}$::TX($n)]; set x2 [tcl::mathfunc::max {*}$::TX($n)]
        if {$n in $::PORTS} { set x1 -126.0 }
        if {$n eq "VDD"} { set x2 129.0; set x1 -129.0 }
        if {$n eq "VSS"} { set x2 126.0 }
        rect m4 [expr {$x1 - 0.25}] [expr {[trk $n] - 0.25}] [expr {$x2 + 0.25}] [expr {[trk $n] + 0.25}]
    }
    set yb [expr {-504.4 + $::DY}]
    ring -126.8 $yb 126.8 4.0 psubdiff psubdiffcont
    ring -129.8 [expr {$yb - 3.0}] 129.8 7.0 nsubdiff nsubdiffcont nwell
    # VSS: the column lines and the resistors' rail to the p+ ring; VDD track to the n-well ring
    foreach xx [list [expr {-$::AX - [lc VSS]}] [expr {-$::AX + [lc VSS]}] [expr {$::AX - [lc VSS]}] [expr {$::AX + [lc VSS]}]] {
        rect m3 [expr {$xx - 0.5}] -1.0 [expr {$xx + 0.5}] 3.6; stack $xx 3.6 m1 m3
    }
    foreach s {-1 1} {
        stack [expr {$s * 126.4}] [expr {-355.0 + $::DY}] m1 m3; stack [expr {$s * 126.4}] [trk VSS] m1 m4; stack [expr {$s * 129.4}] [trk VDD] m1 m4
    }
    # the ports, in the subcircuit's order: each tank spine up over the rings to the top edge
    foreach n $::PORTS i [lsearch -all $::PORTS *] {
        if {$n in {IP IN QP QN}} {
            set sc [expr {[string index $n 0] eq "I" ? -1 : 1}]
            frame [expr {$sc * $::AX}] 0.0 [expr {$sc * ([string index $n 1] eq "P" ? 1 : -1)}]
            R m5 29.0 0.0 32.0 7.8
            box values [g [X 29.0]] [g 6.8] [g [X 32.0]] [g 7.8]; label $n c m5
        } else {
            set x [expr {$n eq "VDD" ? -128.5 : ($n eq "VSS" ? 125.0 : -125.5)}]; set y [trk $n]
            box values [g [expr {$x - 0.25}]] [g [expr {$y - 0.25}]] [g [expr {$x + 0.25}]] [g [expr {$y + 0.25}]]; label $n c m4
        }
        port make [expr {$i + 1}]
    }
    save $::TOP; writeall force; gds write $::TOP
}
