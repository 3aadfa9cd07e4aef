* ramp: Settling after a 1 ms supply ramp, enable high
* ------------------------------------------------------------------
* ramp.sp  Settling after a 1 ms supply ramp, enable high
* ------------------------------------------------------------------
.include spice/squeezebias.spice
.include benches/fixture.spice

* supply ramp
vsup  vdd_src 0 pwl(0 0 1m {vdd})

* enable tied to the supply
ven   en_src  0 pwl(0 0 1m {vdd})

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* With every node near zero at the start of the ramp the default gmin of
* 1 pS stalls the first steps at slow_cold on the extracted core, so it is
* lowered here to 1 fS, which leaks at most 1 fA a node.
option gmin=1e-15
tran 1u 1.6m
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
