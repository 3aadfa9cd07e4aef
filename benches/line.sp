* line: Output change for a 0.9 to 1.2 V supply step
* ------------------------------------------------------------------
* line.sp  Output change for a 0.9 to 1.2 V supply step
* ------------------------------------------------------------------
.include spice/squeezebias.spice
.include benches/fixture.spice

* supply step once settled
vsup  vdd_src 0 pwl(0 0.9 600u 0.9 610u 1.2)

* enable edge after power-down, following the supply
ven   en_src  0 pwl(0 0 10u 0 10.002u 0.9 600u 0.9 610u 1.2)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1u 1.2m
let iout_a = i(vmeas_a)
let iout_b = i(vmeas_b)
let idd = -i(vsup)
let vr_high = v(xdut.xa.vr)
let vr_xhigh = v(xdut.xb.vr)
let vout_a = v(out_a)
let vout_b = v(out_b)
wrdata wave.txt vdd en iout_a iout_b idd vr_high vr_xhigh vout_a vout_b
shell python3 $ROOT/measure/cpu_time.py
.endc
.end
