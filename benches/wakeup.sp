* wakeup: Settling time from the enable edge
* ------------------------------------------------------------------
* wakeup.sp  Settling time from the enable edge
* ------------------------------------------------------------------
.include spice/squeezebias.spice
.include benches/fixture.spice

* supply
vsup  vdd_src 0 {vdd}

* enable edge after power-down
ven   en_src  0 pwl(0 0 10u 0 10.002u {vdd})

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 0.5u 800u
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
