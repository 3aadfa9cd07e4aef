v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {squeezebias.sym} 0 0 0 0 {name=xref}
C {devices/iopin.sym} -150 -40 0 1 {name=p1 lab=supply}
C {devices/iopin.sym} -150 40 0 1 {name=p2 lab=ground}
C {devices/ipin.sym} -150 0 0 0 {name=p3 lab=enable}
C {devices/opin.sym} 150 -20 0 0 {name=p4 lab=sink_a}
C {devices/opin.sym} 150 20 0 0 {name=p5 lab=sink_b}
