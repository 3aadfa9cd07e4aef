# ------------------------------------------------------------------
# output_bank.tcl  Layout of the output bank and its trim
# ------------------------------------------------------------------

source layout/core.tcl
cd build/layout
file delete -force output_bank.mag
load output_bank
catch {cellname delete "(UNNAMED)"}
units internal
snap internal

# ==== Floor plan ===================================================
# Every unit of the diode, both copies and the trim groups sits in one
# array of eight rows between dummy rows, a dummy at each row end. The
# copy rows (A and B) and the diode rows alternate as M D D M M D D M,
# each row mirror symmetric, so every group but the single mag0 unit
# shares the array's centroid. The cascode row lies above the array in
# the same tap ring, the switches, the sign inverter and the clamp in a
# row below it with their buses in m3.
#
# Each row's strips rise in m2 to m3 tracks over the row. The tracks
# run out to m2 trunks beside the array: diff, dx, ax and bx on the
# left, the group sources on the right. vss tracks drop onto the ring.

set pitch       4.9
set columns     22
set x_first     10.0
set unit_w      0.42
set unit_l      4
set half_length [expr {$unit_l / 2.0 + 0.145}]
set track_step  0.7
set track_start 0.45

# codes: - dummy, A and B the copies, D the diode's fixed units, 5 to 0
# the trim groups by bit
set copy_a {- A B B A A B B A A B B A A B B A A B B A -}
set copy_b {- B A A B B A A B B A A B B A A B B A A B -}
set diode  {- - 5 4 5 3 5 4 5 D 2 2 D 5 4 5 3 5 4 5 - -}
set rows [list \
    [list $copy_a {ax bx vss}] \
    [list $diode  {dx group5 group4 group3 vss group2}] \
    [list {- - 5 4 5 3 5 4 5 D 1 0 D 5 4 5 3 5 4 5 - -} {dx group5 group4 group3 vss group1 group0}] \
    [list $copy_b {ax bx vss}] \
    [list $copy_b {ax bx vss}] \
    [list {- - 5 4 5 3 5 4 5 D - 1 D 5 4 5 3 5 4 5 - -} {dx group5 group4 group3 vss group1}] \
    [list $diode  {dx group5 group4 group3 vss group2}] \
    [list $copy_a {ax bx vss}]]

set unit_nets [dict create A {xoa vss ax} B {xob vss bx} D {xd vss dx} \
    5 {xg5 group5 dx} 4 {xg4 group4 dx} 3 {xg3 group3 dx} \
    2 {xg2 group2 dx} 1 {xg1 group1 dx} 0 {xg0 group0 dx}]

for {set c 0} {$c < $columns} {incr c} { set column_x($c) [expr {$x_first + $c * $pitch}] }
set x_last $column_x([expr {$columns - 1}])

# trunks, inner to outer
set left_trunks  {diff dx ax bx}
set right_trunks {group5 group4 group3 group2 group1 group0}
foreach net $left_trunks index {0 1 2 3} {
    dict set trunk $net [expr {$x_first - $half_length - 0.65 - $index * $track_step}]
}
foreach net $right_trunks index {0 1 2 3 4 5} {
    dict set trunk $net [expr {$x_last + $half_length + 0.65 + $index * $track_step}]
}
set ring_left  [expr {[dict get $trunk bx] - 1.0}]
set ring_right [expr {[dict get $trunk group0] + 1.0}]

# switch row and its buses
set y_vss      1.0
set y_vdd      8.5
set bus_order  {en_off mag5 sign_on mag4 mag3 mag2 mag1 mag0 group0 group1 group2 group3 group4 group5 diff}
set buses      [dict create]
foreach net $bus_order index [lsearch -all $bus_order *] {
    dict set buses $net [expr {$y_vdd + 1.2 + 0.8 * $index}]
}
set ring_bottom [expr {[dict get $buses diff] + 1.6}]

# ==== Units ========================================================

proc make_device {device w l} {
    set parameters [sky130::sky130_fd_pr__${device}_defaults]
    dict set parameters w     $w
    dict set parameters l     $l
    dict set parameters nf    1
    dict set parameters guard 0
    return [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$parameters]
}

# The generated cell is centred on its origin.
proc put {cell name x y} {
    getcell $cell child 0 0 parent [iu $x] [iu $y]
    identify $name
    select clear
}

set cascode_w    4.5
set cascode_half [expr {$cascode_w / 2.0}]
set unit_cell    [make_device nfet_01v8     $unit_w $unit_l]
set cascode_cell [make_device nfet_01v8_lvt $cascode_w 0.5]

# p-tap strip across the ring, tied to it in li
proc tap_row {y} {
    global ring_left ring_right
    set x [expr {($ring_left + $ring_right) / 2.0}]
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    sky130::draw_contact [expr {$ring_right - $ring_left}] 0 0 0.08 0.17 psd psc li horz
}

# A dummy is one m1 block over both strips and the lower gate pad.
proc dummy_block {x y half} {
    rect metal1 [expr {$x - $half - 0.115}] [expr {$y - 0.6}] [expr {$x + $half + 0.115}] [expr {$y + 0.21}]
}

# ==== Array ========================================================
# Row centres follow from the track count of the row below.

set y [expr {$ring_bottom + 1.6}]
set dummy_rows [list $y]
set y [expr {$y + 2.2}]
set count [dict create]
set row_y {}

foreach row $rows {
    lassign $row pattern tracks
    lappend row_y $y
    set track_y [dict create]
    foreach net $tracks index [lsearch -all $tracks *] {
        dict set track_y $net [expr {$y + $track_start + $index * $track_step}]
    }
    set spans [dict create]
    set active {}

    for {set c 0} {$c < $columns} {incr c} {
        set code [lindex $pattern $c]
        set x $column_x($c)
        if {$code eq "-"} {
            dict incr count dummy
            put $unit_cell "dummy_[dict get $count dummy]" $x $y
            dummy_block $x $y $half_length
            continue
        }
        lassign [dict get $unit_nets $code] prefix source drain
        dict incr count $prefix
        put $unit_cell "${prefix}_[dict get $count $prefix]" $x $y
        lappend active $c
        foreach net [list $source $drain] strip [list [expr {$x - $half_length}] [expr {$x + $half_length}]] {
            set top [dict get $track_y $net]
            via1 $strip $y
            vwire metal2 $strip $y $top 0.32
            via2 $strip $top
            set spans [span_add $spans $net $strip]
        }
    }

    # end dummies to the ring, through every dummy beside them
    set first [lindex $active 0]
    set last  [lindex $active end]
    if {$first > 0} {
        rect metal1 $ring_left [expr {$y - 0.6}] \
            [expr {$column_x([expr {$first - 1}]) + $half_length + 0.115}] [expr {$y + 0.21}]
    }
    if {$last < $columns - 1} {
        rect metal1 [expr {$column_x([expr {$last + 1}]) - $half_length - 0.115}] [expr {$y - 0.6}] \
            $ring_right [expr {$y + 0.21}]
    }

    # A dummy inside the row takes vss from the track, and the gate bar
    # steps over it in m2.
    set gate_y [expr {$y - 0.485}]
    set bar_start [expr {$column_x($first) - 2.0}]
    for {set c $first} {$c <= $last} {incr c} {
        if {[lindex $pattern $c] ne "-"} { continue }
        set x $column_x($c)
        via1 $x [expr {$y + 0.05}]
        vwire metal2 $x [expr {$y + 0.05}] [dict get $track_y vss] 0.32
        via2 $x [dict get $track_y vss]
        hwire metal1 $bar_start [expr {$x - 3.6}] $gate_y 0.23
        via1 [expr {$x - 3.6}] $gate_y
        via1 [expr {$x + 3.6}] $gate_y
        hwire metal2 [expr {$x - 3.6}] [expr {$x + 3.6}] $gate_y 0.32
        set bar_start [expr {$x + 3.6}]
    }
    hwire metal1 $bar_start [expr {$column_x($last) + 2.0}] $gate_y 0.23

    # gate bar to the diff trunk
    set x_via [expr {$column_x($first) - 1.5}]
    via1 $x_via $gate_y
    hwire metal2 [dict get $trunk diff] $x_via $gate_y 0.32

    # vss track onto the ring
    via1 $ring_right [dict get $track_y vss]
    via2 $ring_right [dict get $track_y vss]
    lassign [dict get $spans vss] low high
    dict set spans vss [list $low $ring_right]

    # tracks, out to their trunks
    dict for {net span} $spans {
        lassign $span low high
        if {[dict exists $trunk $net]} {
            set x_trunk [dict get $trunk $net]
            set low  [expr {min($low, $x_trunk)}]
            set high [expr {max($high, $x_trunk)}]
            via2 $x_trunk [dict get $track_y $net]
            dict lappend trunk_rows $net [dict get $track_y $net]
        }
        hwire metal3 [expr {$low - 0.17}] [expr {$high + 0.17}] [dict get $track_y $net] 0.34
    }

    set y [expr {[dict get $track_y [lindex $tracks end]] + 1.0}]

    # A tap strip across the middle keeps every unit within 15 um of a
    # tap (LU.2). The gap beside it, free of tracks, takes the diff pin.
    if {[llength $row_y] == [llength $rows] / 2} {
        tap_row [expr {$y + 0.1}]
        set y_diff_pin [expr {$y + 0.1}]
        set y [expr {$y + 1.2}]
    }
}

# dummy row above, then the top of the array
set y [expr {$y + 0.8}]
lappend dummy_rows $y
foreach y_dummy $dummy_rows {
    for {set c 0} {$c < $columns} {incr c} {
        dict incr count dummy
        put $unit_cell "dummy_[dict get $count dummy]" $column_x($c) $y_dummy
    }
    rect metal1 $ring_left [expr {$y_dummy - 0.6}] $ring_right [expr {$y_dummy + 0.21}]
}

# ==== Cascode row ==================================================
# Four 4.5 um quarters for each cascode, A D B B D A twice between two
# dummies. Sources drop to the ax, dx and bx tracks below the row,
# drains rise to out_a, out_b and diff above it. The gate bar runs
# along the lower pads and reaches the diff trunk in m3.

set cascode_pattern {- A D B B D A A D B B D A -}
set cascode_nets [dict create A {xoac ax out_a} D {xdc dx diff} B {xobc bx out_b} - {cascode_dummy vss vss}]
set cascode_pitch 2.0
set cascode_count [llength $cascode_pattern]
set x_centre [expr {($column_x(0) + $x_last) / 2.0}]
tap_row [expr {$y + 1.1}]
set y_below [expr {$y + 2.2}]
set below_y [dict create]
foreach net {vss bx dx ax} index {0 1 2 3} {
    dict set below_y $net [expr {$y_below + $index * $track_step}]
}
set y_cascode [expr {[dict get $below_y ax] + 0.6 + $cascode_half + 0.4}]
set above_y [dict create]
foreach net {diff out_b out_a} index {0 1 2} {
    dict set above_y $net [expr {$y_cascode + $cascode_half + 1.0 + $index * $track_step}]
}

set spans_below [dict create]
set spans_above [dict create]
for {set i 0} {$i < $cascode_count} {incr i} {
    set code [lindex $cascode_pattern $i]
    set x [expr {$x_centre + ($i - ($cascode_count - 1) / 2.0) * $cascode_pitch}]
    lassign [dict get $cascode_nets $code] prefix source drain
    dict incr count $prefix
    put $cascode_cell "${prefix}_[dict get $count $prefix]" $x $y_cascode
    if {$code eq "-"} {
        rect metal1 [expr {$x - 0.51}] [expr {$y_cascode - $cascode_half - 0.39}] \
            [expr {$x + 0.51}] [expr {$y_cascode + $cascode_half}]
        set strips [list [list $x vss below]]
    } else {
        set strips [list [list [expr {$x - 0.395}] $source below] [list [expr {$x + 0.395}] $drain above]]
    }
    foreach strip $strips {
        lassign $strip sx net side
        if {$side eq "below"} {
            set from [expr {$y_cascode - $cascode_half + 0.2}]
            set to [dict get $below_y $net]
            dict lappend spans_below $net $sx
        } else {
            set from [expr {$y_cascode + $cascode_half - 0.2}]
            set to [dict get $above_y $net]
            dict lappend spans_above $net $sx
        }
        via1 $sx $from
        vwire metal2 $sx $from $to 0.32
        via2 $sx $to
    }
}

# gate bar, m3 to the diff trunk
set x_cascode_first [expr {$x_centre - ($cascode_count - 3) / 2.0 * $cascode_pitch}]
set x_cascode_last  [expr {$x_centre + ($cascode_count - 3) / 2.0 * $cascode_pitch}]
set y_gate [expr {$y_cascode - $cascode_half - 0.275}]
hwire metal1 [expr {$x_cascode_first - 0.23}] [expr {$x_cascode_last + 0.23}] $y_gate 0.23
set x_via [expr {$x_cascode_first + 0.9}]
via1 $x_via $y_gate
via2 $x_via $y_gate
hwire metal3 [dict get $trunk diff] $x_via $y_gate 0.34
via2 [dict get $trunk diff] $y_gate

# tracks; ax, dx, bx and diff to their trunks, vss onto the ring
foreach {side spans track_of} [list below $spans_below $below_y above $spans_above $above_y] {
    dict for {net xs} $spans {
        set low  [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        set y_track [dict get $track_of $net]
        if {[dict exists $trunk $net]} {
            set low [dict get $trunk $net]
            via2 $low $y_track
            dict lappend trunk_rows $net $y_track
        } elseif {$net eq "vss"} {
            set high $ring_right
            via1 $high $y_track
            via2 $high $y_track
        }
        hwire metal3 [expr {$low - 0.17}] [expr {$high + 0.17}] $y_track 0.34
    }
}
set ring_top [expr {[dict get $above_y out_a] + 1.2}]

# ==== Switch row ===================================================
# Switches scale with their groups. The inverter's pfet leads the row
# under its own well.

set x_row [expr {$x_first + 2.0}]
set switch_spans [small_row $x_row $y_vss $y_vdd {
    {xinvp pfet_01v8 p 0.42 0.5 vdd sign_on mag5}
    {xinvn nfet_01v8 n 0.42 0.5 vss sign_on mag5}
    {xsw5  nfet_01v8 n 4    0.5 vss group5  sign_on}
    {xsw4  nfet_01v8 n 2    0.5 vss group4  mag4}
    {xsw3  nfet_01v8 n 1    0.5 vss group3  mag3}
    {xsw2  nfet_01v8 n 0.5  0.5 vss group2  mag2}
    {xsw1  nfet_01v8 n 0.42 1   vss group1  mag1}
    {xsw0  nfet_01v8 n 0.42 2   vss group0  mag0}
    {xcn   nfet_01v8 n 1    1   vss diff    en_off}
} $buses]
set x_row_end 0
dict for {net span} $switch_spans { set x_row_end [expr {max($x_row_end, [lindex $span 1] + 1.0)}] }

# rails, vdd out to the right edge, vss to the ring
set x_edge [expr {$ring_right + 1.5}]
hwire metal1 [expr {$x_row - 0.55}] $x_edge $y_vdd 0.3
hwire metal1 $ring_left $ring_right $y_vss 0.3
vwire metal1 [expr {$ring_left + 2.0}] $y_vss $ring_bottom 0.3

# buses to the trunks and to the right edge
foreach net $right_trunks {
    set x_trunk [dict get $trunk $net]
    hwire metal3 [lindex [dict get $switch_spans $net] 0] [expr {$x_trunk + 0.2}] [dict get $buses $net] 0.4
    via2 $x_trunk [dict get $buses $net]
    dict lappend trunk_rows $net [dict get $buses $net]
}
set x_diff [dict get $trunk diff]
hwire metal3 [expr {$x_diff - 0.2}] [lindex [dict get $switch_spans diff] 1] [dict get $buses diff] 0.4
via2 $x_diff [dict get $buses diff]
dict lappend trunk_rows diff [dict get $buses diff]

foreach net {en_off mag5 mag4 mag3 mag2 mag1 mag0} {
    hwire metal3 [lindex [dict get $switch_spans $net] 0] $x_edge [dict get $buses $net] 0.4
}

# ==== Trunks =======================================================

dict for {net ys} $trunk_rows {
    vwire metal2 [dict get $trunk $net] [expr {[tcl::mathfunc::min {*}$ys] - 0.19}] \
        [expr {[tcl::mathfunc::max {*}$ys] + 0.19}] 0.3
}

# ==== Tap ring =====================================================

tap_ring p $ring_left $ring_bottom $ring_right $ring_top

# ==== Ports ========================================================

port_label vdd    metal1 [expr {$x_edge - 0.2}] $y_vdd 1
port_label vss    metal1 [expr {$x_row_end - 0.3}] $y_vss 2
port_label en_off metal3 [expr {$x_edge - 0.2}] [dict get $buses en_off] 3
port_label diff   metal2 $x_diff $y_diff_pin 4
port_label out_a  metal3 [lindex [dict get $spans_above out_a] 0] [dict get $above_y out_a] 5
port_label out_b  metal3 [lindex [dict get $spans_above out_b] 0] [dict get $above_y out_b] 6
foreach net {mag5 mag4 mag3 mag2 mag1 mag0} index {7 8 9 10 11 12} {
    port_label $net metal3 [expr {$x_edge - 0.2}] [dict get $buses $net] $index
}

# ==== Output =======================================================

select top cell
drc style drc(full)
drc check
drc catchup
puts "output_bank.tcl: [drc list count total] Magic DRC errors"
lassign [box values] x0 y0 x1 y1
puts "output_bank.tcl: outline [expr {$x0 / 200.0}] [expr {$y0 / 200.0}] [expr {$x1 / 200.0}] [expr {$y1 / 200.0}]"

writeall force
gds write output_bank
quit -noprompt
