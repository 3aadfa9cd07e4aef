* poweron: Start on 10 us and 1 ms supply ramps from 0 V, enable tied to the supply
* ------------------------------------------------------------------
* poweron.sp  Start on supply ramps from 0 V, enable tied high
* ------------------------------------------------------------------
.include spice/squeezebias.spice
.include benches/fixture.spice

* ramps
.param tfast  = 10u
.param tslow  = 1m
.param thold  = 350u
.param second = 0
.param tramp  = {second ? tslow : tfast}

* supply ramp, enable tied to the supply
vsup  vdd_src 0 pwl(0 0 {tramp} {vdd})
ven   en_src  0 pwl(0 0 {tramp} {vdd})

.tran 0.5u {tramp + thold}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* With every node near zero at the start of the ramp the default gmin of
* 1 pS stalls the first steps at slow_cold on the extracted core, so it is
* lowered here to 1 fS, which leaks at most 1 fA a node.
option gmin=1e-15
save v(vdd) v(en) i(vmeas_a) i(vmeas_b) i(vsup) v(xdut.xa.vr) v(xdut.xb.vr)

* fast ramp
run
rusage time
let iout_a = i(vmeas_a)
let iout_b = i(vmeas_b)
let idd = -i(vsup)
let vr_high = v(xdut.xa.vr)
let vr_xhigh = v(xdut.xb.vr)
let fast_end = time[length(time) - 1]
wrdata wave.txt vdd en iout_a iout_b idd vr_high vr_xhigh

* Each ramp gets a transient of its own, so that both start from every node
* at 0 V; a power-off inside one run leaves charge on the gate nodes. The
* slow ramp's times are shifted past the fast one, and its rows are appended
* to wave.txt, which then holds both ramps one after the other.
alterparam second = 1
reset
option gmin=1e-15
save v(vdd) v(en) i(vmeas_a) i(vmeas_b) i(vsup) v(xdut.xa.vr) v(xdut.xb.vr)
run
rusage time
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
