# ------------------------------------------------------------------
# squeezebias.tcl  Layout of the whole macro from its leaves
# ------------------------------------------------------------------

source layout/core.tcl
cd build/layout
file delete -force squeezebias.mag squeezebias.lef
load squeezebias
catch {cellname delete "(UNNAMED)"}
units internal
snap internal

# ==== Floor plan ===================================================
# Core A on top, core B turned upside down below it, so the two
# resistor arrays lie back to back, centred on one vertical line and
# mirrored about the horizontal line between them. The enable
# buffer sits left of core B, the output bank (also upside down) right
# of it on the bottom edge. Wires between the leaves run in m4, which
# the leaves use only over their MIM capacitors.

# leaf origins; core B and the bank map local y to origin minus y. The
# resistor arrays are centred at x = 222 in core A and 76 in core B.
set a_x       6
set a_y       -11.315
set b_x       [expr {$a_x + 222 - 76}]
set b_y       193.4
set bank_x    322
set bank_y    84
set buffer_x  20
set buffer_y  40

# guard ring centre line
set ring_x0   0
set ring_y0   0
set ring_x1   455
set ring_y1   172

# supply buses
set x_vdd     3.0
set y_vdd_low 2.5
set y_vdd_top 169.5

# m4 tracks
set y_en_off  3.5
set y_en_on   98
set x_en_off  190
set x_diff    [expr {$bank_x + 7.205}]

proc at_a {x y} {
    global a_x a_y
    return [list [expr {$a_x + $x}] [expr {$a_y + $y}]]
}

proc at_b {x y} {
    global b_x b_y
    return [list [expr {$b_x + $x}] [expr {$b_y - $y}]]
}

proc at_bank {x y} {
    global bank_x bank_y
    return [list [expr {$bank_x + $x}] [expr {$bank_y - $y}]]
}

proc at_buffer {x y} {
    global buffer_x buffer_y
    return [list [expr {$buffer_x + $x}] [expr {$buffer_y + $y}]]
}

proc leaf {cell name orientation x y} {
    box values 0 0 0 0
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent [iu $x] [iu $y]
    } else {
        getcell $cell $orientation child 0 0 parent [iu $x] [iu $y]
    }
    identify $name
    select clear
}

# m4 down to an m2 shape, or to m3 with from 3. A lone m3 pad is
# stretched to its minimum area.
proc stack {x y {from 2}} {
    if {$from <= 1} { via1 $x $y }
    if {$from <= 2} {
        rect metal3 [expr {$x - 0.2}] [expr {$y - 0.35}] [expr {$x + 0.2}] [expr {$y + 0.35}]
        via2 $x $y
    }
    via3 $x $y
}

# m4 path through a list of points, one leg at a time
proc path4 {points} {
    set count [expr {[llength $points] / 2}]
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x0 y0 x1 y1
        if {$y0 == $y1} {
            hwire metal4 [expr {min($x0, $x1) - 0.15}] [expr {max($x0, $x1) + 0.15}] $y0 0.3
        } else {
            vwire metal4 $x0 [expr {min($y0, $y1) - 0.15}] [expr {max($y0, $y1) + 0.15}] 0.3
        }
    }
}

# p+ tap ring from its inner edge outwards: metal1 over mcon, then the
# tap under its contacts. The kit's ring generator marks its whole
# inside as substrate, which the leaves' n-wells may not overlap.
proc guard_ring {x0 y0 x1 y1} {
    foreach {layer inner outer corners} {
        psubdiff     0.31 0.6  1
        locali       0.03 0.57 1
        psubdiffcont 0.37 0.54 0
        metal1       0    0.23 1
        viali        0.03 0.2  0
    } {
        if {$corners} {
            set low  [expr {$y0 - $outer}]
            set high [expr {$y1 + $outer}]
            set west [expr {$x0 - $outer}]
            set east [expr {$x1 + $outer}]
        } else {
            set low  $y0
            set high $y1
            set west [expr {$x0 + 0.2}]
            set east [expr {$x1 - 0.2}]
        }
        rect $layer [expr {$x0 - $outer}] $low [expr {$x0 - $inner}] $high
        rect $layer [expr {$x1 + $inner}] $low [expr {$x1 + $outer}] $high
        rect $layer $west [expr {$y0 - $outer}] $east [expr {$y0 - $inner}]
        rect $layer $west [expr {$y1 + $inner}] $east [expr {$y1 + $outer}]
    }
}

# ==== Leaves =======================================================

leaf ptat_high     xa    ""  $a_x      $a_y
leaf ptat_xhigh    xb    v   $b_x      $b_y
leaf output_bank   xbank v   $bank_x   $bank_y
leaf enable_buffer xen   ""  $buffer_x $buffer_y

# ==== Guard ring and vss ===========================================
# The strip between the resistor arrays joins both arrays' rings, and
# through them the vss of both cores, to the guard ring.

guard_ring $ring_x0 $ring_y0 $ring_x1 $ring_y1
rect metal1 $ring_x0 89.5 $ring_x1 92.5

# bank ring and buffer rail
lassign [at_bank 30 73.6] x y
vwire metal1 $x $ring_y0 $y 0.5
lassign [at_buffer 0.45 1.0] x y
hwire metal1 $ring_x0 $x $y 0.3

# ==== vdd ==========================================================
# A trunk in m2 up the left side joins a bus under core B and a bus
# over core A, each strapped to its core's n-well tap ring.

vwire metal2 $x_vdd $y_vdd_low $y_vdd_top 0.8
foreach y [list $y_vdd_low $y_vdd_top] { via1 $x_vdd $y }
hwire metal1 [expr {$x_vdd - 0.4}] [lindex [at_b 60 0] 0] $y_vdd_low 1.0
hwire metal1 [expr {$x_vdd - 0.4}] [lindex [at_a 250 0] 0] $y_vdd_top 1.0

lassign [at_b 60 187.5] x y
vwire metal1 $x $y_vdd_low $y 0.5
lassign [at_a 250 156.5] x y
vwire metal1 $x $y $y_vdd_top 0.5

lassign [at_buffer 0.45 8.5] x y
hwire metal1 $x_vdd $x $y 0.3
via1 $x_vdd $y

# ==== en_on ========================================================
# From the buffer up to a track over core A's resistor, then to each
# core's en_on bus between its first two gate taps.

set from   [at_buffer 11.0 12.5]
set core_a [at_a 32 125]
set core_b [at_b 32 125]
stack {*}$from 3
stack {*}$core_a 3
stack {*}$core_b 3
path4 [list {*}$from [lindex $from 0] $y_en_on [lindex $core_b 0] $y_en_on {*}$core_b]
path4 [list [lindex $core_a 0] $y_en_on {*}$core_a]

# ==== en_off =======================================================
# The buffer feeds a track along the bottom edge, which climbs the
# bank's right side to its pin, and a riser between the cores. Each
# core's en_off bus lies beside its MIM top plate and nsb wire, so the
# riser reaches it round their far side.

set from   [at_buffer 12.6 11.5]
set core_a [at_a 143.6 126]
set core_b [at_b 143.6 126]
set bank   [at_bank 121.3 9.7]
set x_up   446
stack {*}$from 3
stack {*}$core_a 3
stack {*}$core_b 3
stack {*}$bank 3
set y_a [lindex [at_a 0 128.5] 1]
set y_b [lindex [at_b 0 128.5] 1]
path4 [list {*}$from [lindex $from 0] $y_en_off $x_up $y_en_off $x_up [lindex $bank 1] {*}$bank]
path4 [list $x_en_off $y_en_off $x_en_off $y_a [lindex $core_a 0] $y_a {*}$core_a]
path4 [list $x_en_off $y_b [lindex $core_b 0] $y_b {*}$core_b]

# ==== diff =========================================================
# Core A's src and core B's snk meet on the bank's diff strap.

set source [at_a 341.2 138.3]
set sink   [at_b 147.2 138.4]
set strap  [at_bank 7.205 42.7]
stack {*}$source
stack {*}$sink
stack {*}$strap
path4 [list {*}$source $x_diff [lindex $source 1] {*}$strap]
path4 [list {*}$sink $x_diff [lindex $sink 1]]

# ==== Pins =========================================================
# Each pin runs out over the guard ring to the macro's left or bottom
# edge, 0.4 um beyond the ring. vdd and vss are their straps below.

set edge_left   [expr {$ring_x0 - 1.0}]
set edge_right  [expr {$ring_x1 + 1.0}]
set edge_bottom [expr {$ring_y0 - 1.0}]
set edge_top    [expr {$ring_y1 + 1.0}]
set en          [at_buffer 2.1 10.5]
set out_a       [at_bank 50.845 72.4]
set out_b       [at_bank 54.845 71.7]

hwire metal3 $edge_left {*}$en 0.4
foreach point [list $out_a $out_b] {
    lassign $point x y
    vwire metal2 $x $edge_bottom $y 0.4
}

# ==== Supply straps ================================================
# A power grid reaches the macro on two m4 straps over its full
# height, vdd over the m2 trunk and vss over the right side of the
# guard ring. Both lie in the margins outside the leaves, which may
# use m4 anywhere inside their own outlines.

set strap_width 4.0
set x_strap_vdd $x_vdd
set x_strap_vss [expr {$ring_x1 - 1.5}]
set strap_vdd   [list [expr {$x_strap_vdd - $strap_width / 2}] $edge_bottom \
                      [expr {$x_strap_vdd + $strap_width / 2}] $edge_top]
set strap_vss   [list [expr {$x_strap_vss - $strap_width / 2}] $edge_bottom \
                      [expr {$x_strap_vss + $strap_width / 2}] $edge_top]

# Metal of each level from `from` up to m4 over one rect, with a via
# array between each pair. The vias go last, because painting a metal
# over a via erases the via.
proc supply_stack {x0 y0 x1 y1 from} {
    for {set level $from} {$level <= 4} {incr level} {
        rect metal$level $x0 $y0 $x1 $y1
    }
    for {set level $from} {$level <= 3} {incr level} {
        rect via$level [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    }
}

rect metal4 {*}$strap_vdd
rect metal4 {*}$strap_vss

# Stacks every 15 um between the trunk's end vias, clear of the en
# wire on m3
for {set y 10} {$y <= 160} {incr y 15} {
    foreach {x from} [list $x_strap_vdd 2 $x_strap_vss 1] {
        supply_stack [expr {$x - $strap_width / 2}] [expr {$y - 1.0}] \
            [expr {$x + $strap_width / 2}] [expr {$y + 1.0}] $from
    }
}

# ==== Output bank vdd and trim word ================================
# The bank's sign inverter takes vdd from the bus under core B, on m4
# along the bottom edge and up the bank's right side. The trim word's
# pins end on the bank's right edge, where an m3 strap ties them to
# the vss stack at y = 70, so the untrimmed macro runs at code 0.

set vdd_from  [list 211 $y_vdd_low]
set bank_vdd  [at_bank 121.3 8.5]
set x_vdd_up  448
set y_vdd_run 1.5
stack {*}$vdd_from 1
stack {*}$bank_vdd 1
path4 [list {*}$vdd_from [lindex $vdd_from 0] $y_vdd_run $x_vdd_up $y_vdd_run \
    $x_vdd_up [lindex $bank_vdd 1] {*}$bank_vdd]

lassign [at_bank 121.695 10.5] x_word y_mag5
lassign [at_bank 121.695 15.3] x_word y_mag0
vwire metal3 $x_word [expr {$y_mag0 - 0.2}] [expr {$y_mag5 + 0.2}] 0.4
hwire metal3 $x_word $x_strap_vss 70 0.4

# ==== Core A's weight trim at code 0 ===============================
# The untrimmed macro holds core A's trim word at code 0. Each bit's pin
# at the leaf's right edge runs in m4 onto the vss strap.

foreach y {161.3 162.3 163.3 164.3 165.3} {
    lassign [at_a 441 $y] x y_pin
    via3 $x $y_pin
    hwire metal4 $x $x_strap_vss $y_pin 0.3
}

# ==== Ports ========================================================

proc left_pin {name layer y width index} {
    global edge_left
    port_box $name $layer $edge_left [expr {$y - $width / 2.0}] \
        [expr {$edge_left + 0.4}] [expr {$y + $width / 2.0}] $index
}

proc bottom_pin {name layer x width index} {
    global edge_bottom
    port_box $name $layer [expr {$x - $width / 2.0}] $edge_bottom \
        [expr {$x + $width / 2.0}] [expr {$edge_bottom + 0.4}] $index
}

proc port_box {name layer x0 y0 x1 y1 index} {
    box values [iu $x0] [iu $y0] [iu $x1] [iu $y1]
    label $name c $layer
    port make $index
}

port_box   vdd   metal4 {*}$strap_vdd            1
port_box   vss   metal4 {*}$strap_vss            2
left_pin   en    metal3 [lindex $en 1]       0.4 3
bottom_pin out_a metal2 [lindex $out_a 0]    0.4 4
bottom_pin out_b metal2 [lindex $out_b 0]    0.4 5

# direction and use in the LEF
foreach {name class use} {
    vdd    inout   power
    vss    inout   ground
    en     input   signal
    out_a  output  signal
    out_b  output  signal
} {
    port $name class $class
    port $name use $use
}

# ==== Output =======================================================

select top cell
drc style drc(full)
drc check
drc catchup
puts "squeezebias.tcl: [drc list count total] Magic DRC errors"

# The ring's implant reaches 0.125 um past its tap, beyond Magic's own
# bounding box, so the LEF outline is set to clear it on every side.
property FIXED_BBOX "[iu $edge_left] [iu $edge_bottom] [iu $edge_right] [iu $edge_top]"

save squeezebias
gds write squeezebias
lef write squeezebias -pinonly
quit -noprompt
