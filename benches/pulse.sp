* pulse: Settling after enable pulses of 0.5 to 50 us
* ------------------------------------------------------------------
* pulse.sp  Settling after enable pulses of 0.5 to 50 us
* ------------------------------------------------------------------
.include spice/squeezebias.spice
.include benches/fixture.spice

* Each pulse is followed by 300 us high and the last 50 us of that give the
* settled values, so a settling time past 250 us only shows that the row is missed.

* supply
vsup  vdd_src 0 {vdd}

* enable edge, then low pulses of 0.5, 1, 2, 5, 10, 20 and 50 us
ven   en_src  0 pwl(0       0      10u       0  10.002u   {vdd}
+                   310u    {vdd}  310.002u  0  310.5u    0  310.502u   {vdd}
+                   610.5u  {vdd}  610.502u  0  611.5u    0  611.502u   {vdd}
+                   911.5u  {vdd}  911.502u  0  913.5u    0  913.502u   {vdd}
+                   1213.5u {vdd}  1213.502u 0  1218.5u   0  1218.502u  {vdd}
+                   1518.5u {vdd}  1518.502u 0  1528.5u   0  1528.502u  {vdd}
+                   1828.5u {vdd}  1828.502u 0  1848.5u   0  1848.502u  {vdd}
+                   2148.5u {vdd}  2148.502u 0  2198.5u   0  2198.502u  {vdd})

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vdd) v(en) i(vmeas_a) i(vmeas_b) i(vsup) v(xdut.xa.vr) v(xdut.xb.vr)
tran 0.5u 2498.5u
let iout_a = i(vmeas_a)
let iout_b = i(vmeas_b)
let idd = -i(vsup)
let vr_high = v(xdut.xa.vr)
let vr_xhigh = v(xdut.xb.vr)
wrdata wave.txt vdd en iout_a iout_b idd vr_high vr_xhigh
shell python3 $ROOT/measure/cpu_time.py
.endc
.end
