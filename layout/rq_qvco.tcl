# rq_qvco: the capacitive-coupled quadrature VCO core, drawn from the kit's device generators.
# Run by `make layout` in batch Magic; writes build/layout/rq_qvco.mag and rq_qvco.gds.
#
# Floorplan, bottom to top: pFET logic, nFET logic, bias and bank resistors, tails, core row
# (cross-coupled pairs, MOS source capacitors, varactors, bank switches), then four MIM rows.
# Every row is mirrored about x = 0: the I core on the left, the Q core its mirror image on the
# right, so IP/QP and IN/QN see the same wiring. Within a core the P and N halves are mirrored
# about the core's own centre (x = -XC for I, +XC for Q, the same in every row), with the bank
# switches across it. A mirrored twin is drawn mirrored, cell and wiring alike.
# Wiring convention: device terminals are strapped on metal2 inside each device, rise on metal3
# to a metal4 track in the channel above their row, and tracks of one net in different channels
# join through one vertical metal5 trunk. Each row sits on a metal1 ring rail (VSS under nFETs,
# resistors; VDD under pFETs) that ties every device's own guard ring.

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cd $out
drc off
snap internal
set TOP rq_qvco

# ---------------------------------------------------------------- small helpers
proc g {v} { return [expr {round($v * 200.0)}] }          ;# um to Magic internal units (5 nm)
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
}
proc sq {layer x y hw {hh {}}} {
    if {$hh eq {}} { set hh $hw }
    set x [expr {round($x * 200) / 200.0}]; set y [expr {round($y * 200) / 200.0}]
    rect $layer [expr {$x-$hw}] [expr {$y-$hh}] [expr {$x+$hw}] [expr {$y+$hh}]
}
# via stack centred on (x, y) from one metal to another; pads meet each layer's enclosure and
# minimum area
set ORDER {li m1 m2 m3 m4 m5}
proc stack {x y from to} {
    global ORDER
    set i [lsearch $ORDER $from]; set j [lsearch $ORDER $to]
    for {set k $i} {$k < $j} {incr k} {
        switch [lindex $ORDER $k] {
            li { sq li $x $y 0.165; sq mcon $x $y 0.085; sq m1 $x $y 0.145 0.175 }
            m1 { sq m1 $x $y 0.185 0.215; sq via1 $x $y 0.13; sq m2 $x $y 0.2 }
            m2 { sq m2 $x $y 0.2; sq via2 $x $y 0.14; sq m3 $x $y 0.25 }
            m3 { sq m3 $x $y 0.25; sq via3 $x $y 0.16; sq m4 $x $y 0.25 }
            m4 { sq m4 $x $y 0.8; sq via4 $x $y 0.59; sq m5 $x $y 0.8 }
        }
    }
}
proc parse_mag {file} {
    set f [open $file]; set layer ""; set d [dict create]
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c e]} {
            dict lappend d $layer [list [expr {$a/200.0}] [expr {$b/200.0}] [expr {$c/200.0}] [expr {$e/200.0}]]
        }
    }
    close $f
    return $d
}
proc bbox_of {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c e
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$e)}]
    }
    return [list $x1 $y1 $x2 $y2]
}
# one kit device cell per distinct parameter set, generated once and read back for its geometry
array set CELLS {}
proc kitcell {gen args} {
    global CELLS TOP
    set key "$gen $args"
    if {![info exists CELLS($key)]} {
        set c [magic::gencell_makecell sky130::$gen {*}$args]
        load $c
        save $c
        load $TOP
        set CELLS($key) [list $c [parse_mag $c.mag]]
    }
    return $CELLS($key)
}
# fl = 1 places the cell mirrored left to right about its own origin (x' = x - x_cell)
proc place {c x y name {fl 0}} {
    box values 0 0 0 0
    getcell $c child 0 0 parent [g $x] [g $y]
    identify $name   ;# the schematic's instance name
    if {$fl} {
        select cell $name
        lassign [box values] a b cc e
        sideways
        set s [expr {$a + $cc - 2 * [g $x]}]
        if {$s != 0} { move w [expr {$s / 200.0}]um }
    }
}
proc mirror_geo {geo} {
    set out [dict create]
    dict for {k rects} $geo {
        set m {}
        foreach r $rects { lassign $r a b c e; lappend m [list [expr {-$c}] $b [expr {-$a}] $e] }
        dict set out $k $m
    }
    return $out
}

# ---------------------------------------------------------------- connection book-keeping
# DROPS(row) holds {net x y layer width}: a metal3 riser from (x, y) to the net's track above
array set DROPS {}
array set ROWTOP {}
array set ROWX {}
# Widths. Each tank node carries its coil current to the capacitors hung on it: w C V, about
# 2 pi 3.2 GHz x 1.9 pF x 0.9 V = 34 mA peak, 24 mA rms, at the port. Its trunk is 8 um of
# metal5 and its tracks 6 um of metal4 (3 to 4 mA/um at the port, less where the current has
# split), its capacitor risers 3 um of metal3, and each core drain leaves on three 1.5 um risers.
# Tails and supplies carry at most 1.4 mA a side: 0.8 um risers.
set WIDE {IP 1.5 IN 1.5 QP 1.5 QN 1.5 VSS 0.8 VDD 0.8 SIP 0.8 SIN 0.8 SQP 0.8 SQN 0.8}
set TANK {IP IN QP QN}
set PORTS {VDD VSS IP IN QP QN VCTRL B0 B1 B2 EN NB_TAIL VB_VAR VPTAT}
proc tank {net} { return [expr {[lsearch $::TANK $net] >= 0}] }
proc dw {net} { global WIDE; if {[dict exists $WIDE $net]} { return [dict get $WIDE $net] }; return 0.4 }
proc drop {row net x y layer {w {}}} {
    global DROPS
    if {$w eq {}} { set w [dw $net] }
    set x [expr {round($x * 200) / 200.0}]; set y [expr {round($y * 200) / 200.0}]
    lappend DROPS($row) [list $net $x $y $layer $w]
}
proc rowspan {row x1 x2 ytop} {
    global ROWTOP ROWX
    if {![info exists ROWTOP($row)] || $ytop > $ROWTOP($row)} { set ROWTOP($row) $ytop }
    if {![info exists ROWX($row)]} { set ROWX($row) [list $x1 $x2]; return }
    lassign $ROWX($row) a b
    set ROWX($row) [list [expr {min($a,$x1)}] [expr {max($b,$x2)}]]
}

# ---------------------------------------------------------------- MOS device with its straps
# xc: centre of the guard ring; yb: bottom of the guard ring (the row's rail line)
# Sources and drains: a via1 on every finger's stripe, strapped by one metal2 bar each (drains
# above, sources below); gates: metal1 bars over the poly contacts, joined outside the ring.
# ndrop: risers per bar, spread along it so the current of wide devices leaves on several.
proc mos {row name model w l nf xc yb D G S {ndrop 1} {fl 0}} {
    lassign [kitcell $model w $w l $l nf $nf botc 0 viagb 100] c geo
    if {$fl} { set geo [mirror_geo $geo] }
    set sg [expr {$fl ? -1 : 1}]
    set li [bbox_of [dict get $geo locali]]
    lassign $li rl rb rr rt
    set ox [expr {$xc - ($rl + $rr) / 2.0}]
    set oy [expr {$yb - $rb}]
    place $c $ox $oy $name $fl
    set ringL [expr {$rl + $ox}]; set ringR [expr {$rr + $ox}]
    # classify the contacts the generator drew
    set vy0 1e9
    foreach r [dict get $geo viali] { set vy0 [expr {min($vy0, [lindex $r 1])}] }
    set stripes {}; set gtop {}; set gbot {}; set gall {}
    foreach r [dict get $geo viali] {
        lassign $r a b cc e
        if {abs($b - $vy0) < 1e-6} continue
        if {($e - $b) > 0.3 && ($cc - $a) < 0.25} { lappend stripes [list [expr {($a+$cc)/2.0+$ox}] [expr {$b+$oy}] [expr {$e+$oy}]] ; continue }
        lappend gall [list [expr {$a+$ox}] [expr {$b+$oy}] [expr {$cc+$ox}] [expr {$e+$oy}]]
    }
    set stripes [lsort -real -index 0 $stripes]
    if {$fl} { set stripes [lreverse $stripes] }   ;# a mirrored device's source is on its right
    lassign [lindex $stripes 0] - sa sb
    set ym [expr {($sa + $sb) / 2.0}]
    foreach r $gall { if {[lindex $r 1] > $ym} { lappend gtop $r } else { lappend gbot $r } }
    set gx [expr {$fl ? $ringR + 0.6 : $ringL - 0.6}]
    # gate bars and the strap outside the ring
    lassign [bbox_of $gtop] a b cc e
    rect m1 [expr {min($gx - 0.15, $a - 0.06)}] [expr {$b - 0.03}] [expr {max($gx + 0.15, $cc + 0.06)}] [expr {$e + 0.03}]
    set gy [expr {$e + 0.6}]
    set ylow [expr {$b - 0.03}]
    if {[llength $gbot]} {
        lassign [bbox_of $gbot] a b cc e
        rect m1 [expr {min($gx - 0.15, $a - 0.06)}] [expr {$b - 0.03}] [expr {max($gx + 0.15, $cc + 0.06)}] [expr {$e + 0.03}]
        set ylow [expr {$b - 0.03}]
    }
    rect m1 [expr {$gx - 0.15}] $ylow [expr {$gx + 0.15}] $gy
    stack $gx $gy m1 m2
    drop $row $G $gx $gy m2
    if {$nf == 1} {
        # one finger: source led out on the gate's side, drain on the other, on metal2
        lassign [lindex $stripes 0] x0; lassign [lindex $stripes 1] x1
        set sx [expr {$fl ? $ringR + 1.8 : $ringL - 1.8}]; set dx [expr {$fl ? $ringL - 0.6 : $ringR + 0.6}]
        set e0 [expr {$x0 + $sg * 0.115}]; set e1 [expr {$x1 - $sg * 0.115}]
        rect m1 [expr {$e0 - $sg * 0.37}] [expr {$ym - 0.215}] $e0 [expr {$ym + 0.215}]
        rect via1 [expr {$e0 - $sg * 0.315}] [expr {$ym - 0.13}] [expr {$e0 - $sg * 0.055}] [expr {$ym + 0.13}]
        rect m2 $sx [expr {$ym - 0.215}] $e0 [expr {$ym + 0.215}]
        rect m1 $e1 [expr {$ym - 0.215}] [expr {$e1 + $sg * 0.37}] [expr {$ym + 0.215}]
        rect via1 [expr {$e1 + $sg * 0.055}] [expr {$ym - 0.13}] [expr {$e1 + $sg * 0.315}] [expr {$ym + 0.13}]
        rect m2 $e1 [expr {$ym - 0.215}] $dx [expr {$ym + 0.215}]
        drop $row $S $sx $ym m2
        drop $row $D $dx $ym m2
    } else {
        set h [expr {$sb - $sa}]
        set hb [expr {min(0.5, $h * 0.25 - 0.1)}]
        set ys [expr {$sa + $h * 0.25}]; set yd [expr {$sa + $h * 0.75}]
        set i 0
        foreach s $stripes {
            lassign $s x
            set yy [expr {$i % 2 ? $yd : $ys}]
            rect m1 [expr {$x - 0.185}] [expr {$yy - $hb}] [expr {$x + 0.185}] [expr {$yy + $hb}]
            rect via1 [expr {$x - 0.13}] [expr {$yy - $hb + 0.085}] [expr {$x + 0.13}] [expr {$yy + $hb - 0.085}]
            incr i
        }
        set xa [expr {min([lindex $stripes 0 0], [lindex $stripes end 0]) - 0.185}]
        set xz [expr {max([lindex $stripes 0 0], [lindex $stripes end 0]) + 0.185}]
        rect m2 $xa [expr {$ys - $hb}] $xz [expr {$ys + $hb}]
        rect m2 $xa [expr {$yd - $hb}] $xz [expr {$yd + $hb}]
        set len [expr {$xz - $xa}]
        for {set k 0} {$k < $ndrop} {incr k} {
            set x0 [expr {$fl ? $xz : $xa}]
            set xdd [expr {$x0 + $sg * $len * ($k + 0.25) / $ndrop}]
            set xss [expr {$x0 + $sg * $len * ($k + 0.75) / $ndrop}]
            drop $row $D $xdd $yd m2
            drop $row $S $xss $ys m2
        }
    }
    rowspan $row [expr {$ringL - ($fl ? 1.2 : 2.4)}] [expr {$ringR + ($fl ? 2.4 : 1.2)}] [expr {$gy + 0.6}]
    return [list $ringL $ringR]
}

# ---------------------------------------------------------------- MIM capacitor
# both plates leave upwards on metal4 stubs (the top plate, the schematic's first terminal,
# from its middle; the bottom plate from the kit's via3 strip) to metal3 risers that start
# clear of the capacitor
proc mim {row name w l xc yb top bot {fl 0}} {
    lassign [kitcell sky130_fd_pr__cap_mim_m3_1 w $w l $l] c geo
    if {$fl} { set geo [mirror_geo $geo] }
    lassign [bbox_of [dict get $geo metal3]] a b cc e
    set ox [expr {$xc - ($a + $cc) / 2.0}]
    set oy [expr {$yb - $b}]
    place $c $ox $oy $name $fl
    set m3t [expr {$e + $oy}]
    lassign [bbox_of [dict get $geo mimcapcontact]] ta tb tc te
    set tx [expr {($ta + $tc) / 2.0 + $ox}]
    lassign [bbox_of [dict get $geo via3]] va vb vc ve
    set bx [expr {($va + $vc) / 2.0 + $ox}]
    set wt [expr {[tank $top] ? 3.0 : [dw $top]}]
    rect m4 [expr {$tx - $wt/2 - 0.1}] [expr {$te + $oy - 0.5}] [expr {$tx + $wt/2 + 0.1}] [expr {$m3t + 1.95}]
    # the riser keeps 1.34 um from the capacitor's edge (capm.11)
    stack $tx [expr {$m3t + 1.7}] m3 m4
    drop $row $top $tx [expr {$m3t + 1.7}] m3 $wt
    # bottom plate: up from the kit's via3 strip on a metal4 stub to its own riser
    set wb [dw $bot]
    rect m4 [expr {$bx - $wb/2 - 0.1}] [expr {$ve + $oy - 0.5}] [expr {$bx + $wb/2 + 0.1}] [expr {$m3t + 1.95}]
    stack $bx [expr {$m3t + 1.7}] m3 m4
    drop $row $bot $bx [expr {$m3t + 1.7}] m3
    rowspan $row [expr {$a + $ox - 1.0}] [expr {$cc + $ox + 1.0}] [expr {$m3t + 2.3}]
    return [list [expr {$a + $ox}] [expr {$cc + $ox}]]
}

# ---------------------------------------------------------------- poly resistor (snake)
# Magic extracts a snake short of nx segments by 0.52 um a segment plus 3.64 um (high_po) or
# less 1.72 um (xhigh_po): the segment length below gives back the schematic's length
proc rseg {model l nx} {
    set a [expr {[string match *xhigh* $model] ? -1.72 : 3.64}]
    return [expr {round(($l + $a + 0.52 * $nx) / double($nx) * 200) / 200.0}]
}
proc res {row name model w l nx xc yb A B {fl 0}} {
    lassign [kitcell $model w $w l [rseg $model $l $nx] nx $nx snake 1 guard 1 viagb 100] c geo
    if {$fl} { set geo [mirror_geo $geo] }
    lassign [bbox_of [dict get $geo locali]] rl rb rr rt
    set ox [expr {$xc - ($rl + $rr) / 2.0}]
    set oy [expr {$yb - $rb}]
    place $c $ox $oy $name $fl
    set ends [lsort -real -index 0 [dict get $geo xpolycontact]]
    if {$fl} { set ends [lreverse $ends] }
    foreach e $ends net [list $A $B] {
        lassign $e a b cc d
        set x [expr {($a + $cc) / 2.0 + $ox}]
        set y [expr {($b + $d) / 2.0 + $oy}]
        stack $x $y li m2
        drop $row $net $x $y m2
    }
    rowspan $row [expr {$rl + $ox - 1.0}] [expr {$rr + $ox + 1.0}] [expr {$rt + $oy + 0.6}]
    return [list [expr {$rl + $ox}] [expr {$rr + $ox}]]
}

# ---------------------------------------------------------------- rows, channels, trunks
proc core_w {spec} {
    set kind [lindex $spec 0]
    switch $kind {
        mos { lassign $spec - - model w l nf
              lassign [kitcell $model w $w l $l nf $nf botc 0 viagb 100] c geo
              set key locali }
        mim { lassign $spec - - w l
              lassign [kitcell sky130_fd_pr__cap_mim_m3_1 w $w l $l] c geo
              set key metal3 }
        res { lassign $spec - - model w l nx
              lassign [kitcell $model w $w l [rseg $model $l $nx] nx $nx snake 1 guard 1 viagb 100] c geo
              set key locali }
    }
    lassign [bbox_of [dict get $geo $key]] a b cc e
    return [expr {$cc - $a}]
}
proc put {row spec xc yb {fl 0}} {
    set kind [lindex $spec 0]
    switch $kind {
        mos { lassign $spec - name model w l nf D G S nd
              if {$nd eq {}} { set nd 1 }
              mos $row $name $model $w $l $nf $xc $yb $D $G $S $nd $fl }
        mim { lassign $spec - name w l t b; mim $row $name $w $l $xc $yb $t $b $fl }
        res { lassign $spec - name model w l nx a b; res $row $name $model $w $l $nx $xc $yb $a $b $fl }
    }
}
# clearance beside a device for its own wiring: a single finger's source and drain leads, a
# multi-finger gate strap outside the ring, nothing beside a resistor or a capacitor
proc margin {spec} {
    switch [lindex $spec 0] {
        mos { return [expr {[lindex $spec 5] == 1 ? 2.4 : 1.2}] }
        default { return 0.6 }
    }
}
# a row of mirrored pairs, placed from the centre outwards: pairs {specLeft specRight} ...;
# an optional centre list goes first, symmetric about x = 0. The right-hand twin is drawn
# mirrored (cell, straps and risers), so its wiring is the mirror image of the left one's.
proc mirrored_row {row yb centre pairs {sp 1.0}} {
    set d 0.0
    if {[llength $centre]} {
        set tot 0.0
        foreach s $centre { set tot [expr {$tot + [core_w $s] + 2*[margin $s] + $sp}] }
        set x [expr {-$tot / 2.0}]
        foreach s $centre {
            set wd [core_w $s]; set m [margin $s]
            put $row $s [expr {$x + $m + $wd / 2.0}] $yb
            set x [expr {$x + $wd + 2*$m + $sp}]
        }
        set d [expr {$tot / 2.0}]
    }
    foreach p $pairs {
        lassign $p sl sr
        set wd [core_w $sl]; set m [margin $sl]
        set xc [expr {$d + $m + $wd / 2.0}]
        put $row $sl [expr {-$xc}] $yb
        put $row $sr $xc $yb 1
        set d [expr {$d + $wd + 2*$m + $sp}]
    }
}
# rail under a row: metal1 over every guard ring's bottom bar, tied to its net at both ends
proc rail {row yb net} {
    global ROWX
    lassign $ROWX($row) x1 x2
    set x1 [expr {$x1 - 1.5}]; set x2 [expr {$x2 + 1.5}]
    rect m1 $x1 [expr {$yb - 1.2}] $x2 [expr {$yb + 0.1}]
    set ::RAILNET($row) $net; set ::RAILY($row) $yb
    foreach x [list [expr {$x1 + 0.5}] [expr {$x2 - 0.5}]] {
        stack $x [expr {$yb - 0.6}] m1 m2
        drop $row $net $x [expr {$yb - 0.6}] m2
    }
    set ROWX($row) [list $x1 $x2]
}
# the channel above a row: one metal4 track per net, risers landing on it with via3. A net and
# its mirror twin (IP and QP, GIN and GQN, ...) are taken together so that they sit on the same
# track height, sharing one track where their spans part; nets whose spans (risers and trunk)
# keep 3.6 um apart share a track.
array set TRACK {}
set ROWS {}
proc tw {net} { return [expr {[tank $net] ? 6.0 : max(0.6, 2.0 * [dw $net])}] }
proc trw {net} { return [expr {[tank $net] ? 8.0 : max(1.6, 2.0 * [dw $net])}] }
proc twin {net} {
    set m [string map {IP QP IN QN QP IP QN IN I Q Q I} $net]
    if {$m eq "NB_TAQL"} { return $net }
    return $m
}
proc channel {row} {
    global DROPS ROWTOP TRACK TRUNKX ROWS
    lappend ROWS $row
    set nets {}
    foreach d $DROPS($row) {
        set n [lindex $d 0]
        if {[lsearch $nets $n] >= 0} continue
        lappend nets $n
        foreach d2 $DROPS($row) { if {[lindex $d2 0] eq [twin $n] && [lsearch $nets [twin $n]] < 0} { lappend nets [twin $n]; break } }
    }
    # spans
    foreach n $nets {
        set lo 1e9; set hi -1e9
        foreach d $DROPS($row) {
            lassign $d nn x y0 layer wd
            if {$nn ne $n} continue
            set lo [expr {min($lo, $x - $wd / 2.0 - 0.1)}]; set hi [expr {max($hi, $x + $wd / 2.0 + 0.1)}]
        }
        if {[info exists TRUNKX($n)]} {
            set xt [lindex $TRUNKX($n) 0]
            set lo [expr {min($lo, $xt - 0.8)}]; set hi [expr {max($hi, $xt + 0.8)}]
        }
        set SPAN($n) [list $lo $hi]
    }
    # slots, bottom up; a net and its twin go into one slot together, or into the same pair of
    # neighbouring slots when their spans meet
    set slots {}
    set done {}
    foreach n $nets {
        if {[lsearch $done $n] >= 0} continue
        set m [twin $n]
        set group [list $n]
        if {$m ne $n && [lsearch $nets $m] >= 0} { lappend group $m }
        lappend done {*}$group
        set apart 1
        if {[llength $group] == 2} {
            lassign $SPAN($n) lo hi; lassign $SPAN($m) a b
            if {!($hi + 3.6 < $a || $lo - 3.6 > $b)} { set apart 0 }
        }
        if {$apart} { set need [list $group] } else { set need [list [list $n] [list $m]] }
        for {set k 0} {1} {incr k} {
            set ok 1
            for {set j 0} {$j < [llength $need]} {incr j} {
                if {$k + $j >= [llength $slots]} continue
                foreach x [lindex $need $j] {
                    lassign $SPAN($x) lo hi
                    foreach o [lindex $slots [expr {$k + $j}] 1] {
                        lassign $SPAN($o) a b
                        if {!($hi + 3.6 < $a || $lo - 3.6 > $b)} { set ok 0 }
                    }
                }
            }
            if {$ok} break
        }
        for {set j 0} {$j < [llength $need]} {incr j} {
            set kk [expr {$k + $j}]
            set t 0.0
            foreach x [lindex $need $j] { set t [expr {max($t, [tw $x])}] }
            if {$kk >= [llength $slots]} { lappend slots [list $t [lindex $need $j]] } else {
                lassign [lindex $slots $kk] t0 members
                lset slots $kk [list [expr {max($t, $t0)}] [concat $members [lindex $need $j]]]
            }
        }
    }
    set y [expr {$ROWTOP($row) + 1.5}]
    foreach sl $slots {
        lassign $sl t members
        set yc [expr {round(($y + $t / 2.0) * 100) / 100.0}]
        foreach n $members { set TRACK($row,$n) [list $yc [tw $n] {}] }
        set y [expr {$y + $t + 1.6}]
    }
    foreach d $DROPS($row) {
        lassign $d n x y0 layer wd
        lassign $TRACK($row,$n) yt t xs
        stack $x $y0 $layer m3
        rect m3 [expr {$x - $wd / 2.0}] $y0 [expr {$x + $wd / 2.0}] $yt
        set hx [expr {max(0.16, $wd / 2.0 - 0.1)}]; set hy [expr {max(0.16, $t / 2.0 - 0.1)}]
        rect m3 [expr {$x - $hx - 0.09}] [expr {$yt - $hy - 0.09}] [expr {$x + $hx + 0.09}] [expr {$yt + $hy + 0.09}]
        rect via3 [expr {$x - $hx}] [expr {$yt - $hy}] [expr {$x + $hx}] [expr {$yt + $hy}]
        rect m4 [expr {$x - $hx - 0.1}] [expr {$yt - $t / 2.0}] [expr {$x + $hx + 0.1}] [expr {$yt + $t / 2.0}]
        lappend xs [expr {$x - $hx - 0.1}] [expr {$x + $hx + 0.1}]
        set TRACK($row,$n) [list $yt $t $xs]
    }
    puts "CHANNEL $row rows [format %.1f $ROWTOP($row)] top [format %.1f $y] nets [llength $nets] tracks [llength $slots]"
    return [expr {$y + 1.0}]
}
# trunk plan, from a first drawing: a net with risers in two or more rows gets one metal5 trunk
# near the middle of its risers; a net and its twin get mirror-image trunks; trunks keep 2 um
# apart where their rows overlap. Tank nets first, so theirs are the shortest.
proc plan_trunks {} {
    global DROPS ROWS TRUNKX
    array unset TRUNKX
    set info [dict create]
    set ri 0
    foreach r $ROWS {
        foreach d $DROPS($r) {
            lassign $d n x
            if {![dict exists $info $n]} { dict set info $n [list $ri $ri $x $x] }
            lassign [dict get $info $n] a b lo hi
            dict set info $n [list [expr {min($a,$ri)}] [expr {max($b,$ri)}] [expr {min($lo,$x)}] [expr {max($hi,$x)}]]
        }
        incr ri
    }
    set first {IP IN SIP SIN GIP GIN MIP MIN VSS VDD}
    set order $first
    foreach n [lsort [dict keys $info]] { if {[lsearch $order $n] < 0 && [lsearch $order [twin $n]] < 0} { lappend order $n } }
    set placed {}
    foreach n $order {
        if {![dict exists $info $n]} continue
        lassign [dict get $info $n] a b lo hi
        if {$a == $b} continue
        set m [twin $n]
        set pair [expr {$m ne $n && [dict exists $info $m]}]
        set wt [trw $n]
        set x0 [expr {($lo + $hi) / 2.0}]
        for {set k 0} {$k < 2000} {incr k} {
            set cand [expr {round(($x0 + (($k % 2) ? 1 : -1) * (($k + 1) / 2) * 0.5) * 100) / 100.0}]
            set tries [list [list $cand $a $b]]
            if {$pair} {
                lassign [dict get $info $m] ma mb
                lappend tries [list [expr {-$cand}] $ma $mb]
                if {abs(2 * $cand) < $wt + 2.0} continue
            }
            set ok 1
            foreach t $tries {
                lassign $t tx ta tb
                foreach p $placed {
                    lassign $p px pw pa pb
                    if {$tb < $pa || $ta > $pb} continue
                    if {abs($tx - $px) < ($pw + $wt) / 2.0 + 2.0} { set ok 0; break }
                }
                if {!$ok} break
            }
            if {$ok} break
        }
        set TRUNKX($n) [list $cand $wt]
        lappend placed [list $cand $wt $a $b]
        if {$pair} {
            lassign [dict get $info $m] ma mb
            set TRUNKX($m) [list [expr {-$cand}] $wt]
            lappend placed [list [expr {-$cand}] $wt $ma $mb]
        }
    }
}
# paint trunks and the tracks' metal4 from end to end
proc trunks {} {
    global TRACK TRUNKX
    set nets {}
    foreach k [array names TRACK] { lassign [split $k ,] r n; dict lappend nets $n $r }
    foreach n [lsort [dict keys $nets]] {
        set rows [dict get $nets $n]
        set ys {}
        foreach r $rows {
            lassign $TRACK($r,$n) yt t xx
            if {[info exists TRUNKX($n)] && [llength $rows] > 1} {
                lassign $TRUNKX($n) xt
                lappend xx [expr {$xt - 0.8}] [expr {$xt + 0.8}]
                set hw [expr {max(0.8, [lindex $TRUNKX($n) 1] / 2.0)}]; set hh [expr {max(0.8, $t / 2.0)}]
                sq m4 $xt $yt $hw $hh; sq m5 $xt $yt $hw $hh
                sq via4 $xt $yt [expr {max(0.59, $hw - 0.2)}] [expr {max(0.59, $hh - 0.2)}]
            }
            set xl [tcl::mathfunc::min {*}$xx]
            rect m4 $xl [expr {$yt - $t/2.0}] [tcl::mathfunc::max {*}$xx] [expr {$yt + $t/2.0}]
            # internal nets are named on their tracks too; ports get theirs in finish
            if {[lsearch $::PORTS $n] < 0} {
                box values [g $xl] [g [expr {$yt - 0.25}]] [g [expr {$xl + 0.5}]] [g [expr {$yt + 0.25}]]
                label $n c m4
            }
            lappend ys $yt
        }
        if {[llength $rows] > 1} {
            lassign $TRUNKX($n) xt wt
            set y1 [tcl::mathfunc::min {*}$ys]; set y2 [tcl::mathfunc::max {*}$ys]
            rect m5 [expr {$xt - $wt/2.0}] [expr {$y1 - 0.8}] [expr {$xt + $wt/2.0}] [expr {$y2 + 0.8}]
            set ::TRUNK($n) [list $xt $y1 $y2]
        }
    }
}

# ================================================================ the cell
set N sky130_fd_pr__nfet_01v8
set NL sky130_fd_pr__nfet_01v8_lvt
set P sky130_fd_pr__pfet_01v8
set HR sky130_fd_pr__res_high_po_0p35
set XR sky130_fd_pr__res_xhigh_po_0p35
# spec builders: a resistor at w = 1 um, a MOS device, a square MIM capacitor
proc R {name l nx a b} { return [list res X$name $::HR 1 $l $nx $a $b] }
proc M {name model w l nf D G S {nd 1}} { return [list mos X$name $model $w $l $nf $D $G $S $nd] }
proc C {name w t b} { return [list mim X$name $w $w $t $b] }
# the Q core's twin of an I core device: names and nets from I to Q
proc qtwin {spec} { return [string map {IP QP IN QN I Q} $spec] }
# a row of the two cores, each mirrored about its own centre, -XC for I and +XC for Q. coreC:
# I devices laid out across the core's centre (their Q twins mirrored); pairs, from the centre
# outward: {P N}, P outward (away from x = 0) and N inward. IP and QN are drawn as generated,
# IN and QP mirrored.
proc core_need {coreC pairs} {
    set d 0.0
    foreach s $coreC { set d [expr {$d + [core_w $s] + 2*[margin $s] + 1.0}] }
    set d [expr {$d / 2.0}]
    foreach p $pairs { set s [lindex $p 0]; set d [expr {$d + [core_w $s] + 2*[margin $s] + 1.0}] }
    return $d
}
proc core_row {row yb coreC pairs} {
    global XC
    set tot 0.0
    foreach s $coreC { set tot [expr {$tot + [core_w $s] + 2*[margin $s] + 1.0}] }
    set x [expr {-$tot / 2.0}]
    foreach s $coreC {
        set wd [core_w $s]; set m [margin $s]
        set u [expr {$x + $m + $wd / 2.0}]
        put $row $s [expr {-$XC + $u}] $yb
        put $row [qtwin $s] [expr {$XC - $u}] $yb 1
        set x [expr {$x + $wd + 2*$m + 1.0}]
    }
    set d [expr {$tot / 2.0}]
    foreach p $pairs {
        if {[llength $p] == 2} { lassign $p sp sn; set sqp [qtwin $sp]; set sqn [qtwin $sn] } \
        else { lassign $p sp sn sqp sqn }
        set wd [core_w $sp]; set m [margin $sp]
        set u [expr {$d + $m + $wd / 2.0}]
        put $row $sp [expr {-$XC - $u}] $yb
        put $row $sn [expr {-$XC + $u}] $yb 1
        put $row $sqp [expr {$XC + $u}] $yb 1
        put $row $sqn [expr {$XC - $u}] $yb
        set d [expr {$d + $wd + 2*$m + 1.0}]
    }
}

# every row in turn, bottom to top; each row's channel sits above it
proc draw_rows {} {
    global N NL P HR XR
    set y 0.0

    # ---- row 1: pFET logic on a VDD rail (enable inverter, tail gate switch, bank drivers);
    # bits 0 and 2 mirrored, bit 1 and the enable path on the axis
    mirrored_row plog $y [list [M DP1 $P 4 0.15 1 BD1 BN1 VDD] [M ENP $P 1 0.15 1 ENB EN VDD] \
            [M TGP $P 2 0.15 1 NB_TAIL ENB NTG] [M BP1 $P 1 0.15 1 BN1 B1 VDD]] \
        [list [list [M BP0 $P 1 0.15 1 BN0 B0 VDD] [M BP2 $P 1 0.15 1 BN2 B2 VDD]] \
              [list [M DP0 $P 4 0.15 1 BD0 BN0 VDD] [M DP2 $P 4 0.15 1 BD2 BN2 VDD]]]
    rail plog $y VDD
    set y [channel plog]

    # ---- row 2: nFET logic on a VSS rail, laid out the same way
    set y [expr {$y + 1.5}]
    set nl_c [list [M BN1 $N 0.5 0.15 1 BN1 B1 VSS] [M DN1 $N 2 0.15 1 BD1 BN1 VSS] \
        [M GP1 $N 1 0.15 1 NTG BD1 NTG1] [M TGN $N 2 0.15 1 NB_TAIL EN NTG] [M ENN $N 0.5 0.15 1 ENB EN VSS] \
        [M TGD $N 1 0.15 1 NTG ENB VSS] [M GD1 $N 1 0.15 1 NTG1 BN1 VSS] [M HM1 $N 1 0.15 1 VHALF BN1 BM1] \
        [M LM1 $N 1 0.15 1 BM1 BD1 VSS]]
    set nl_p {}
    foreach {nm w d g s} {BN 0.5 BN% B% VSS DN 2 BD% BN% VSS GP 1 NTG BD% NTG% GD 1 NTG% BN% VSS \
                          HM 1 VHALF BN% BM% LM 1 BM% BD% VSS} {
        set pr {}
        foreach k {0 2} {
            lappend pr [M $nm$k $N $w 0.15 1 [string map "% $k" $d] [string map "% $k" $g] [string map "% $k" $s]]
        }
        lappend nl_p $pr
    }
    mirrored_row nlog $y $nl_c $nl_p
    rail nlog $y VSS
    set y [channel nlog]

    # the two cores' rows: each core mirrored about its own centre at -XC (I) and +XC (Q), so
    # that in every row a P device and its N twin sit at equal distances from one core axis and
    # their wires to it run alike; XC clears the shared devices on the axis
    set res_c [list [R RVB 900 24 VBV2 VSS] [R RVT 134 4 VB_VAR VBV2] [R RGT 23 2 VDD VGB] \
        [R RGB 210 6 VGB VSS] [list res XRHT $XR 1 150 4 VDD VHALF] [list res XRHB $XR 1 150 4 VHALF VSS] \
        [list res XRPT $XR 1 160 4 VPTAT VPT2] [list res XRPB $XR 1 540 14 VPT2 VSS]]
    set res_p [list [list [R RGIP 60 2 GIP VGB] [R RGIN 60 2 GIN VGB]] \
        [list [R RMIP 120 4 MIP VPT2] [R RMIN 120 4 MIN VPT2]]]
    foreach k {1 2 3} {
        set b [expr {$k == 2 ? "VBV2" : "VB_VAR"}]
        lappend res_p [list [R RVIP$k 29.5 2 VIP$k $b] [R RVIN$k 29.5 2 VIN$k $b]]
    }
    foreach k {0 1 2} { lappend res_p [list [R KAI$k 150 4 KAI$k BM$k] [R KBI$k 150 4 KBI$k BM$k]] }
    foreach k {0 1 2} { lappend res_p [list [R RAI$k 150 4 BAI$k BM$k] [R RBI$k 150 4 BBI$k BM$k]] }
    set tail_p {}
    foreach {k nf} {"" 50 0 10 1 20 2 30} {
        set g [expr {$k eq "" ? "NTG" : "NTG$k"}]
        set nd [expr {max(1, $nf / 8)}]
        lappend tail_p [list [M TIP$k $N 4 0.5 $nf SIP $g VSS $nd] [M TIN$k $N 4 0.5 $nf SIN $g VSS $nd]]
    }
    set core_c [list [M KSI2 $N 4 0.15 16 KAI2 BD2 KBI2 2] [M SI0 $N 4.3 0.15 17 BAI0 BD0 BBI0 2] \
        [M SI2 $N 4.3 0.15 68 BAI2 BD2 BBI2 8] [M SI1 $N 4.3 0.15 34 BAI1 BD1 BBI1 4] \
        [M KSI1 $N 4 0.15 8 KAI1 BD1 KBI1] [M KSI0 $N 4 0.15 4 KAI0 BD0 KBI0]]
    set core_p [list [list [M MIP $N 5 0.15 24 IP GIP SIP 3] [M MIN $N 5 0.15 24 IN GIN SIN 3]] \
        [list [M MCIP $N 10 1 10 VSS MIP VSS 2] [M MCIN $N 10 1 10 VSS MIN VSS 2]]]
    foreach k {1 2 3} {
        set mod [expr {$k == 3 ? $NL : $N}]
        lappend core_p [list [M VIP$k $mod 5 0.5 14 VCTRL VIP$k VCTRL 2] [M VIN$k $mod 5 0.5 14 VCTRL VIN$k VCTRL 2]]
    }
    # coupling capacitors: all eight on the axis, crossed in a common centroid. From the axis
    # outward on the I side: CCIP, CQQN (IN on top), CQQP, CCIN (IP on top), so each P/N pair
    # shares one centroid and no tank crosses the axis, only gate nets do; the Q side is the
    # mirror image with the Q tanks on top (its quadrature pair with P and N exchanged, as the
    # coupling's sign is), so all eight share the centroid x = 0.
    set mim1_c [list \
        [list [C CCIP 15.8 IN GIP] [C CCQP 15.8 QN GQP]] [list [C CQQN 12.25 IN GQN] [C CQIP 12.25 QN GIP]] \
        [list [C CQQP 12.25 IP GQP] [C CQIN 12.25 QP GIN]] [list [C CCIN 15.8 IP GIN] [C CCQN 15.8 QP GQN]]]
    set mim1_p [list [list [C FIP 18.7 IP VSS] [C FIN 18.7 IN VSS]] [list [C CMIP 38 SIP MIP] [C CMIN 38 SIN MIN]]]
    # bank units, one 9.4 um square per unit of m, then the varactor coupling capacitors
    set mim2_p {}
    foreach u {0 1a 1b 2a 2b 2c 2d} {
        set k [string index $u 0]
        lappend mim2_p [list [C BIP$u 9.4 IP BAI$k] [C BIN$u 9.4 IN BBI$k]]
    }
    foreach k {1 2 3} { lappend mim2_p [list [C CVIP$k 14.5 IP VIP$k] [C CVIN$k 14.5 IN VIN$k]] }
    # source-capacitor bank units, 8.5 um squares
    set mim3_p {}
    foreach u {0 1a 1b 2a 2b 2c 2d} {
        set k [string index $u 0]
        lappend mim3_p [list [C KIP$u 8.5 SIP KAI$k] [C KIN$u 8.5 SIN KBI$k]]
    }
    set mim3_c [list [C CHB 20 VHALF VSS] [C CGB 20 VGB VSS] [C CPT 20 VPT2 VSS]]
    global XC
    set XC 0.0
    foreach {c cc p} [list $res_c {} $res_p {} {} $tail_p {} $core_c $core_p $mim1_c {} $mim1_p {} {} $mim2_p $mim3_c {} $mim3_p] {
        set wc 0.0
        foreach sp $c {
            if {[llength [lindex $sp 0]] > 1} { set sp [lindex $sp 0]; set k 4.0 } else { set k 2.0 }
            set wc [expr {$wc + $k * ([core_w $sp] / 2.0 + [margin $sp] + 0.5)}]
        }
        set XC [expr {max($XC, $wc / 2.0 + [core_need $cc $p] + 2.0)}]
    }
    set XC [expr {round($XC * 10) / 10.0}]

    # ---- row 3: the bias ladders on the axis; each core's gate, source-capacitor, varactor and
    # bank bias resistors, P and N twins about the core's centre; res_high_po and res_xhigh_po
    # at w = 1 um, snaked to one row height
    set y [expr {$y + 1.5}]
    mirrored_row res $y $res_c {}
    core_row res $y {} $res_p
    rail res $y VSS
    set y [channel res]

    # ---- row 4: tails, the fixed 50 units nearest the core's centre and the band segments
    # outward, so both sides of a core share gradients alike; 4 um / 0.5 um fingers, a riser
    # every ~8 fingers
    set y [expr {$y + 1.5}]
    core_row tail $y {} $tail_p
    rail tail $y VSS
    set y [channel tail]

    # ---- row 5: the bank switches across each core's centre, so both switch terminals see
    # equal wires; then the cross-coupled devices (24 x 5 um / 0.15 um, drains on three 1.5 um
    # risers for the tank current), MOS source capacitors and varactor slices
    set y [expr {$y + 1.5}]
    core_row core $y $core_c $core_p
    rail core $y VSS
    set y [channel core]

    # ---- row 6: coupling capacitors on the axis; in each core the fixed tank capacitors
    # beside the core's centre and the source capacitors outside them
    set y [expr {$y + 1.5}]
    mirrored_row mim1 $y {} $mim1_c
    core_row mim1 $y {} $mim1_p
    set y [channel mim1]

    # ---- row 7: coarse bank units and varactor coupling capacitors
    set y [expr {$y + 1.5}]
    core_row mim2 $y {} $mim2_p
    set y [channel mim2]

    # ---- row 8: the gate, mid-rail and PTAT filter capacitors on the axis; source-capacitor
    # bank units in each core
    set y [expr {$y + 1.5}]
    mirrored_row mim3 $y $mim3_c {}
    core_row mim3 $y {} $mim3_p
    set y [channel mim3]

    # ---- row 9: the VB_VAR and VBV2 reservoirs, 4 x 50 um squares each, ABBA about the axis
    set y [expr {$y + 1.5}]
    mirrored_row mim4 $y {} [list \
        [list [list mim XCVBa 50 50 VBV2 VSS] [list mim XCVBb 50 50 VBV2 VSS]] \
        [list [list mim XCVAa 50 50 VB_VAR VSS] [list mim XCVAb 50 50 VB_VAR VSS]] \
        [list [list mim XCVAc 50 50 VB_VAR VSS] [list mim XCVAd 50 50 VB_VAR VSS]] \
        [list [list mim XCVBc 50 50 VBV2 VSS] [list mim XCVBd 50 50 VBV2 VSS]]]
    set y [channel mim4]
}

# the outer rings, as for any oscillator beside other blocks: a p+ substrate ring on VSS 4 um
# outside everything, so substrate current injected by the switching tails and the tank swing
# returns to VSS before it spreads (every VSS rail runs into it), and outside that an n-well
# ring on VDD that collects what the p+ ring lets through, fed from the pFET row's VDD rail
proc ring_side {x1 y1 x2 y2 diff cont {well {}}} {
    if {$well ne {}} {
        rect $well [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
    }
    rect $diff $x1 $y1 $x2 $y2
    set h [expr {($x2 - $x1) > ($y2 - $y1)}]
    set cx [expr {($x1 + $x2) / 2.0}]; set cy [expr {($y1 + $y2) / 2.0}]
    if {$h} {
        rect $cont [expr {$x1 + 0.3}] [expr {$cy - 0.085}] [expr {$x2 - 0.3}] [expr {$cy + 0.085}]
        rect li $x1 [expr {$cy - 0.25}] $x2 [expr {$cy + 0.25}]
        rect mcon [expr {$x1 + 0.3}] [expr {$cy - 0.085}] [expr {$x2 - 0.3}] [expr {$cy + 0.085}]
        rect m1 $x1 [expr {$cy - 0.4}] $x2 [expr {$cy + 0.4}]
    } else {
        rect $cont [expr {$cx - 0.085}] [expr {$y1 + 0.3}] [expr {$cx + 0.085}] [expr {$y2 - 0.3}]
        rect li [expr {$cx - 0.25}] $y1 [expr {$cx + 0.25}] $y2
        rect mcon [expr {$cx - 0.085}] [expr {$y1 + 0.3}] [expr {$cx + 0.085}] [expr {$y2 - 0.3}]
        rect m1 [expr {$cx - 0.4}] $y1 [expr {$cx + 0.4}] $y2
    }
}
proc ring {x1 y1 x2 y2 diff cont {well {}}} {
    set t 0.8
    ring_side $x1 $y1 $x2 [expr {$y1 + $t}] $diff $cont $well
    ring_side $x1 [expr {$y2 - $t}] $x2 $y2 $diff $cont $well
    ring_side $x1 $y1 [expr {$x1 + $t}] $y2 $diff $cont $well
    ring_side [expr {$x2 - $t}] $y1 $x2 $y2 $diff $cont $well
}
proc outer_ring {} {
    global ROWX RAILNET RAILY
    select top cell
    lassign [box values] x1 y1 x2 y2
    set x1 [expr {round($x1 / 2.0 - 400) / 100.0}]; set y1 [expr {round($y1 / 2.0 - 400) / 100.0}]
    set x2 [expr {round($x2 / 2.0 + 400) / 100.0}]; set y2 [expr {round($y2 / 2.0 + 400) / 100.0}]
    ring $x1 $y1 $x2 $y2 psubdiff psubdiffcont
    set n1 [expr {$x1 - 3.0}]; set m1 [expr {$y1 - 3.0}]; set n2 [expr {$x2 + 3.0}]; set m2 [expr {$y2 + 3.0}]
    ring $n1 $m1 $n2 $m2 nsubdiff nsubdiffcont nwell
    foreach row [array names RAILNET] {
        lassign $ROWX($row) a b
        set yb $RAILY($row)
        if {$RAILNET($row) eq "VSS"} {
            rect m1 [expr {$x1 + 0.4}] [expr {$yb - 1.2}] $a [expr {$yb - 0.2}]
            rect m1 $b [expr {$yb - 1.2}] [expr {$x2 - 0.4}] [expr {$yb - 0.2}]
        } else {
            # VDD crosses the p+ ring on metal2 and lands on the n-well ring
            rect m2 [expr {$n1 + 0.2}] [expr {$yb - 0.8}] [expr {$a + 0.5}] [expr {$yb - 0.4}]
            rect m2 [expr {$b - 0.5}] [expr {$yb - 0.8}] [expr {$n2 - 0.2}] [expr {$yb - 0.4}]
            stack [expr {$n1 + 0.4}] [expr {$yb - 0.6}] m1 m2
            stack [expr {$n2 - 0.4}] [expr {$yb - 0.6}] m1 m2
        }
    }
}
# ---- finish: a first drawing fixes every riser's x and so each trunk's; the cell is then
# drawn again with the channels packed around those trunks, and gets its ports
proc reset {} {
    foreach a {DROPS ROWTOP ROWX TRACK TRUNK RAILNET RAILY} { global $a; array unset $a }
    global ROWS; set ROWS {}
}
proc finish {} {
    global TOP TRACK TRUNK TRUNKX
    set TOP rq_qvco_plan
    load $TOP
    draw_rows
    plan_trunks
    reset
    set TOP rq_qvco
    load $TOP
    cellname delete rq_qvco_plan
    draw_rows
    trunks
    outer_ring
    set i 1
    foreach n $::PORTS {
        if {[info exists TRUNK($n)]} {
            lassign $TRUNK($n) xt y1 y2
            box values [g [expr {$xt - 0.5}]] [g [expr {$y2 - 0.5}]] [g [expr {$xt + 0.5}]] [g [expr {$y2 + 0.5}]]
            label $n c m5
        } else {
            set k [lindex [array names TRACK *,$n] 0]
            if {$k eq ""} { puts "PORT $n has no wire yet"; incr i; continue }
            lassign $TRACK($k) yt t xs
            set x [tcl::mathfunc::min {*}$xs]
            box values [g $x] [g [expr {$yt - 0.25}]] [g [expr {$x + 0.5}]] [g [expr {$yt + 0.25}]]
            label $n c m4
        }
        port make $i
        incr i
    }
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "rq_qvco: %.2f x %.2f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
    save $TOP
    writeall force
    gds write $TOP
}
