* release_margin: Release fraction and margin of each core's start-up
* ------------------------------------------------------------------
* release_margin.sp  Release fraction and margin of each start-up
* ------------------------------------------------------------------
.include spice/squeezebias.spice
.include benches/fixture.spice

* supply
vsup  vdd_src 0 {vdd}

* enable edge after power-down
ven   en_src  0 pwl(0 0 10u 0 10.002u {vdd})

* replicas on each running core
* The winning leg copies xmf with its gate on the core's ng and its drain at
* mid-supply. The devices that are off on st at the operating point, the
* preset and the floor mirror, are copied with their drains at 0 V, where st
* rests.
vwa   wa     0 {vdd/2}
xwa   wa     xdut.xa.ng 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
voa   oa     0 0
xpa   oa     vdd        vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfa   oa     xdut.xa.fn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vwb   wb     0 {vdd/2}
xwb   wb     xdut.xb.ng 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vob   ob     0 0
xpb   ob     vdd        vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfb   ob     xdut.xb.fn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vdd) v(en) v(xdut.xa.st) v(xdut.xb.st) v(xdut.xa.vr) v(xdut.xb.vr) i(vwa) i(voa) i(vwb) i(vob)
tran 0.5u 600u
let st_high = v(xdut.xa.st)
let st_xhigh = v(xdut.xb.st)
let vr_high = v(xdut.xa.vr)
let vr_xhigh = v(xdut.xb.vr)
let win_high = -i(vwa)
let off_high = i(voa)
let win_xhigh = -i(vwb)
let off_xhigh = i(vob)
wrdata wave.txt vdd en st_high st_xhigh vr_high vr_xhigh win_high off_high win_xhigh off_xhigh
shell python3 $ROOT/measure/cpu_time.py
.endc
.end
