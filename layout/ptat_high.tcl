# ------------------------------------------------------------------
# ptat_high.tcl  Layout of PTAT core A on res_high_po
# ------------------------------------------------------------------

source layout/core.tcl
cd build/layout
file delete -force ptat_high.mag
load ptat_high
catch {cellname delete "(UNNAMED)"}
units internal
snap internal

# ==== Floor plan ===================================================
# Resistor array lying along the bottom, the trunk channel (m3) on the
# left, the nfet pair block with the start-up and clamps under it, the
# pfet mirror block to its right and the trim switches right of that.

set x_vr      14
set x_ng      17
set x_pg      20
set ring_left 26

# nfet block
set n_bottom  130

# pfet block
set p_left    131.5
set y_upper   149
set y_lower   137.5
set x_unit0   142.5
set unit_step 12
set x_dummy_l 135
set x_dummy_r 336.5
set p_right   340
set p_bottom  130
set p_top     156.5
set x_x2      343
set x_x1      345
set x_xc      347

# trim switch row right of the x1, x2 and xc ties, its src riser and the
# pin ends of the trim word
set x_switch     350
set y_switch     132
set y_switch_vdd 170.3
set x_src_rise   341.2
set x_pins       441.2

# start-up rows under the pair block, their upper buses from y_bus; the
# difference node's MIM right of the rows, clear of the macro's en_off
# riser in m4 at x = 184
set y_bus     121
set x_cap     207

# ==== Resistor =====================================================

lassign [resistor_array rarray res_high_po_0p35 437 222 108 1] x_rtop y_rtop r_ring

# ==== Pfet mirror and copy =========================================
# Units of 8 fingers, diode (A), M1 branch (B) and copy (C) in turn,
# cascode halves in the row below in the same order. The last copy unit
# is the sign group of the weight trim, and the groups of 4, 2, 1 and
# half a finger follow it before the right dummy, each with its cascode
# fingers below it. Every group has its own cascode node (xc4..xc0) and
# drain (drain4..drain0), on short m2 buses of their own.

set upper_buses {vdd -3.75 x2 -1.25 x1 1.25 xc 3.75}
set lower_buses {pg 4.0 ng 2.4 src 0.8 x2 -0.8 x1 -2.4 xc -4.0}
foreach bit {4 3 2 1 0} {
    dict set upper_buses xc$bit 0
    dict set lower_buses xc$bit -3.2
    dict set lower_buses drain$bit 0
}
set upper_units [list [list pud0 $x_dummy_l dummy] [list pud1 $x_dummy_r dummy]]
set lower_units [list [list pld0 $x_dummy_l dummy] [list pld1 $x_dummy_r dummy]]
foreach {group source drain} {0 x2 pg 1 x1 ng 2 xc src} {
    for {set k 0} {$k < 5} {incr k} {
        set index [expr {3 * $k + $group}]
        # the last copy unit is the sign group, drawn with the trim groups
        if {$index == 14} { continue }
        set x [expr {$x_unit0 + $unit_step * $index}]
        set nets_upper {}
        set nets_lower {}
        for {set s 0} {$s <= 8} {incr s} {
            lappend nets_upper [expr {$s % 2 ? $source : "vdd"}]
            lappend nets_lower [expr {$s % 2 ? $drain : $source}]
        }
        lappend upper_units [list pu$index $x $nets_upper]
        lappend lower_units [list pl$index $x $nets_lower]
    }
}

# trim groups from the sign group on, strips 1.68 apart as between the
# units; the half finger is two fingers in series in each row
set x_last [expr {$x_unit0 + 14 * $unit_step}]
set x_edge [expr {$x_last - 4 * 1.29 - 1.68}]
set trim_groups [dict create]
foreach {bit fingers} {4 8 3 4 2 2 1 1 0 2} {
    set x [expr {$x_edge + 1.68 + $fingers * 1.29 / 2.0}]
    set x_edge [expr {$x + $fingers * 1.29 / 2.0}]
    if {$bit == 0} {
        set nets_upper {vdd half_u xc0}
        set nets_lower {xc0 half_l drain0}
    } else {
        set nets_upper {}
        set nets_lower {}
        for {set s 0} {$s <= $fingers} {incr s} {
            lappend nets_upper [expr {$s % 2 ? "xc$bit" : "vdd"}]
            lappend nets_lower [expr {$s % 2 ? "drain$bit" : "xc$bit"}]
        }
    }
    lappend upper_units [list tu$bit $x $nets_upper]
    lappend lower_units [list tl$bit $x $nets_lower]
    dict set trim_groups $bit [list $x $fingers]
}

mos_row pfet_01v8 p 10 1   $y_upper $upper_units $upper_buses
mos_row pfet_01v8 p 10 0.5 $y_lower $lower_units $lower_buses
tap_ring n $p_left $p_bottom $p_right $p_top

hwire metal2 $p_left [expr {$x_edge + 1.0}] [expr {$y_upper - 3.75}] 0.5
via1 $p_left [expr {$y_upper - 3.75}]
foreach {net x_end} [list x2 $x_x2 x1 $x_x1 xc $x_xc] {
    set y_top [expr {$y_upper + [dict get $upper_buses $net]}]
    set y_bot [expr {$y_lower + [dict get $lower_buses $net]}]
    hwire metal2 [expr {$x_unit0 - 5.5}] $x_end $y_top 0.5
    hwire metal2 [expr {$x_unit0 - 5.5}] $x_end $y_bot 0.5
    vwire metal3 $x_end $y_top $y_bot 0.4
    via2 $x_end $y_top
    via2 $x_end $y_bot
}
foreach {net x_start x_stop} [list pg [expr {$p_left - 2}] [expr {$x_last + 3.5}] \
        ng [expr {$p_left - 4}] [expr {$x_last + 3.5}] src [expr {$x_unit0 - 5.5}] [expr {$p_right + 1.5}]] {
    hwire metal2 $x_start $x_stop [expr {$y_lower + [dict get $lower_buses $net]}] 0.5
}

# gate band, pg, over every unit and trim group
set band_low  [expr {$y_lower + 5.205}]
set band_high [expr {$y_upper - 5.205}]
rect metal1 [expr {$x_unit0 - 4.995}] $band_low [expr {$x_edge - 1.29 / 2.0 + 0.48}] $band_high
foreach index {0 4 9 12} {
    set x [expr {$x_unit0 + $unit_step * $index + $unit_step / 2.0}]
    set y [expr {($band_low + $band_high) / 2.0}]
    via1 $x $y
    vwire metal2 $x $y [expr {$y_lower + 4.0}] 0.3
}

# Each group's strips meet on m2 pieces across the group alone. Its
# cascode node joins the two rows in m3 over its leftmost lower strip,
# and its drain rises in m3 from its rightmost drain strip to its bus
# over the switch row. The buses step up from right to left, so no riser
# crosses another group's bus.
set switch_buses [dict create src 153.5 drain0 154.5 drain1 155.5 drain2 156.5 \
    drain3 157.5 drain4 158.5 tc4_n 159.5 tc4 161.3 tc3 162.3 tc2 163.3 tc1 164.3 tc0 165.3]
set drain_risers [dict create]
dict for {bit placement} $trim_groups {
    lassign $placement x fingers
    set x_left  [strip_x $x 0.5 $fingers 0]
    set x_right [strip_x $x 0.5 $fingers $fingers]
    set x_drain [expr {$bit == 0 || $fingers % 2 ? $x_right : [strip_x $x 0.5 $fingers [expr {$fingers - 1}]]}]
    foreach y [list [expr {$y_lower - 3.2}] $y_lower] {
        hwire metal2 [expr {$x_left - 0.2}] [expr {$x_right + 0.2}] $y 0.5
    }
    hwire metal2 [expr {[strip_x $x 1 $fingers 0] - 0.2}] [expr {[strip_x $x 1 $fingers $fingers] + 0.2}] $y_upper 0.5
    via2 $x_left [expr {$y_lower - 3.2}]
    via2 $x_left $y_upper
    vwire metal3 $x_left [expr {$y_lower - 3.2}] $y_upper 0.4
    via2 $x_drain $y_lower
    vwire metal3 $x_drain $y_lower [dict get $switch_buses drain$bit] 0.4
    dict set drain_risers $bit $x_drain
}

# dummies to the ring
hwire metal1 $p_left [expr {$x_dummy_l - 0.53}] $y_upper 0.4
hwire metal1 $p_left [expr {$x_dummy_l - 0.28}] $y_lower 0.4
hwire metal1 [expr {$x_dummy_r + 0.53}] $p_right $y_upper 0.4
hwire metal1 [expr {$x_dummy_r + 0.28}] $p_right $y_lower 0.4

# ==== Trim switches ================================================
# The sign bit's inverter, then each group's switch from its drain to src,
# its gate on the bit. The switches take src on their inner strips.

set switch_rows {
    {xip4 pfet_01v8 p 1     0.5 vdd    tc4_n tc4}
    {xin4 nfet_01v8 n 1     0.5 vss    tc4_n tc4}
    {xsw4 nfet_01v8 n 7.5   0.3 drain4 src   tc4_n {nf 8}}
    {xsw3 nfet_01v8 n 7.5   0.3 drain3 src   tc3   {nf 4}}
    {xsw2 nfet_01v8 n 3.75  0.3 drain2 src   tc2   {nf 4}}
    {xsw1 nfet_01v8 n 1.875 0.3 drain1 src   tc1   {nf 4}}
    {xsw0 nfet_01v8 n 1.875 0.3 drain0 src   tc0   {nf 4}}
}
set switch_spans [small_row $x_switch $y_switch $y_switch_vdd $switch_rows $switch_buses]
set x_switch_end 0
dict for {net span} $switch_spans { set x_switch_end [expr {max($x_switch_end, [lindex $span 1] + 1.0)}] }

# rails: vdd from the block's tap ring, vss down to the resistor's ring
vwire metal1 $p_right [expr {$p_top - 1.0}] $y_switch_vdd 0.3
hwire metal1 $p_right $x_switch_end $y_switch_vdd 0.3
hwire metal1 [expr {$x_switch - 0.55}] $x_switch_end $y_switch 0.3
vwire metal1 $x_switch_end $r_ring $y_switch 0.3

# group drains in from their risers over the block
dict for {bit x} $drain_risers {
    hwire metal3 [expr {$x - 0.2}] [lindex [dict get $switch_spans drain$bit] 0] [dict get $switch_buses drain$bit] 0.4
}

# src up from the end of the block's src bus, over the x1, x2 and xc ties
set y_src_bus [expr {$y_lower + 0.8}]
via2 $x_src_rise $y_src_bus
vwire metal3 $x_src_rise $y_src_bus [dict get $switch_buses src] 0.4
hwire metal3 [expr {$x_src_rise - 0.2}] [lindex [dict get $switch_spans src] 0] [dict get $switch_buses src] 0.4

# trim word out to the pins at the right edge
foreach bit {tc4 tc3 tc2 tc1 tc0} {
    hwire metal3 [lindex [dict get $switch_spans $bit] 1] $x_pins [dict get $switch_buses $bit] 0.4
}

# ==== Core pair ====================================================
# Common-centroid array, M1 in the middle of the eight K units, its
# cascode halves in the same pattern beside it.

lassign [core_pair $ring_left $n_bottom {{K K K} {K M K} {K K K}} 8 8 \
    [dict create x_vr $x_vr x_ng $x_ng x_pg $x_pg]] n_right n_top

# ==== Start-up and clamps ==========================================

lassign [startup_row $y_bus [dict create x_vr $x_vr x_ng $x_ng x_pg $x_pg] $ring_left \
    4 4 $x_cap src en_on] y_vdd startup_buses spans x_row_end x_en_on x_en_off

# rails to the rings, the MIM's top plate to src in m4
vwire metal1 $p_left $y_vdd [expr {$p_bottom + 0.1}] 0.3
vwire metal1 $ring_left $r_ring [expr {$n_bottom + 0.1}] 0.3
set x_plate [expr {$x_cap - 7}]
set y_src   [expr {$y_lower + 0.8}]
vwire metal4 $x_plate [expr {$y_bus + 6}] $y_src 0.6
vwire metal3 $x_plate [expr {$y_src - 0.35}] [expr {$y_src + 0.35}] 0.4
via2 $x_plate $y_src
via3 $x_plate $y_src

# hold switch up and across to the src bus of the pfet block
set x_hold [lindex [dict get $spans src] 0]
vwire metal3 $x_hold [dict get $startup_buses src] $y_src 0.4
via2 $x_hold $y_src
hwire metal2 $x_hold [expr {$x_unit0 - 5.5}] $y_src 0.5

# ==== Trunks =======================================================
# The pfet block reaches the trunks in m3 over the pair block.

hwire metal2 $x_rtop $x_vr $y_rtop 0.4
via2 $x_vr $y_rtop
vwire metal3 $x_vr $y_rtop $n_top 0.6

set y_pg [expr {$y_lower + 4.0}]
via2 [expr {$p_left - 2}] $y_pg
hwire metal3 $x_pg [expr {$p_left - 2}] $y_pg 0.4
vwire metal3 $x_pg [dict get $startup_buses pg] $n_top 0.6

set y_ng [expr {$y_lower + 2.4}]
via2 [expr {$p_left - 4}] $y_ng
hwire metal3 23 [expr {$p_left - 4}] $y_ng 0.4
via2 23 $y_ng
hwire metal2 $x_ng 23 $y_ng 0.4
via2 $x_ng $y_ng
vwire metal3 $x_ng [dict get $startup_buses ng] $n_top 0.6

# ==== Ports ========================================================

port_label vdd    metal1 $p_left 154 1
port_label vss    metal1 $ring_left 150 2
port_label en_on  metal3 $x_en_on [dict get $startup_buses en_on] 3
port_label en_off metal3 [expr {$x_en_off - 0.2}] [dict get $startup_buses en_off] 4
port_label src    metal2 [expr {$p_right + 1.2}] [expr {$y_lower + 0.8}] 5
set index 6
foreach bit {tc4 tc3 tc2 tc1 tc0} {
    port_label $bit metal3 [expr {$x_pins - 0.2}] [dict get $switch_buses $bit] $index
    incr index
}

select top cell
writeall force
gds write ptat_high
quit -noprompt
