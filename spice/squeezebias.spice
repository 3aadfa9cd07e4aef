* ------------------------------------------------------------------
* squeezebias.spice  Top cell of the 10 nA current reference
* ------------------------------------------------------------------
.subckt squeezebias vdd vss en out_a out_b
xen   vdd vss en en_on en_off enable_buffer
xa    vdd vss en_on en_off diff vss vss vss vss vss ptat_high
xb    vdd vss en_on en_off diff ptat_xhigh
xbank vdd vss en_off diff out_a out_b vss vss vss vss vss vss output_bank
.ends
