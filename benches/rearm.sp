* rearm: Settling after an enable pulse and a supply dip
* ------------------------------------------------------------------
* rearm.sp  Settling after an enable pulse and a supply dip
* ------------------------------------------------------------------
.include spice/squeezebias.spice
.include benches/fixture.spice

* Each event is followed by 300 us and the last 49 us of that give the settled
* values, so a settling time past about 250 us only shows that the row is missed.

* supply dip to vdip for 50 us
.param vdip = 0.4
vsup  vdd_src 0 pwl(0 {vdd} 630u {vdd} 631u {vdip} 681u {vdip} 682u {vdd})

* enable edge, 20 us low pulse, then tied to the supply through the dip
ven   en_src  0 pwl(0 0 10u 0 10.002u {vdd}
+                   310u {vdd} 310.002u 0 330u 0 330.002u {vdd}
+                   630u {vdd} 631u {vdip} 681u {vdip} 682u {vdd})

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vdd) v(en) i(vmeas_a) i(vmeas_b) v(xdut.xa.vr) v(xdut.xb.vr)
tran 0.5u 982u
let iout_a = i(vmeas_a)
let iout_b = i(vmeas_b)
let vr_high = v(xdut.xa.vr)
let vr_xhigh = v(xdut.xb.vr)
wrdata wave.txt vdd en iout_a iout_b vr_high vr_xhigh
shell python3 $ROOT/measure/cpu_time.py
.endc
.end
