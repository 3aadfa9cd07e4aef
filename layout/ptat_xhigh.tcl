# ------------------------------------------------------------------
# ptat_xhigh.tcl  Layout of PTAT core B on res_xhigh_po
# ------------------------------------------------------------------

source layout/core.tcl
cd build/layout
file delete -force ptat_xhigh.mag
load ptat_xhigh
catch {cellname delete "(UNNAMED)"}
units internal
snap internal

# ==== Floor plan ===================================================
# Resistor array lying along the bottom, the trunk channel (m3) on the
# left, the pfet mirror block above the nfet pair block, start-up and
# clamps between the pair block and the resistor.

set x_vr      14
set x_ng      17
set x_pg      20
set ring_left 26

# pfet block
set y_upper   180
set y_lower   168.5
set x_unit0   36
set unit_step 9.5
set x_dummy_l 29.5
set x_dummy_r 90
set p_right   93.5
set p_bottom  161
set p_top     187.5
set x_x2      96
set x_x1      98

# nfet block
set n_bottom  130

# start-up rows under the pair block, their upper buses from y_bus; the
# vdd riser right of the rows
set y_bus     121
set x_vdd     165

# ==== Resistor =====================================================

lassign [resistor_array rarray res_xhigh_po_0p35 145 76 108 1] x_rtop y_rtop r_ring

# ==== Pfet mirror ==================================================
# Units of 6 fingers, diode (A) and M1 branch (B) in turn, cascode
# halves in the row below in the same order.

set upper_buses {vdd -3.75 x2 -1.25 x1 1.25}
set lower_buses {pg 4.0 ng 2.4 x2 -0.8 x1 -2.4}
set upper_units [list [list pud0 $x_dummy_l dummy] [list pud1 $x_dummy_r dummy]]
set lower_units [list [list pld0 $x_dummy_l dummy] [list pld1 $x_dummy_r dummy]]
foreach {group source drain} {0 x2 pg 1 x1 ng} {
    for {set k 0} {$k < 3} {incr k} {
        set index [expr {2 * $k + $group}]
        set x [expr {$x_unit0 + $unit_step * $index}]
        set nets_upper {}
        set nets_lower {}
        for {set s 0} {$s <= 6} {incr s} {
            lappend nets_upper [expr {$s % 2 ? $source : "vdd"}]
            lappend nets_lower [expr {$s % 2 ? $drain : $source}]
        }
        lappend upper_units [list pu$index $x $nets_upper]
        lappend lower_units [list pl$index $x $nets_lower]
    }
}
mos_row pfet_01v8 p 10 1   $y_upper $upper_units $upper_buses
mos_row pfet_01v8 p 10 0.5 $y_lower $lower_units $lower_buses
tap_ring n $ring_left $p_bottom $p_right $p_top

set x_last [expr {$x_unit0 + 5 * $unit_step}]
hwire metal2 $ring_left $x_vdd [expr {$y_upper - 3.75}] 0.5
via1 $ring_left [expr {$y_upper - 3.75}]
foreach {net x_end} [list x2 $x_x2 x1 $x_x1] {
    set y_top [expr {$y_upper + [dict get $upper_buses $net]}]
    set y_bot [expr {$y_lower + [dict get $lower_buses $net]}]
    hwire metal2 [expr {$x_unit0 - 4.5}] $x_end $y_top 0.5
    hwire metal2 [expr {$x_unit0 - 4.5}] $x_end $y_bot 0.5
    vwire metal3 $x_end $y_top $y_bot 0.4
    via2 $x_end $y_top
    via2 $x_end $y_bot
}
foreach {net x_start} [list pg $x_pg ng $x_ng] {
    hwire metal2 $x_start [expr {$x_last + 3}] [expr {$y_lower + [dict get $lower_buses $net]}] 0.5
}

# gate band, pg
set band_low  [expr {$y_lower + 5.205}]
set band_high [expr {$y_upper - 5.205}]
rect metal1 [expr {$x_unit0 - 3.705}] $band_low [expr {$x_last + 3.705}] $band_high
foreach index {0 2 4} {
    set x [expr {$x_unit0 + $unit_step * $index + $unit_step / 2.0}]
    set y [expr {($band_low + $band_high) / 2.0}]
    via1 $x $y
    vwire metal2 $x $y [expr {$y_lower + 4.0}] 0.3
}

# dummies to the ring
hwire metal1 $ring_left [expr {$x_dummy_l - 0.53}] $y_upper 0.4
hwire metal1 $ring_left [expr {$x_dummy_l - 0.28}] $y_lower 0.4
hwire metal1 [expr {$x_dummy_r + 0.53}] $p_right $y_upper 0.4
hwire metal1 [expr {$x_dummy_r + 0.28}] $p_right $y_lower 0.4

# ==== Core pair and copy ===========================================
# Common-centroid array, M1 and its copy in the middle column either
# side of the centre, the eight K units around them, cascode halves in
# the same pattern beside it.

lassign [core_pair $ring_left $n_bottom {{K K C K K} {K K M K K}} 4 8 \
    [dict create x_vr $x_vr x_ng $x_ng x_pg $x_pg]] n_right n_top snk_label

# ==== Start-up and clamps ==========================================

lassign [startup_row $y_bus [dict create x_vr $x_vr x_ng $x_ng x_pg $x_pg] $ring_left \
    2 2 "" snk en_on] y_vdd startup_buses spans x_row_end x_en_on x_en_off

# hold switch up and across to the end of the snk bus
lassign $snk_label x_snk y_snk
set x_hold [lindex [dict get $spans snk] 0]
vwire metal3 $x_hold [dict get $startup_buses snk] $y_snk 0.4
via2 $x_hold $y_snk
hwire metal2 $x_snk $x_hold $y_snk 0.4

# rails to the ring and up to the pfet block's vdd bus
vwire metal1 $ring_left $r_ring [expr {$n_bottom + 0.1}] 0.3
hwire metal1 $x_row_end $x_vdd $y_vdd 0.3
via1 $x_vdd $y_vdd
vwire metal2 $x_vdd $y_vdd [expr {$y_vdd + 0.9}] 0.32
via2 $x_vdd [expr {$y_vdd + 0.9}]
vwire metal3 $x_vdd [expr {$y_vdd + 0.9}] [expr {$y_upper - 3.75}] 0.4
via2 $x_vdd [expr {$y_upper - 3.75}]

# ==== Trunks =======================================================

hwire metal2 $x_rtop $x_vr $y_rtop 0.4
via2 $x_vr $y_rtop
vwire metal3 $x_vr $y_rtop $n_top 0.6

vwire metal3 $x_ng [dict get $startup_buses ng] [expr {$y_lower + 2.4}] 0.6
via2 $x_ng [expr {$y_lower + 2.4}]

vwire metal3 $x_pg [dict get $startup_buses pg] [expr {$y_lower + 4.0}] 0.6
via2 $x_pg [expr {$y_lower + 4.0}]

# ==== Ports ========================================================

port_label vdd    metal1 $ring_left 185 1
port_label vss    metal1 $ring_left 150 2
port_label en_on  metal3 $x_en_on [dict get $startup_buses en_on] 3
port_label en_off metal3 [expr {$x_en_off - 0.2}] [dict get $startup_buses en_off] 4
port_label snk    metal2 {*}$snk_label 5

select top cell
writeall force
gds write ptat_xhigh
quit -noprompt
