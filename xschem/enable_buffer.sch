v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* enable_buffer.sch  Enable inverters driving the clamps
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {enable_buffer} 0 -380 0 0 0.6 0.6 {}
T {en high enables, en_off and en_on drive every clamp and start-up} 0 -330 0 0 0.3 0.3 {}

C {devices/iopin.sym} 40 -250 0 1 {name=pin1 lab=vdd}
C {devices/iopin.sym} 40 -210 0 1 {name=pin2 lab=vss}
C {devices/ipin.sym} 100 -50 0 0 {name=pin3 lab=en}
C {devices/opin.sym} 940 -50 0 0 {name=pin4 lab=en_on}
C {devices/opin.sym} 940 110 0 0 {name=pin5 lab=en_off}

T {first inverter} 160 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -100 0 0 {name=p1 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 200 0 0 0 {name=n1 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/vdd.sym} 220 -130 0 0 {name=l1 lab=vdd global=false}
C {devices/gnd.sym} 220 30 0 0 {name=l2 lab=vss global=false}
N 100 -50 180 -50 {lab=en}
N 180 -100 180 0 {lab=en}
N 220 -70 220 -30 {lab=en_off}
T {standard Vt, lvt leaks
9 nA at fs, 70 C} 330 -130 0 0 0.25 0.25 {}
T {2 um long: halves the crowbar
current as en crosses mid-supply} 330 -10 0 0 0.25 0.25 {}

T {second inverter} 660 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 700 -100 0 0 {name=p2 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 700 0 0 0 {name=n2 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/vdd.sym} 720 -130 0 0 {name=l3 lab=vdd global=false}
C {devices/gnd.sym} 720 30 0 0 {name=l4 lab=vss global=false}
N 220 -50 680 -50 {lab=en_off}
N 680 -100 680 0 {lab=en_off}
N 620 -50 620 110 {lab=en_off}
N 620 110 940 110 {lab=en_off}
N 720 -70 720 -30 {lab=en_on}
N 720 -50 940 -50 {lab=en_on}
T {W/L 8 charges the clamp, kick and lift
gates on en_on within 4 us at 0.9 V, 0 C} 830 -130 0 0 0.25 0.25 {}
T {as xn1} 830 -10 0 0 0.25 0.25 {}
