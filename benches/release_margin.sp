* release_margin: Start-up sense against the pull-up at the operating point
* ------------------------------------------------------------------
* release_margin.sp  Start-up sense against the pull-up at the operating point
* ------------------------------------------------------------------
.include spice/squeezebias.spice
.include benches/fixture.spice

* supply
vsup  vdd_src 0 {vdd}

* enable edge after power-down
ven   en_src  0 pwl(0 0 10u 0 10.002u {vdd})

* replicas on each core's ng
* Each replica copies one start-up device with its gate on the running
* core's ng: the sense with its drain at mid-supply, the pull-up and the
* preset with their drains at vss, where nsb rests.
vsa   sa     0 {vdd/2}
xsa   sa     xdut.xa.ng 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
vpa   pa     0 0
xpa1  pa1    xdut.xa.ng vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=2.0 ps=2.0
xpa2  pa     xdut.xa.ng pa1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=2.0 ps=2.0
vra   ra     0 0
xra   ra     vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsb   sb     0 {vdd/2}
xsb   sb     xdut.xb.ng 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
vpb   pb     0 0
xpb1  pb1    xdut.xb.ng vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=2.0 ps=2.0
xpb2  pb     xdut.xb.ng pb1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=2.0 ps=2.0

.control
option numdgt=7
tran 1u 800u
meas tran vr_high  find v(xdut.xa.vr) at=790u
meas tran vr_xhigh find v(xdut.xb.vr) at=790u
meas tran sense_a  find i(vsa)        at=790u
meas tran pullup_a find i(vpa)        at=790u
meas tran preset   find i(vra)        at=790u
meas tran sense_b  find i(vsb)        at=790u
meas tran pullup_b find i(vpb)        at=790u
let margin_high  = sense_a / (-pullup_a - preset)
let margin_xhigh = sense_b / (-pullup_b - preset)
print margin_high margin_xhigh
rusage time
.endc
.end
