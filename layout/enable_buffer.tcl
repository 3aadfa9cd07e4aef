# ------------------------------------------------------------------
# enable_buffer.tcl  Layout of the enable inverters
# ------------------------------------------------------------------

source layout/core.tcl
cd build/layout
file delete -force enable_buffer.mag
load enable_buffer
catch {cellname delete "(UNNAMED)"}
units internal
snap internal

# ==== Floor plan ===================================================
# One row between a vss rail and a vdd rail, pfets first under one
# well, each device in its own tap ring, buses in m3 above the row.

set x_start 1.0
set y_vss   1.0
set y_vdd   8.5
set buses   [dict create en 10.5 en_off 11.5 en_on 12.5]

# ==== Devices ======================================================

set spans [small_row $x_start $y_vss $y_vdd {
    {xp1 pfet_01v8 p 4 1 vdd en_off en}
    {xp2a pfet_01v8 p 4 1 vdd en_on  en_off}
    {xp2b pfet_01v8 p 4 1 vdd en_on  en_off}
    {xn1 nfet_01v8 n 1 2 vss en_off en}
    {xn2 nfet_01v8 n 1 2 vss en_on  en_off}
} $buses]
set x_end 0
dict for {net span} $spans { set x_end [expr {max($x_end, [lindex $span 1] + 1.0)}] }

# ==== Rails ========================================================

hwire metal1 [expr {$x_start - 0.55}] $x_end $y_vdd 0.3
hwire metal1 [expr {$x_start - 0.55}] $x_end $y_vss 0.3

# ==== Ports ========================================================

port_label vdd    metal1 [expr {$x_end - 0.3}] $y_vdd 1
port_label vss    metal1 [expr {$x_end - 0.3}] $y_vss 2
port_label en     metal3 [lindex [dict get $spans en] 0] [dict get $buses en] 3
port_label en_on  metal3 [lindex [dict get $spans en_on] 1] [dict get $buses en_on] 4
port_label en_off metal3 [lindex [dict get $spans en_off] 1] [dict get $buses en_off] 5

# ==== Output =======================================================

select top cell
drc style drc(full)
drc check
drc catchup
puts "enable_buffer.tcl: [drc list count total] Magic DRC errors"

writeall force
gds write enable_buffer
quit -noprompt
