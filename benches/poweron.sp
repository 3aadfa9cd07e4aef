* poweron: Start on 10 us and 1 ms supply ramps from 0 V, enable tied to the supply
* ------------------------------------------------------------------
* poweron.sp  Start on supply ramps from 0 V, enable tied high
* ------------------------------------------------------------------
.include spice/squeezebias.spice
.include benches/fixture.spice

* ramps
.param tfast = 10u
.param tslow = 1m
.param thold = 350u
.param tramp = {tslow}

* supply ramp, enable tied to the supply
vsup  vdd_src 0 pwl(0 0 {tramp} {vdd})
ven   en_src  0 pwl(0 0 {tramp} {vdd})

.tran 0.5u {tramp + thold}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* Each ramp gets a transient of its own, so that both start with every node
* at 0 V, because a power-off inside one run would leave charge on the gate
* nodes for the second ramp. The netlist holds the slow ramp, so that a run
* can set tslow, and the fast ramp is switched in and run first.

* fast ramp
alterparam tramp = {tfast}
reset
* With every node near zero at the start of the ramp the default gmin of
* 1 pS stalls the first steps at slow_cold on the extracted core, so it is
* lowered here to 1 fS, which leaks at most 1 fA a node.
option gmin=1e-15
save v(vdd) v(en) i(vmeas_a) i(vmeas_b) i(vsup) v(xdut.xa.vr) v(xdut.xb.vr)
run
shell python3 $ROOT/measure/cpu_time.py
let iout_a = i(vmeas_a)
let iout_b = i(vmeas_b)
let idd = -i(vsup)
let vr_high = v(xdut.xa.vr)
let vr_xhigh = v(xdut.xb.vr)
let fast_end = time[length(time) - 1]
wrdata wave.txt vdd en iout_a iout_b idd vr_high vr_xhigh

* slow ramp, shifted past the fast one and appended to wave.txt
alterparam tramp = {tslow}
reset
option gmin=1e-15
save v(vdd) v(en) i(vmeas_a) i(vmeas_b) i(vsup) v(xdut.xa.vr) v(xdut.xb.vr)
run
shell python3 $ROOT/measure/cpu_time.py
let iout_a = i(vmeas_a)
let iout_b = i(vmeas_b)
let idd = -i(vsup)
let vr_high = v(xdut.xa.vr)
let vr_xhigh = v(xdut.xb.vr)
let shifted = time + tran1.fast_end + 1u
setscale shifted
unset wr_vecnames
set appendwrite
wrdata wave.txt vdd en iout_a iout_b idd vr_high vr_xhigh
.endc
.end
