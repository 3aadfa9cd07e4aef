* step: Surge and recovery after 0.3 V supply steps in 1 us
* ------------------------------------------------------------------
* step.sp  Surge and recovery after 0.3 V supply steps in 1 us
* ------------------------------------------------------------------
.include spice/squeezebias.spice
.include benches/fixture.spice

* The supply levels are the deck's own and do not follow the corner.
.param vlow  = 0.9
.param vhigh = 1.2

* supply steps up at 310 us and back down at 611 us
vsup  vdd_src 0 pwl(0 {vlow} 310u {vlow} 311u {vhigh} 611u {vhigh} 612u {vlow})

* enable edge after power-down, following the supply
ven   en_src  0 pwl(0 0 10u 0 10.002u {vlow} 310u {vlow} 311u {vhigh} 611u {vhigh} 612u {vlow})

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vdd) v(en) i(vmeas_a) i(vmeas_b) i(vsup) v(xdut.xa.vr) v(xdut.xb.vr)
tran 0.5u 912u
let iout_a = i(vmeas_a)
let iout_b = i(vmeas_b)
let idd = -i(vsup)
let vr_high = v(xdut.xa.vr)
let vr_xhigh = v(xdut.xb.vr)
wrdata wave.txt vdd en iout_a iout_b idd vr_high vr_xhigh
shell python3 $ROOT/measure/cpu_time.py
.endc
.end
