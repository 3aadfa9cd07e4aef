v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* output_bank.sch  Difference diode and two 1:1 output sinks
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {output_bank} -140 -380 0 0 0.6 0.6 {}
T {takes I_A - I_B at diff and sinks a copy at out_a and out_b} -140 -330 0 0 0.3 0.3 {}

C {devices/iopin.sym} -140 -180 0 1 {name=pin1 lab=vss}
C {devices/ipin.sym} -80 0 0 0 {name=pin2 lab=en_off}
C {devices/iopin.sym} -140 -100 0 1 {name=pin3 lab=diff}
C {devices/opin.sym} 1600 -140 0 0 {name=pin4 lab=out_a}
C {devices/opin.sym} 1600 -100 0 0 {name=pin5 lab=out_b}

T {power-down clamp} -140 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 0 0 0 {name=cn W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/gnd.sym} 20 30 0 0 {name=l1 lab=vss global=false}
N -80 0 -20 0 {lab=en_off}
N -140 -100 320 -100 {lab=diff}
N 20 -30 20 -100 {lab=diff}
T {holds the output
gates at vss} -140 80 0 0 0.25 0.25 {}

T {diode, self-cascoded} 260 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 300 0 0 0 {name=dc W=18 L=1 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 300 120 0 0 {name=d W=6 L=10 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/gnd.sym} 320 150 0 0 {name=l2 lab=vss global=false}
N 320 -100 320 -30 {lab=diff}
N 280 -60 320 -60 {lab=diff}
N 280 -60 280 200 {lab=diff}
N 320 30 320 90 {lab=dx}
C {devices/lab_wire.sym} 320 60 0 1 {name=l3 lab=dx}
T {30 times the W/L, holds
dx near 60 mV} 420 -20 0 0 0.25 0.25 {}
T {long channel, low leakage
in power-down} 420 100 0 0 0.25 0.25 {}

T {1:1 output copies} 720 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 760 0 0 0 {name=oac W=18 L=1 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 760 120 0 0 {name=oa W=6 L=10 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/gnd.sym} 780 150 0 0 {name=l4 lab=vss global=false}
N 780 30 780 90 {lab=ax}
C {devices/lab_wire.sym} 780 60 0 1 {name=l5 lab=ax}
N 740 0 740 200 {lab=diff}
N 780 -30 780 -140 {lab=out_a}
N 780 -140 1600 -140 {lab=out_a}
T {cascode half, the output
swings with vdd} 880 -20 0 0 0.25 0.25 {}
T {matched to xd} 880 110 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet3_01v8.sym} 1200 0 0 0 {name=obc W=18 L=1 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 120 0 0 {name=ob W=6 L=10 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/gnd.sym} 1220 150 0 0 {name=l6 lab=vss global=false}
N 1220 30 1220 90 {lab=bx}
C {devices/lab_wire.sym} 1220 60 0 1 {name=l7 lab=bx}
N 1180 0 1180 200 {lab=diff}
N 1220 -30 1220 -100 {lab=out_b}
N 1220 -100 1600 -100 {lab=out_b}
T {as xoac} 1320 -10 0 0 0.25 0.25 {}
T {matched to xd} 1320 110 0 0 0.25 0.25 {}

N 280 200 1180 200 {lab=diff}
