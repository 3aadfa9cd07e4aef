# ----------------------------------------------------------------------------
# output_bank.tcl    Magic layout of the output bank
# ----------------------------------------------------------------------------
# Coordinates are Magic internal units of 5 nm (200 to the um).

# ==== Helpers ================================================================

proc paint_rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x y} {
    paint_rect via1 $x $y [expr {$x + 52}] [expr {$y + 52}]
}

# A via is wider than a device stripe, so its metal1 is stretched along the
# stripe to keep the one-sided overlap.
proc stripe_via {x y} {
    paint_rect metal1 $x [expr {$y - 10}] [expr {$x + 52}] [expr {$y + 62}]
    via1 $x $y
}

proc pin {name index layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Both gate contacts are kept, so every unit is symmetric about its origin.
proc nfet {w l} {
    set parameters [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set parameters w     $w
    dict set parameters l     $l
    dict set parameters nf    1
    dict set parameters guard 0
    return [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 {*}$parameters]
}

proc place {cell name x y} {
    getcell $cell child 0 0 parent $x $y
    identify $name
}

# Via columns on the left and right stripes of a unit, which lie 6 to 52
# beyond its half length.
proc left_column {x half} {
    return [expr {$x - $half - 55}]
}

proc right_column {x half} {
    return [expr {$x + $half + 3}]
}

# ==== Cell ===================================================================

load output_bank
catch {cellname delete "(UNNAMED)"}
units internal
snap internal

# w and l in um
set long_cell    [nfet 3 10]
set cascode_cell [nfet 9 1]
set clamp_cell   [nfet 1 1]

set long_half_length    1000
set long_half_width     300
set cascode_half_length 100
set cascode_half_width  900
set clamp_half_length   100

# ==== Floorplan ==============================================================
# Each output device and its cascode half is split into two parallel units,
# so the three devices share one centroid in each row.

set columns {dummy a d b b d a dummy}
set pitch   2200
set row_y   1800

set long_name    {a xoa  d xd  b xob  dummy long_dummy}
set cascode_name {a xoac d xdc b xobc dummy cascode_dummy}
set middle_net   {a ax    d dx   b bx}
set top_net      {a out_a d diff b out_b}

for {set i 0} {$i < [llength $columns]} {incr i} {
    lappend column_x [expr {round(($i - 3.5) * $pitch)}]
}
set first_x [lindex $column_x 0]
set last_x  [lindex $column_x end]

# tracks, bottom to top
set vss_bus       {-512 -452}
set low_gate_bar  {-392 -332}
set middle_bus    {ax {418 478} dx {538 598} bx {658 718}}
set high_gate_bar [list [expr {$row_y + 932}]  [expr {$row_y + 992}]]
set top_bus       [dict create \
    out_a         [list [expr {$row_y + 1052}] [expr {$row_y + 1112}]] \
    out_b         [list [expr {$row_y + 1172}] [expr {$row_y + 1232}]] \
    diff          [list [expr {$row_y + 1292}] [expr {$row_y + 1352}]]]

set strap_x     [expr {$last_x + $long_half_length + 252}]
set clamp_x     [expr {$strap_x + 264}]

set ring_left   [expr {$first_x - $long_half_length - 452}]
set ring_right  [expr {$clamp_x + 552}]
set ring_bottom -500
set ring_top    [expr {$row_y + 1452}]

# ==== Devices ================================================================

set count [dict create a 0 d 0 b 0 dummy 0]
foreach kind $columns x $column_x {
    dict incr count $kind
    set unit [dict get $count $kind]
    place $long_cell    "[dict get $long_name $kind]_$unit"    $x 0
    place $cascode_cell "[dict get $cascode_name $kind]_$unit" $x $row_y
}
place $clamp_cell xcn $clamp_x 0

# ==== Long row ===============================================================
# Sources go down to the vss bus, drains up to the middle buses. A dummy is
# one metal1 block from both stripes and the lower gate contact to vss.

foreach kind $columns x $column_x {
    if {$kind eq "dummy"} {
        paint_rect metal1 [expr {$x - $long_half_length - 52}] [lindex $vss_bus 0] \
            [expr {$x + $long_half_length + 52}] [expr {50 - $long_half_width}]
        continue
    }

    set source [left_column $x $long_half_length]
    stripe_via $source [expr {18 - $long_half_width}]
    via1 $source [expr {[lindex $vss_bus 0] + 4}]
    paint_rect metal2 $source [expr {[lindex $vss_bus 0] - 6}] \
        [expr {$source + 52}] [expr {80 - $long_half_width}]

    set drain [right_column $x $long_half_length]
    set track [dict get $middle_bus [dict get $middle_net $kind]]
    set top   [expr {[lindex $track 0] + 4}]
    stripe_via $drain [expr {$long_half_width - 70}]
    via1 $drain $top
    paint_rect metal2 $drain [expr {$long_half_width - 80}] [expr {$drain + 52}] [expr {$top + 62}]
}

# gates
set gate_left  [expr {[lindex $column_x 1] - $long_half_length + 4}]
set gate_right [expr {[lindex $column_x 6] + $long_half_length - 4}]
paint_rect metal1 $gate_left [lindex $low_gate_bar 0] $gate_right [lindex $low_gate_bar 1]

# ==== Cascode row ============================================================
# Sources go down to the middle buses, drains up to the top buses. A dummy
# is tied across its upper stripe ends and gate contact to the ring.

foreach kind $columns x $column_x {
    if {$kind eq "dummy"} {
        paint_rect metal1 [expr {$x - $cascode_half_length - 52}] [expr {$row_y + $cascode_half_width - 50}] \
            [expr {$x + $cascode_half_length + 52}] [expr {$row_y + 978}]
        if {$x < 0} {
            paint_rect metal1 [expr {$ring_left - 20}] [expr {$row_y + 918}] $x [expr {$row_y + 978}]
        } else {
            paint_rect metal1 $x [expr {$row_y + 918}] [expr {$ring_right + 20}] [expr {$row_y + 978}]
        }
        continue
    }

    set source [left_column $x $cascode_half_length]
    set track  [dict get $middle_bus [dict get $middle_net $kind]]
    set bottom [expr {[lindex $track 0] + 4}]
    stripe_via $source [expr {$row_y - $cascode_half_width + 18}]
    via1 $source $bottom
    paint_rect metal2 $source [expr {$bottom - 10}] \
        [expr {$source + 52}] [expr {$row_y - $cascode_half_width + 80}]

    set drain [right_column $x $cascode_half_length]
    set net   [dict get $top_net $kind]
    if {$net eq "diff"} {
        set top [expr {[lindex $high_gate_bar 0] + 4}]
    } else {
        set top [expr {[lindex [dict get $top_bus $net] 0] + 4}]
    }
    stripe_via $drain [expr {$row_y + $cascode_half_width - 70}]
    via1 $drain $top
    paint_rect metal2 $drain [expr {$row_y + $cascode_half_width - 80}] [expr {$drain + 52}] [expr {$top + 62}]
}

# gates, also the diode's drain
set gate_left  [expr {[lindex $column_x 1] - $cascode_half_length + 4}]
set gate_right [expr {[lindex $column_x 6] + $cascode_half_length - 4}]
paint_rect metal1 $gate_left [lindex $high_gate_bar 0] $gate_right [lindex $high_gate_bar 1]

# ==== Buses ==================================================================

paint_rect metal1 [expr {$ring_left - 46}] [lindex $vss_bus 0] [expr {$ring_right + 46}] [lindex $vss_bus 1]

dict for {net track} $middle_bus {
    set ends {}
    foreach kind $columns x $column_x {
        if {$kind ne "dummy" && [dict get $middle_net $kind] eq $net} {
            lappend ends [left_column $x $cascode_half_length] [expr {[right_column $x $long_half_length] + 52}]
        }
    }
    set ends [lsort -integer $ends]
    paint_rect metal1 [expr {[lindex $ends 0] - 40}] [lindex $track 0] \
        [expr {[lindex $ends end] + 40}] [lindex $track 1]
}

foreach net {out_a out_b} {
    set ends {}
    foreach kind $columns x $column_x {
        if {$kind ne "dummy" && [dict get $top_net $kind] eq $net} {
            set drain [right_column $x $cascode_half_length]
            lappend ends $drain [expr {$drain + 52}]
        }
    }
    set ends  [lsort -integer $ends]
    set track [dict get $top_bus $net]
    paint_rect metal1 [expr {[lindex $ends 0] - 40}] [lindex $track 0] \
        [expr {[lindex $ends end] + 40}] [lindex $track 1]
}

# ==== diff ===================================================================
# Both gate bars and the clamp drain meet on a strap right of the array.

set diff_track [dict get $top_bus diff]
paint_rect metal1 -40 [lindex $diff_track 0] [expr {$strap_x + 62}] [lindex $diff_track 1]

# cascode gate bar up to the diff bus
via1 -26 [expr {[lindex $high_gate_bar 0] + 4}]
via1 -26 [expr {[lindex $diff_track 0] + 4}]
paint_rect metal2 -26 [expr {[lindex $high_gate_bar 0] - 6}] 26 [expr {[lindex $diff_track 1] + 6}]

# long gate bar, over the dummy, to the strap
set jog_x [expr {[lindex $column_x 6] + 800}]
via1 $jog_x [expr {[lindex $low_gate_bar 0] + 4}]
paint_rect metal2 [expr {$jog_x - 10}] [expr {[lindex $low_gate_bar 0] + 4}] \
    [expr {$strap_x + 52}] [expr {[lindex $low_gate_bar 1] - 4}]

# strap
via1 $strap_x [expr {[lindex $diff_track 0] + 4}]
paint_rect metal2 $strap_x [expr {[lindex $low_gate_bar 0] + 4}] \
    [expr {$strap_x + 52}] [expr {[lindex $diff_track 1] + 6}]

# ==== Clamp ==================================================================

# drain to the strap
paint_rect metal1 [expr {$strap_x - 10}] -30 [expr {$clamp_x - $clamp_half_length - 6}] 30
via1 $strap_x -26

# source to the ring
paint_rect metal1 [expr {$clamp_x + $clamp_half_length + 6}] -30 [expr {$ring_right + 20}] 30

# gate contact, widened for the en_off pin
paint_rect metal1 [expr {$clamp_x - $clamp_half_length + 4}] 132 [expr {$clamp_x + $clamp_half_length - 4}] 278

# ==== Tap ring ===============================================================
# Layers from the inner edge outwards: metal1 with mcon, then the p+ tap
# with its contacts. Contact strips stop short of the corners, where neither
# direction would give them their one-sided overlap.

proc ring {layer inner outer {corners 1}} {
    global ring_left ring_right ring_bottom ring_top
    set left   [expr {$ring_left - $outer}]
    set right  [expr {$ring_right + $outer}]
    set bottom [expr {$ring_bottom - $outer}]
    set top    [expr {$ring_top + $outer}]
    if {$corners} {
        set low  $bottom
        set high $top
        set west $left
        set east $right
    } else {
        set low  $ring_bottom
        set high $ring_top
        set west [expr {$ring_left + 40}]
        set east [expr {$ring_right - 40}]
    }
    paint_rect $layer $left $low [expr {$ring_left - $inner}] $high
    paint_rect $layer [expr {$ring_right + $inner}] $low $right $high
    paint_rect $layer $west $bottom $east [expr {$ring_bottom - $inner}]
    paint_rect $layer $west [expr {$ring_top + $inner}] $east $top
}

ring psubdiff      62 120
ring locali         6 114
ring psubdiffcont  74 108 0
ring metal1         0  46
ring viali          6  40 0

# ==== Ports ==================================================================

set out_a_x [right_column [lindex $column_x 1] $cascode_half_length]
set out_b_x [right_column [lindex $column_x 3] $cascode_half_length]
set out_a_track [dict get $top_bus out_a]
set out_b_track [dict get $top_bus out_b]

pin vss    1 metal1 [expr {$ring_left + 200}] [lindex $vss_bus 0] \
    [expr {$ring_left + 400}] [lindex $vss_bus 1]
pin en_off 2 metal1 [expr {$clamp_x - $clamp_half_length + 4}] 132 \
    [expr {$clamp_x + $clamp_half_length - 4}] 278
pin diff   3 metal2 $strap_x 0 [expr {$strap_x + 52}] 1000
pin out_a  4 metal1 $out_a_x [lindex $out_a_track 0] [expr {$out_a_x + 200}] [lindex $out_a_track 1]
pin out_b  5 metal1 $out_b_x [lindex $out_b_track 0] [expr {$out_b_x + 200}] [lindex $out_b_track 1]

# ==== Output =================================================================

select top cell
drc style drc(full)
drc check
drc catchup
puts "output_bank.tcl: [drc list count total] Magic DRC errors"

file mkdir build/layout
cd build/layout
writeall force
gds write output_bank
quit -noprompt
