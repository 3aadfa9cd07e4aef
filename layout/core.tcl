# ------------------------------------------------------------------
# core.tcl  Placement and wiring shared by the PTAT cores
# ------------------------------------------------------------------
# Every coordinate is in um. Device geometry follows the kit's
# generator: strip pitch l + 0.29, strip metal over the full finger
# width, gate contact pads above and below the fingers.

# ==== Primitives ===================================================

# Magic internal units of 5 nm for box values, um for moves
proc iu {value} { return [expr {int(round($value * 200))}] }
proc um {value} { return [format %.3fum $value] }

proc rect {layer x0 y0 x1 y1} {
    box values [iu $x0] [iu $y0] [iu $x1] [iu $y1]
    paint $layer
}

proc hwire {layer x0 x1 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1)}] [expr {$y - $half}] [expr {max($x0, $x1)}] [expr {$y + $half}]
}

proc vwire {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}

# Metals go first and the cut last, because painting a metal over a
# via erases the via.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc port_label {name layer x y index} {
    net_label $name $layer $x $y
    port make $index
}

proc net_label {name layer x y} {
    box values [iu [expr {$x - 0.1}]] [iu [expr {$y - 0.1}]] [iu [expr {$x + 0.1}]] [iu [expr {$y + 0.1}]]
    label $name c $layer
}

# ==== Devices ======================================================

# one generated device, centred on x y, turned by a quarter with turn 1
proc place {name device x y args} {
    set params [sky130::sky130_fd_pr__${device}_defaults]
    set turn 0
    foreach {key value} $args {
        if {$key eq "turn"} { set turn $value } else { dict set params $key $value }
    }
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$params
    select cell $name
    if {$turn} { rotate 90 }
    lassign [box values] x0 y0 x1 y1
    set dx [expr {$x - ($x0 + $x1) / 400.0}]
    set dy [expr {$y - ($y0 + $y1) / 400.0}]
    if {$dx > 0} { move e [um $dx] } elseif {$dx < 0} { move w [um [expr {-$dx}]] }
    if {$dy > 0} { move n [um $dy] } elseif {$dy < 0} { move s [um [expr {-$dy}]] }
    select clear
}

proc strip_x {x l nf index} { return [expr {$x + ($index - $nf / 2.0) * ($l + 0.29)}] }

# outer edge of the gate pads, from the finger edge
proc pad_top {kind} { return [expr {$kind eq "p" ? 0.435 : 0.39}] }

# ==== Matched rows =================================================

# Places a row of units at height y and drops a via from each strip to
# the m2 bus of its net. A unit is {name x nets}: nets holds one net a
# strip, or the word dummy for one finger with every terminal on the
# rail (the caller ties its frame to the tap ring).
proc mos_row {device kind w l y units buses} {
    set pad_high [pad_top $kind]
    foreach unit $units {
        lassign $unit name x nets
        if {$nets eq "dummy"} {
            place $name $device $x $y w $w l $l nf 1 guard 0
            set left  [expr {[strip_x $x $l 1 0] - 0.115}]
            set right [expr {[strip_x $x $l 1 1] + 0.115}]
            rect metal1 $left [expr {$y + $w / 2.0 - 0.05}] $right [expr {$y + $w / 2.0 + $pad_high}]
            rect metal1 $left [expr {$y - $w / 2.0 - $pad_high}] $right [expr {$y - $w / 2.0 + 0.05}]
            continue
        }
        set nf [expr {[llength $nets] - 1}]
        place $name $device $x $y w $w l $l nf $nf guard 0
        for {set index 0} {$index <= $nf} {incr index} {
            set net [lindex $nets $index]
            if {[dict exists $buses $net]} {
                via1 [strip_x $x $l $nf $index] [expr {$y + [dict get $buses $net]}]
            }
        }
    }
}

# ==== Core pair ====================================================

# The pair array and its cascode halves side by side in one p-tap ring,
# from its lower left corner x0 y0. pattern lists the pair array's rows
# from the bottom, one code a unit: K a unit of M2, M the unit M1, C the
# copy of M1. The cascode array repeats the pattern to the right, each
# half drawn as 4 fingers of the pair's width. A ring of dummy units
# surrounds each array. Buses run in m2 over each row in five slots, the
# ng, vr and pg buses run left to the trunks, n2x rows join in m3 right
# of the ring. Returns the ring's corners and the snk label point.
proc core_pair {x0 y0 pattern w l trunks} {
    set rows [llength $pattern]
    set cols [llength [lindex $pattern 0]]
    set row_step  [expr {$w + 1.2}]
    set pair_step [expr {$l + 2.0}]
    set casc_step 7.0
    set bus_width [expr {min(0.5, $w / 10.0)}]
    lassign [lmap k {0.8 0.4 0 -0.4 -0.8} {expr {$k * $w / 2.0}}] s0 s1 s2 s3 s4
    set pair_buses [dict create n2x $s0 pg $s1 n1x $s2 nbx $s2 vr $s3 vss $s4]
    set casc_buses [dict create n2x $s0 pg $s1 n1x $s2 nbx $s2 snk $s3 ng $s4]
    set pair_nets {K {vr n2x} M {vss n1x} C {vss nbx}}
    set casc_nets {K {n2x pg n2x pg n2x} M {n1x ng n1x ng n1x} C {nbx snk nbx snk nbx}}
    set casc_names {K xm2c M xm1c C xcbc}
    set pair_names {K xm2 M xm1 C xcb}

    for {set r 0} {$r <= $rows + 1} {incr r} { set ry($r) [expr {$y0 + 2.0 + $w / 2.0 + $r * $row_step}] }
    for {set c 0} {$c <= $cols + 1} {incr c} { set px($c) [expr {$x0 + $l / 2.0 + 2.3 + $c * $pair_step}] }
    set cx(0) [expr {$px([expr {$cols + 1}]) + $pair_step / 2.0 + 3.5}]
    for {set c 1} {$c <= $cols + 1} {incr c} { set cx($c) [expr {$cx(0) + $c * $casc_step}] }
    set x1 [expr {ceil($cx([expr {$cols + 1}]) + 2.8)}]
    set y1 [expr {$ry([expr {$rows + 1}]) + $w / 2.0 + 2.0}]
    set x_n2x [expr {$x1 + 3.0}]
    dict with trunks {}

    # units, row by row
    for {set r 0} {$r <= $rows + 1} {incr r} {
        set pair_units {}
        set casc_units {}
        for {set c 0} {$c <= $cols + 1} {incr c} {
            if {$r == 0 || $r == $rows + 1 || $c == 0 || $c == $cols + 1} {
                lappend pair_units [list pd_${r}_$c $px($c) dummy]
                lappend casc_units [list cd_${r}_$c $cx($c) dummy]
                continue
            }
            set code [lindex $pattern [expr {$r - 1}] [expr {$c - 1}]]
            lappend pair_units [list [dict get $pair_names $code]_${r}_$c $px($c) [dict get $pair_nets $code]]
            lappend casc_units [list [dict get $casc_names $code]_${r}_$c $cx($c) [dict get $casc_nets $code]]
        }
        mos_row nfet_01v8_lvt n $w $l $ry($r) $pair_units $pair_buses
        mos_row nfet_01v8_lvt n $w 1  $ry($r) $casc_units $casc_buses
    }
    tap_ring p $x0 $y0 $x1 $y1

    # buses of each active row
    set label {}
    set n2x_rows {}
    for {set r 1} {$r <= $rows} {incr r} {
        set codes [lindex $pattern [expr {$r - 1}]]
        set y $ry($r)
        if {"K" in $codes} {
            lappend n2x_rows [expr {$y + $s0}]
            hwire metal2 [expr {$px(1) - $pair_step / 2.0}] $x_n2x [expr {$y + $s0}] $bus_width
            via2 $x_n2x [expr {$y + $s0}]
            hwire metal2 $x_pg [expr {$cx($cols) + 3.5}] [expr {$y + $s1}] $bus_width
            via2 $x_pg [expr {$y + $s1}]
            hwire metal2 $x_vr [expr {$px($cols) + $pair_step / 2.0}] [expr {$y + $s3}] $bus_width
            via2 $x_vr [expr {$y + $s3}]
        }
        foreach code {M C} {
            set c [lsearch $codes $code]
            if {$c < 0} { continue }
            incr c
            hwire metal2 [expr {$px($c) - $pair_step / 2.0}] [expr {$cx($c) + 3.5}] [expr {$y + $s2}] $bus_width
            hwire metal2 $x0 [expr {$px($cols) + $pair_step / 2.0}] [expr {$y + $s4}] $bus_width
            via1 $x0 [expr {$y + $s4}]
        }
        set c [lsearch $codes C]
        if {$c >= 0} {
            set label [list [expr {$x1 + 1.5}] [expr {$y + $s3}]]
            hwire metal2 [expr {$cx(1) - 3.5}] [expr {$x1 + 1.5}] [expr {$y + $s3}] $bus_width
        }
    }
    vwire metal3 $x_n2x [tcl::mathfunc::min {*}$n2x_rows] [tcl::mathfunc::max {*}$n2x_rows] 0.4

    # gate bands between active rows, ng
    for {set r 1} {$r < $rows} {incr r} {
        set low  [expr {$ry($r) + $w / 2.0 + 0.16}]
        set high [expr {$ry([expr {$r + 1}]) - $w / 2.0 - 0.16}]
        set y [expr {($low + $high) / 2.0}]
        set x_left  [expr {$px(0) + $pair_step / 2.0}]
        set x_right [expr {$px($cols) + $pair_step / 2.0}]
        set x_casc  [expr {$cx(0) + 3.5}]
        rect metal1 [expr {$px(0) + $l / 2.0 + 0.5}] $low [expr {$px([expr {$cols + 1}]) - $l / 2.0 - 0.5}] $high
        rect metal1 [expr {$cx(0) + 1.0}] $low [expr {$cx([expr {$cols + 1}]) - 1.0}] $high
        via1 $x_left $y
        hwire metal2 $x_ng $x_left $y 0.3
        via2 $x_ng $y
        via1 $x_right $y
        via1 $x_casc $y
        hwire metal2 $x_right $x_casc $y 0.3

        # M1's cascode drains, from the band under its row
        set c [lsearch [lindex $pattern $r] M]
        if {$c >= 0} {
            set x [expr {$cx([expr {$c + 1}]) + 3.5}]
            set y_ng [expr {$ry([expr {$r + 1}]) + $s4}]
            via1 $x $y
            vwire metal2 $x $y $y_ng 0.3
            hwire metal2 [expr {$x - 5.0}] $x $y_ng $bus_width
        }
    }

    # dummies: columns joined in m1, end rows tied to the ring
    foreach {xs half} [list [list $px(0) $px([expr {$cols + 1}])] [expr {$l / 2.0 + 0.26}] \
                           [list $cx(0) $cx([expr {$cols + 1}])] 0.76] {
        foreach x $xs {
            for {set r 0} {$r <= $rows} {incr r} {
                rect metal1 [expr {$x - $half}] [expr {$ry($r) + $w / 2.0 - 0.05}] \
                    [expr {$x + $half}] [expr {$ry([expr {$r + 1}]) - $w / 2.0 + 0.05}]
            }
        }
    }
    foreach x [concat [lmap c [array names px] {set px($c)}] [lmap c [array names cx] {set cx($c)}]] {
        vwire metal1 $x [expr {$y0 - 0.1}] [expr {$ry(0) - $w / 2.0 + 0.05}] 0.6
        vwire metal1 $x [expr {$ry([expr {$rows + 1}]) + $w / 2.0 - 0.05}] [expr {$y1 + 0.1}] 0.6
    }

    # taps within reach of every unit (LU.2)
    for {set c 0} {$c <= $cols} {incr c} {
        tap_strip [expr {$px($c) + $pair_step / 2.0}] $y0 $y1
        tap_strip [expr {$cx($c) + 3.5}] $y0 $y1
    }
    return [list $x1 $y1 $label]
}

# ==== Tap rings ====================================================

# ring centre line x0 y0 x1 y1, metal 1 all round
proc tap_ring {kind x0 y0 x1 y1} {
    if {$kind eq "n"} {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
        rect nwell [expr {$x0 - 0.4}] [expr {$y0 - 0.4}] [expr {$x1 + 0.4}] [expr {$y1 + 0.4}]
    } else {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    # top and bottom mcon rows stop short of the corners (mcon.2)
    set width [expr {$x1 - $x0}]
    set cover [expr {int(100 * ($width - 2.0) / $width)}]
    set params [dict merge $sky130::ruleset $types {full_metal 1 glc 1 grc 1 gtc 1 gbc 1 \
        rlcov 100 tbcov 100 viagl 100 viagr 100}]
    dict set params viagb $cover
    dict set params viagt $cover
    set xc [expr {($x0 + $x1) / 2.0}]
    set yc [expr {($y0 + $y1) / 2.0}]
    box values [iu $xc] [iu $yc] [iu $xc] [iu $yc]
    sky130::guard_ring [expr {$x1 - $x0}] [expr {$y1 - $y0}] $params
}

# p-tap strip joined to a ring side, for latch-up distance (LU.2)
proc tap_strip {x y0 y1} {
    set yc [expr {($y0 + $y1) / 2.0}]
    box values [iu $x] [iu $yc] [iu $x] [iu $yc]
    sky130::draw_contact 0 [expr {$y1 - $y0}] 0 0.08 0.17 psd psc li vert
}

# ==== Resistor array ===============================================

# Eight equal segments in series with a dummy strip at each end, all
# straight, joined by metal 1 at their heads. Drawn in the array's own
# frame (v across the strips, u along them); lying turns the array a
# quarter so that the strips run in x, and u then points to -x. The
# array is symmetric, so the sense of the turn does not matter.
proc res_rect {frame layer v0 u0 v1 u1} {
    lassign $frame x y lying
    if {$lying} {
        rect $layer [expr {$x - $u1}] [expr {$y + $v0}] [expr {$x - $u0}] [expr {$y + $v1}]
    } else {
        rect $layer [expr {$x + $v0}] [expr {$y + $u0}] [expr {$x + $v1}] [expr {$y + $u1}]
    }
}

proc res_point {frame v u} {
    lassign $frame x y lying
    if {$lying} { return [list [expr {$x - $u}] [expr {$y + $v}]] }
    return [list [expr {$x + $v}] [expr {$y + $u}]]
}

# Strip 1 top is the top terminal, strip 8 top joins the dummy on vss.
# Returns the top terminal (x y) and the ring side facing +v.
proc resistor_array {name device length x y lying} {
    place $name $device $x $y l $length nx 10 guard 1 viagl 100 viagr 100 turn $lying
    set frame [list $x $y $lying]
    set pitch 0.83
    set top    [expr {$length / 2.0}]
    set bottom [expr {-$length / 2.0}]
    set ring   [expr {4.5 * $pitch + 0.74}]
    for {set i 0} {$i < 10} {incr i} { set sv($i) [expr {($i - 4.5) * $pitch}] }

    # series links
    foreach {a b} {1 2 3 4 5 6 7 8} {
        res_rect $frame metal1 [expr {$sv($a) - 0.125}] [expr {$bottom - 1.0}] [expr {$sv($b) + 0.125}] [expr {$bottom - 0.3}]
    }
    foreach {a b} {2 3 4 5 6 7 8 9} {
        res_rect $frame metal1 [expr {$sv($a) - 0.125}] [expr {$top + 0.3}] [expr {$sv($b) + 0.125}] [expr {$top + 1.0}]
    }

    # dummy strips to the ring
    foreach u_link [list [expr {$top + 0.3}] [expr {$bottom - 1.0}]] {
        res_rect $frame metal1 [expr {-$ring}] $u_link [expr {$sv(0) + 0.125}] [expr {$u_link + 0.7}]
        res_rect $frame metal1 [expr {$sv(9) - 0.125}] $u_link $ring [expr {$u_link + 0.7}]
    }
    set terminal [res_point $frame $sv(1) [expr {$top + 1.6}]]
    via1 {*}$terminal
    set side [expr {$lying ? $y + $ring : $x + $ring}]
    return [concat $terminal $side]
}

# ==== Bus spans ====================================================

# Widens a net's span in a dict of {low high} pairs to take in x.
proc span_add {spans net x} {
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] low high
        return [dict replace $spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]]
    }
    return [dict replace $spans $net [list $x $x]]
}

# ==== Start-up and clamps ==========================================

# Small devices in their own tap rings, left to right from x_start,
# between a vss rail (y_base) and a vdd rail (y_top): nfet rings sit on
# the vss rail, pfet rings hang from the vdd rail, pfets lead the row
# under one well. Each device is {name device kind w l left right gate}
# with an optional dict after it, nf for fingers of width w or turn 1
# for a pfet laid on its side. A left strip on vdd or vss jogs to its
# rail, and a right strip that the next device's left strip continues
# is joined to it in m1. Every other terminal rises in m2 to its m3
# bus, or to its rail when it is vdd or vss. Returns each bus's x span.
proc small_row {x_start y_base y_top devices buses} {
    set well {}
    set spans [dict create]
    set rails [dict create vdd $y_top vss $y_base]
    set edge $x_start
    set count [llength $devices]

    # shared strips of neighbours
    set linked {}
    for {set i 1} {$i < $count} {incr i} {
        lassign [lindex $devices [expr {$i - 1}]] - - kind_a - - - right_a - options_a
        lassign [lindex $devices $i] - - kind_b - - left_b - - options_b
        if {$kind_a eq $kind_b && $right_a eq $left_b && ![dict exists $rails $left_b]
                && $options_a eq "" && $options_b eq ""} {
            lappend linked $i
        }
    }

    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $devices $i] name type kind w l left right gate options
        set nf     [expr {[dict exists $options nf] ? [dict get $options nf] : 1}]
        set turn   [expr {[dict exists $options turn] ? [dict get $options turn] : 0}]
        set length [expr {$nf * ($l + 0.29) - 0.29}]
        set half   [expr {$turn ? $w / 2.0 + 0.915 : $length / 2.0 + 0.8}]
        set x [expr {$edge + $half}]
        set edge [expr {$x + $half + 1.4}]
        if {$kind eq "p" && $turn} {
            set y [expr {$y_top - $l / 2.0 - 0.715}]
            place $name $type $x $y w $w l $l nf 1 guard 1 viagl 100 turn 1
            set box_well [list [expr {$x - $w / 2.0 - 1.095}] [expr {$y - $l / 2.0 - 0.98}] \
                [expr {$x + $w / 2.0 + 1.095}] [expr {$y + $l / 2.0 + 0.98}]]
        } elseif {$kind eq "p"} {
            set y [expr {$y_top - $w / 2.0 - 0.83}]
            place $name $type $x $y w $w l $l nf $nf guard 1 viagt 100
            set pad_y [expr {$y + $w / 2.0 + 0.32}]
            set box_well [list [expr {$x - $length / 2.0 - 0.98}] [expr {$y - $w / 2.0 - 1.095}] \
                [expr {$x + $length / 2.0 + 0.98}] [expr {$y + $w / 2.0 + 1.095}]]
        } else {
            set y [expr {$y_base + $w / 2.0 + 0.785}]
            place $name $type $x $y w $w l $l nf $nf guard 1 viagb 100
            set pad_y [expr {$y + $w / 2.0 + 0.275}]
        }
        if {$kind eq "p"} {
            if {$well eq ""} { set well $box_well }
            lassign $well wx0 wy0 wx1 wy1
            lassign $box_well bx0 by0 bx1 by1
            set well [list [expr {min($wx0, $bx0)}] [expr {min($wy0, $by0)}] \
                [expr {max($wx1, $bx1)}] [expr {max($wy1, $by1)}]]
        }

        set terminals {}
        if {$turn} {
            # The strips run along x, the left one on top next to the
            # rail, and the gate pads sit at the ends.
            if {$left ne "vdd"} { error "small_row: $name lies turned, its left strip must be on vdd" }
            set y_upper [expr {$y + $l / 2.0 + 0.145}]
            set y_lower [expr {$y - $l / 2.0 - 0.145}]
            rect metal1 [expr {$x + $w / 2.0 - 2.0}] [expr {$y_upper - 0.115}] \
                [expr {$x + $w / 2.0 - 1.0}] [expr {$y_top + 0.115}]
            lappend terminals [list $x $y_lower $right]
            if {$gate eq $right} {
                rect metal1 [expr {$x - $w / 2.0 - 0.435}] [expr {$y_lower - 0.115}] \
                    [expr {$x - $w / 2.0 + 0.3}] [expr {$y - $l / 2.0 + 0.2}]
            } else {
                lappend terminals [list [expr {$x + $w / 2.0 + 0.32}] $y $gate]
            }
        } elseif {$nf > 1} {
            # Sources on the even strips meet in an m2 bar on the rail
            # side, drains on the odd strips in a bar beside it, and the
            # gate pads on the far side are joined in m1.
            set side   [expr {$kind eq "p" ? 1 : -1}]
            set y_even [expr {$y + $side * 0.25}]
            set y_odd  [expr {$y - $side * 0.25}]
            set pad_y  [expr {$y - $side * ($w / 2.0 + ($kind eq "p" ? 0.32 : 0.275))}]
            set x_first  [strip_x $x $l $nf 0]
            set x_drain  [strip_x $x $l $nf [expr {$nf % 2 ? $nf : $nf - 1}]]
            set x_source [strip_x $x $l $nf [expr {$nf % 2 ? $nf - 1 : $nf}]]
            hwire metal1 [expr {$x_first + 0.165}] [expr {[strip_x $x $l $nf $nf] - 0.165}] $pad_y 0.23
            # A short nfet's pads at the rail side fall under the m1 minimum
            # area alone, so they are joined as well.
            if {$kind eq "n" && $l < 0.5} {
                hwire metal1 [expr {$x_first + 0.165}] [expr {[strip_x $x $l $nf $nf] - 0.165}] \
                    [expr {$y - $w / 2.0 - 0.275}] 0.23
            }
            hwire metal2 $x_first $x_source $y_even 0.32
            hwire metal2 [strip_x $x $l $nf 1] $x_drain $y_odd 0.32
            for {set index 0} {$index <= $nf} {incr index} {
                via1 [strip_x $x $l $nf $index] [expr {$index % 2 ? $y_odd : $y_even}]
            }
            if {[dict exists $rails $left]} {
                vwire metal2 $x_first $y_even [dict get $rails $left] 0.2
                via1 $x_first [dict get $rails $left]
            } else {
                lappend terminals [list $x_first $y_even $left]
            }
            # the drain riser is as wide as its via, so no notch is left
            # between the via and the bar
            vwire metal2 $x_drain $y_odd [dict get $buses $right] 0.38
            # With an even count a strip sits at the middle, so the gate via
            # moves onto the pad of the finger to its left. On an nfet's
            # narrower pad it also steps away from the strips.
            set x_gate $x
            set y_gate $pad_y
            if {$nf % 2 == 0} {
                set x_gate [expr {$x - ($l + 0.29) / 2.0}]
                if {$kind eq "n"} { set y_gate [expr {$pad_y + 0.045}] }
            }
            lappend terminals [list $x_drain $y_odd $right] [list $x_gate $y_gate $gate]
        } else {
            set x_left  [strip_x $x $l 1 0]
            set x_right [strip_x $x $l 1 1]
            # A short gate's via steps back from the right strip's riser,
            # and up from the left strip on an nfet's narrower pad.
            set x_gate $x
            set y_gate $pad_y
            if {$l < 0.6} {
                set x_gate [expr {$x - 0.07}]
                if {$kind eq "n"} { set y_gate [expr {$pad_y + 0.045}] }
            }
            if {[expr {$i + 1}] ni $linked} { lappend terminals [list $x_right $y $right] }
            lappend terminals [list $x_gate $y_gate $gate]
            if {$i in $linked} {
                set y_link [expr {$kind eq "p" ? $y_top - 1.04 : $y_base + 0.995}]
                hwire metal1 [expr {$x_shared - 0.115}] [expr {$x_left + 0.115}] $y_link 0.3
            } elseif {$left eq "vdd" || $left eq "vss"} {
                set jog [expr {$x - $l / 2.0 - 1.2}]
                set rail [expr {$left eq "vdd" ? $y_top : $y_base}]
                hwire metal1 [expr {$x_left + 0.115}] [expr {$jog - 0.15}] $y 0.3
                vwire metal1 $jog $y $rail 0.3
            } else {
                lappend terminals [list $x_left $y $left]
            }
            # a diode's gate and drain pads merge at its bus
            if {$gate eq $right} {
                hwire metal2 $x_gate $x_right [dict get $buses $gate] 0.38
            }
            set x_shared $x_right
        }

        foreach terminal $terminals {
            lassign $terminal tx ty net
            via1 $tx $ty
            if {[dict exists $rails $net]} {
                vwire metal2 $tx $ty [dict get $rails $net] 0.2
                via1 $tx [dict get $rails $net]
                continue
            }
            # A riser shorter than two via pads is drawn as wide as the
            # via2 pad, so no notch is left between the two pads.
            set bus_y [dict get $buses $net]
            set riser [expr {abs($bus_y - $ty) < 0.7 ? 0.38 : 0.2}]
            vwire metal2 $tx $ty $bus_y $riser
            via2 $tx $bus_y
            set spans [span_add $spans $net $tx]
        }
    }
    if {$well ne ""} { rect nwell {*}$well }
    dict for {net span} $spans {
        lassign $span sx0 sx1
        hwire metal3 [expr {$sx0 - 0.2}] [expr {$sx1 + 0.2}] [dict get $buses $net] 0.4
    }
    return $spans
}

# ==== Start-up row ===========================================================
# Both cores carry the same start-up and clamps below the pair, in two rows
# of small devices between three rails. The lower row holds the floor's
# stack and the kick limiter on the lower vss rail, the upper row the
# clamps, comparator, floor mirror, preset, lift and hold, pfets hanging
# from the vdd rail and nfets on the upper vss rail. Every bus lies over the
# upper row, and the lower row's pg gates meet on a bus of their own below
# it. The hold switch xhd ends the upper row, its drain on a short bus of
# its own at the vdd rail's height for the caller to take to the core's
# output. mr_width and mf_width are the comparator's two nfet widths, x_cap
# the centre of the difference node's MIM (none when empty), output the
# core's output net and switch_gate the gate net of the kick limiter xkl.
# Returns y_vdd, the bus heights, the bus spans, the rows' right end and
# the en_on and en_off pin positions.
proc startup_row {y_bus trunks x_ring mr_width mf_width x_cap output switch_gate} {
    dict with trunks {}
    set y_vdd      [expr {$y_bus + 8}]
    set y_vss      [expr {$y_bus - 7}]
    set y_vss_high [expr {$y_bus - 0.2}]
    set y_gates    [expr {$y_bus - 1}]
    set buses [dict create fn $y_bus vr [expr {$y_bus + 1}] ng [expr {$y_bus + 2}] \
        kf [expr {$y_bus + 3}] en_on [expr {$y_bus + 4}] en_off [expr {$y_bus + 5}] \
        st [expr {$y_bus + 6}] pg [expr {$y_bus + 7}] $output [expr {$y_bus + 8}]]
    set x_start [expr {$x_ring + 2.7}]

    set upper [small_row $x_start $y_vss_high $y_vdd [subst {
        {xcp1 pfet_01v8     p 3         1   vdd pg  en_on}
        {xcp2 pfet_01v8     p 3         1   vdd pg  en_on}
        {xcp3 pfet_01v8     p 3         1   vdd pg  en_on}
        {xpr  pfet_01v8     p 1         1   vdd kf  kf}
        {xpm  pfet_01v8     p 1         1   vdd st  kf     {nf 5}}
        {xpn  pfet_01v8     p 20        1   vdd fn  fn     {turn 1}}
        {xpf  pfet_01v8     p 0.42      10  vdd st  fn}
        {xpre pfet_01v8     p 4         0.5 vdd st  en_on}
        {xcn  nfet_01v8     n 1         1   vss ng  en_off}
        {xmr  nfet_01v8_lvt n $mr_width 8   vr  kf  ng}
        {xmf  nfet_01v8_lvt n $mf_width 8   vss st  ng}
        {xfl  nfet_01v8     n 0.5       20  vdd kn  en_on}
        {xfs  nfet_01v8_lvt n 0.42      0.5 kn  ng  st}
        {xhd  nfet_01v8_lvt n 0.42      1   vss $output st}
    }] $buses]
    set lower [small_row $x_start $y_vss $y_vdd [subst {
        {xst5 nfet_01v8     n 0.5       20  vss f4  pg}
        {xst4 nfet_01v8     n 0.5       20  f4  f3  pg}
        {xst3 nfet_01v8     n 0.5       20  f3  f2  pg}
        {xst2 nfet_01v8     n 0.5       20  f2  f1  pg}
        {xst1 nfet_01v8     n 0.5       20  f1  fe  pg}
        {xson nfet_01v8     n 1         1   fe  fn  en_on}
        {xkl  nfet_01v8     n 0.5       10  vss ps  $switch_gate}
        {xks  nfet_01v8_lvt n 0.42      0.5 ps  pg  st}
    }] [dict merge $buses [dict create pg $y_gates]]]
    set x_upper_end 0
    dict for {net span} $upper { set x_upper_end [expr {max($x_upper_end, [lindex $span 1] + 1.0)}] }
    set x_row_end 0
    dict for {net span} $lower { set x_row_end [expr {max($x_row_end, [lindex $span 1] + 1.0)}] }

    # Both rows' pieces of one bus join at its height. The lower row's pg
    # gates climb to the pg bus at the row's last pg riser, right of the
    # upper row.
    set spans $upper
    dict for {net span} $lower {
        if {$net eq "pg"} { continue }
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] sx0 sx1
            set span [list [expr {min($sx0, [lindex $span 0])}] [expr {max($sx1, [lindex $span 1])}]]
        }
        dict set spans $net $span
        hwire metal3 {*}$span [dict get $buses $net] 0.4
    }
    set x_join [lindex [dict get $lower pg] 1]
    vwire metal2 $x_join $y_gates [dict get $buses pg] 0.2
    via2 $x_join [dict get $buses pg]
    lassign [dict get $spans pg] sx0 sx1
    dict set spans pg [list $sx0 $x_join]

    # to the trunks
    foreach {net x_trunk} [list vr $x_vr ng $x_ng pg $x_pg] {
        hwire metal3 $x_trunk [lindex [dict get $spans $net] 1] [dict get $buses $net] 0.4
    }

    # rails
    hwire metal1 [expr {$x_start - 0.55}] $x_row_end $y_vdd 0.3
    hwire metal1 [expr {$x_ring - 0.15}] $x_upper_end $y_vss_high 0.3
    hwire metal1 [expr {$x_ring - 0.15}] $x_row_end $y_vss 0.3

    # The difference node's capacitor sits right of the rows, its bottom
    # plate on the lower vss rail and its top plate reached in m4 from src
    # above.
    if {$x_cap ne ""} {
        place xcd cap_mim_m3_1 $x_cap [expr {$y_bus + 0.2}] w 28 l 13
        set x_tap [expr {$x_cap - 14}]
        hwire metal1 $x_row_end $x_tap $y_vss 0.3
        vwire metal3 $x_tap $y_vss [expr {$y_bus - 6}] 0.4
        via1 $x_tap $y_vss
        via2 $x_tap $y_vss
    }

    # Plain labels, not ports, so the extracted netlist keeps these names
    # for the testbenches that probe them.
    foreach net {st fn kf} {
        net_label $net metal3 [lindex [dict get $spans $net] 0] [dict get $buses $net]
    }

    # enable pins; the macro lands on en_off at x = 143.6
    set x_en_on  [lindex [dict get $spans en_on] 0]
    set x_en_off 155.0
    hwire metal3 [lindex [dict get $spans en_off] 1] $x_en_off [dict get $buses en_off] 0.4

    return [list $y_vdd $buses $spans $x_row_end $x_en_on $x_en_off]
}
