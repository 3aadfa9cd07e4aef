* ------------------------------------------------------------------
* squeezebias_trim.spice  Top cell of the trimmed reference
* ------------------------------------------------------------------
.subckt squeezebias_trim vdd vss en out_a out_b
+ trim_tc[4] trim_tc[3] trim_tc[2] trim_tc[1] trim_tc[0]
+ trim_mag[5] trim_mag[4] trim_mag[3] trim_mag[2] trim_mag[1] trim_mag[0]
xen   vdd vss en en_on en_off enable_buffer
xa    vdd vss en_on en_off diff
+     trim_tc[4] trim_tc[3] trim_tc[2] trim_tc[1] trim_tc[0] ptat_high
xb    vdd vss en_on en_off diff ptat_xhigh
xbank vdd vss en_off diff out_a out_b
+     trim_mag[5] trim_mag[4] trim_mag[3] trim_mag[2] trim_mag[1] trim_mag[0] output_bank
.ends
