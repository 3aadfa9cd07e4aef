v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* ptat_xhigh.sch  PTAT core B on res_xhigh_po with copy
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {ptat_xhigh} 0 -560 0 0 0.6 0.6 {}
T {core B, beta multiplier on res_xhigh_po, sinks I_B at snk} 0 -510 0 0 0.3 0.3 {}

C {devices/iopin.sym} 700 -550 0 0 {name=pin1 lab=vdd}
C {devices/iopin.sym} 700 -515 0 0 {name=pin2 lab=vss}
C {devices/ipin.sym} 1260 -420 0 0 {name=pin3 lab=en_on}
C {devices/ipin.sym} 1540 -420 0 0 {name=pin4 lab=en_off}
C {devices/opin.sym} 860 -400 0 0 {name=pin5 lab=snk}

T {pfet mirror, self-cascoded} 0 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -340 0 1 {name=p1u W=180 L=1 nf=18 ad=26.1 as=29 pd=185.2 ps=205.8 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -240 0 1 {name=p1l W=180 L=0.5 nf=18 ad=26.1 as=29 pd=185.2 ps=205.8 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -340 0 0 {name=p2u W=180 L=1 nf=18 ad=26.1 as=29 pd=185.2 ps=205.8 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -240 0 0 {name=p2l W=180 L=0.5 nf=18 ad=26.1 as=29 pd=185.2 ps=205.8 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/vdd.sym} 180 -370 0 0 {name=l1 lab=vdd global=false}
C {devices/vdd.sym} 320 -370 0 0 {name=l2 lab=vdd global=false}
N 180 -310 180 -270 {lab=x1}
C {devices/lab_wire.sym} 180 -290 0 0 {name=l3 lab=x1}
N 320 -310 320 -270 {lab=x2}
C {devices/lab_wire.sym} 320 -290 0 1 {name=l4 lab=x2}
N 220 -340 280 -340 {lab=pg}
N 220 -240 280 -240 {lab=pg}
N 250 -340 250 -240 {lab=pg}
N 250 -240 250 -180 {lab=pg}
N 250 -180 320 -180 {lab=pg}
N 320 -210 320 -180 {lab=pg}
N 320 -180 320 -100 {lab=pg}
T {current density of core A,
18 fingers} -210 -370 0 0 0.25 0.25 {}
T {cascode half, short so it
adds little gate load} -210 -270 0 0 0.25 0.25 {}
T {diode, matched to xp1u} 420 -350 0 0 0.25 0.25 {}
T {diode cascode half} 420 -250 0 0 0.25 0.25 {}

T {copy of I_B out of the difference node} 700 -470 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 760 -340 0 0 {name=cbc W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 760 -240 0 0 {name=cb W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {devices/gnd.sym} 780 -210 0 0 {name=l5 lab=vss global=false}
N 720 -340 720 -290 {lab=ng}
N 720 -290 720 -240 {lab=ng}
N 720 -340 740 -340 {lab=ng}
N 720 -240 740 -240 {lab=ng}
N 680 -290 720 -290 {lab=ng}
C {devices/lab_pin.sym} 680 -290 0 0 {name=l41 lab=ng}
N 780 -310 780 -270 {lab=nbx}
C {devices/lab_wire.sym} 780 -290 0 1 {name=l6 lab=nbx}
N 780 -370 780 -400 {lab=snk}
N 780 -400 860 -400 {lab=snk}
T {matched to xm1c} 880 -350 0 0 0.25 0.25 {}
T {matched to xm1} 880 -250 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} 200 0 0 1 {name=m1c W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 200 120 0 1 {name=m1 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {devices/gnd.sym} 180 150 0 0 {name=l7 lab=vss global=false}
N 180 -210 180 -30 {lab=ng}
N 180 -60 220 -60 {lab=ng}
N 220 -60 220 0 {lab=ng}
N 220 0 220 120 {lab=ng}
N 220 120 220 230 {lab=ng}
N 180 30 180 90 {lab=n1x}
C {devices/lab_wire.sym} 180 60 0 0 {name=l8 lab=n1x}
T {self-cascode, holds
n1x near 65 mV} -210 -30 0 0 0.25 0.25 {}
T {unit, half the W/L of core A
for its 8.5 nA} -210 90 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} 400 0 0 0 {name=m2ca W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 560 0 0 0 {name=m2cb W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 720 0 0 0 {name=m2cc W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 880 0 0 0 {name=m2cd W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1040 0 0 0 {name=m2ce W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1200 0 0 0 {name=m2cf W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1360 0 0 0 {name=m2cg W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1520 0 0 0 {name=m2ch W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 400 120 0 0 {name=m2a W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 560 120 0 0 {name=m2b W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 720 120 0 0 {name=m2c W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 880 120 0 0 {name=m2d W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1040 120 0 0 {name=m2e W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1200 120 0 0 {name=m2f W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1360 120 0 0 {name=m2g W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1520 120 0 0 {name=m2h W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
N 320 -100 1540 -100 {lab=pg}
C {devices/lab_wire.sym} 1000 -100 0 0 {name=l9 lab=pg}
N 420 -30 420 -100 {lab=pg}
N 580 -30 580 -100 {lab=pg}
N 740 -30 740 -100 {lab=pg}
N 900 -30 900 -100 {lab=pg}
N 1060 -30 1060 -100 {lab=pg}
N 1220 -30 1220 -100 {lab=pg}
N 1380 -30 1380 -100 {lab=pg}
N 1540 -30 1540 -100 {lab=pg}
N 420 60 1540 60 {lab=n2x}
C {devices/lab_wire.sym} 1000 60 0 0 {name=l10 lab=n2x}
N 420 30 420 60 {lab=n2x}
N 420 60 420 90 {lab=n2x}
N 580 30 580 60 {lab=n2x}
N 580 60 580 90 {lab=n2x}
N 740 30 740 60 {lab=n2x}
N 740 60 740 90 {lab=n2x}
N 900 30 900 60 {lab=n2x}
N 900 60 900 90 {lab=n2x}
N 1060 30 1060 60 {lab=n2x}
N 1060 60 1060 90 {lab=n2x}
N 1220 30 1220 60 {lab=n2x}
N 1220 60 1220 90 {lab=n2x}
N 1380 30 1380 60 {lab=n2x}
N 1380 60 1380 90 {lab=n2x}
N 1540 30 1540 60 {lab=n2x}
N 1540 60 1540 90 {lab=n2x}
N 420 180 1640 180 {lab=vr}
C {devices/lab_wire.sym} 1000 180 0 0 {name=l11 lab=vr}
N 420 150 420 180 {lab=vr}
N 580 150 580 180 {lab=vr}
N 740 150 740 180 {lab=vr}
N 900 150 900 180 {lab=vr}
N 1060 150 1060 180 {lab=vr}
N 1220 150 1220 180 {lab=vr}
N 1380 150 1380 180 {lab=vr}
N 1540 150 1540 180 {lab=vr}
N 220 230 1500 230 {lab=ng}
C {devices/lab_wire.sym} 1000 230 0 0 {name=l12 lab=ng}
N 380 0 380 230 {lab=ng}
N 540 0 540 230 {lab=ng}
N 700 0 700 230 {lab=ng}
N 860 0 860 230 {lab=ng}
N 1020 0 1020 230 {lab=ng}
N 1180 0 1180 230 {lab=ng}
N 1340 0 1340 230 {lab=ng}
N 1500 0 1500 230 {lab=ng}
T {core pair, K = 8, self-cascoded} 1180 300 0 0 0.3 0.3 {}
T {xm2a to xm2h: K units, each
matched to xm1
xm2ca to xm2ch: cascode halves,
shield M2 from pg} 1180 350 0 0 0.25 0.25 {}
T {Lone nfet_01v8_lvt units move
16 %/V with drain voltage in weak
inversion at any length, so each
unit gets a wide cascode half on
the same gate.} 1180 450 0 0 0.25 0.25 {}

T {resistor, 8 segments of res_xhigh_po} 1560 880 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1640 240 2 1 {name=r1 L=145 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1640 320 2 1 {name=r2 L=145 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1640 400 2 1 {name=r3 L=145 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1640 480 2 1 {name=r4 L=145 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1640 560 2 1 {name=r5 L=145 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1640 640 2 1 {name=r6 L=145 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1640 720 2 1 {name=r7 L=145 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1640 800 2 1 {name=r8 L=145 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
N 1640 180 1640 210 {lab=vr}
N 1640 270 1640 290 {lab=r1}
C {devices/lab_wire.sym} 1640 280 0 1 {name=l13 lab=r1}
N 1640 350 1640 370 {lab=r2}
C {devices/lab_wire.sym} 1640 360 0 1 {name=l14 lab=r2}
N 1640 430 1640 450 {lab=r3}
C {devices/lab_wire.sym} 1640 440 0 1 {name=l15 lab=r3}
N 1640 510 1640 530 {lab=r4}
C {devices/lab_wire.sym} 1640 520 0 1 {name=l16 lab=r4}
N 1640 590 1640 610 {lab=r5}
C {devices/lab_wire.sym} 1640 600 0 1 {name=l17 lab=r5}
N 1640 670 1640 690 {lab=r6}
C {devices/lab_wire.sym} 1640 680 0 1 {name=l18 lab=r6}
N 1640 750 1640 770 {lab=r7}
C {devices/lab_wire.sym} 1640 760 0 1 {name=l19 lab=r7}
N 1620 240 1620 320 {lab=vss}
N 1620 320 1620 400 {lab=vss}
N 1620 400 1620 480 {lab=vss}
N 1620 480 1620 560 {lab=vss}
N 1620 560 1620 640 {lab=vss}
N 1620 640 1620 720 {lab=vss}
N 1620 720 1620 800 {lab=vss}
N 1620 800 1620 850 {lab=vss}
N 1620 850 1640 850 {lab=vss}
N 1640 830 1640 850 {lab=vss}
C {devices/gnd.sym} 1640 850 0 0 {name=l20 lab=vss global=false}

T {power-down clamps} 1200 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1320 -420 0 0 {name=cp W=9 L=1 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/vdd.sym} 1340 -450 0 0 {name=l37 lab=vdd global=false}
N 1260 -420 1300 -420 {lab=en_on}
N 1340 -390 1340 -350 {lab=pg}
C {devices/lab_pin.sym} 1340 -350 0 0 {name=l38 lab=pg}
T {pfet gates to vdd, resets pg
within a 20 us enable pulse
at sf, 0 C} 1200 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 -420 0 0 {name=cn W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/gnd.sym} 1620 -390 0 0 {name=l39 lab=vss global=false}
N 1540 -420 1580 -420 {lab=en_off}
N 1620 -450 1620 -490 {lab=ng}
C {devices/lab_pin.sym} 1620 -490 0 0 {name=l40 lab=ng}
T {lvt gates to vss} 1540 -320 0 0 0.25 0.25 {}

T {start-up comparator, releases near three quarters of the operating V_R} -250 300 0 0 0.3 0.3 {}
T {Both legs hang on the core's own ng, so st follows the present core
current: high in a dead or slow core, low at the operating point.} -250 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet3_01v8.sym} 150 480 0 1 {name=pr W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 310 480 0 0 {name=pm W=5 L=1 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 150 620 0 1 {name=mr W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 310 620 0 0 {name=mf W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {devices/vdd.sym} 130 450 0 0 {name=l50 lab=vdd global=false}
C {devices/vdd.sym} 330 450 0 0 {name=l51 lab=vdd global=false}
C {devices/gnd.sym} 330 650 0 0 {name=l52 lab=vss global=false}
N 130 510 130 540 {lab=kf}
N 130 540 130 590 {lab=kf}
N 130 540 230 540 {lab=kf}
N 230 480 230 540 {lab=kf}
N 170 480 230 480 {lab=kf}
N 230 480 290 480 {lab=kf}
C {devices/lab_wire.sym} 190 540 0 0 {name=l53 lab=kf}
N 330 510 330 590 {lab=st}
C {devices/lab_wire.sym} 330 550 0 1 {name=l54 lab=st}
N 170 620 230 620 {lab=ng}
N 230 620 290 620 {lab=ng}
N 230 620 230 660 {lab=ng}
C {devices/lab_pin.sym} 230 660 0 0 {name=l55 lab=ng}
N 130 650 130 680 {lab=vr}
C {devices/lab_pin.sym} 130 680 0 0 {name=l56 lab=vr}
T {diode, 1 um long, so the mirror
gain stays flat with drain
voltage at 1.2 V} -250 455 0 0 0.25 0.25 {}
T {half of M1 on vr, its current
carries exp(-V_R / nVT). Large, so
st moves within tens of us in a
core at half its current at 0 C,
for about 6 % more current in vr
(alike in both cores).} -250 600 0 0 0.25 0.25 {}
T {5 times xpr: the replica leg wins
5 to 1 in a dead core and loses
5 to 8 at the operating point, so
the kick stops near three quarters
of the operating V_R} 450 445 0 0 0.25 0.25 {}
T {half of M1 at vss, the winning
leg at the operating point} 450 600 0 0 0.25 0.25 {}

T {preset} 800 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 480 0 1 {name=pre W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/vdd.sym} 980 450 0 0 {name=l57 lab=vdd global=false}
N 1020 480 1060 480 {lab=en_on}
C {devices/lab_pin.sym} 1060 480 0 1 {name=l58 lab=en_on}
N 980 510 980 540 {lab=st}
C {devices/lab_pin.sym} 980 540 0 0 {name=l59 lab=st}
T {sets st high within a fraction
of a us in power-down} 800 600 0 0 0.25 0.25 {}

T {floor, holds st up while pg is high} -250 960 0 0 0.3 0.3 {}
T {The stack passes tens of nA while pg sits high in a dead core and almost
nothing at the operating point, and xpf copies about 1/480 of it onto st.} -250 1000 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet3_01v8.sym} 150 1140 0 1 {name=pn W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 310 1140 0 0 {name=pf W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 150 1280 0 1 {name=son W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 150 1380 0 1 {name=st1 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 150 1480 0 1 {name=st2 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 150 1580 0 1 {name=st3 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 150 1680 0 1 {name=st4 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 150 1780 0 1 {name=st5 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/vdd.sym} 130 1110 0 0 {name=l60 lab=vdd global=false}
C {devices/vdd.sym} 330 1110 0 0 {name=l61 lab=vdd global=false}
N 130 1170 130 1200 {lab=fn}
N 130 1200 130 1250 {lab=fn}
N 130 1200 230 1200 {lab=fn}
N 230 1140 230 1200 {lab=fn}
N 170 1140 230 1140 {lab=fn}
N 230 1140 290 1140 {lab=fn}
C {devices/lab_wire.sym} 190 1200 0 0 {name=l62 lab=fn}
N 330 1170 330 1200 {lab=st}
C {devices/lab_pin.sym} 330 1200 0 1 {name=l63 lab=st}
N 170 1280 210 1280 {lab=en_on}
C {devices/lab_pin.sym} 210 1280 0 1 {name=l64 lab=en_on}
N 130 1310 130 1350 {lab=fe}
C {devices/lab_wire.sym} 130 1330 0 0 {name=l65 lab=fe}
N 130 1410 130 1450 {lab=f1}
C {devices/lab_wire.sym} 130 1430 0 0 {name=l66 lab=f1}
N 130 1510 130 1550 {lab=f2}
C {devices/lab_wire.sym} 130 1530 0 0 {name=l67 lab=f2}
N 130 1610 130 1650 {lab=f3}
C {devices/lab_wire.sym} 130 1630 0 0 {name=l68 lab=f3}
N 130 1710 130 1750 {lab=f4}
C {devices/lab_wire.sym} 130 1730 0 0 {name=l69 lab=f4}
N 170 1380 210 1380 {lab=pg}
N 210 1380 210 1480 {lab=pg}
N 170 1480 210 1480 {lab=pg}
N 210 1480 210 1580 {lab=pg}
N 170 1580 210 1580 {lab=pg}
N 210 1580 210 1680 {lab=pg}
N 170 1680 210 1680 {lab=pg}
N 210 1680 210 1780 {lab=pg}
N 170 1780 210 1780 {lab=pg}
N 210 1380 250 1380 {lab=pg}
C {devices/lab_pin.sym} 250 1380 0 1 {name=l70 lab=pg}
C {devices/gnd.sym} 130 1810 0 0 {name=l71 lab=vss global=false}
T {diode of the floor mirror, 20/1
against xpf's 0.42/10 for 1/480} -250 1115 0 0 0.25 0.25 {}
T {floor on st, a few pA at the
operating point at 1.2 V, 70 C} 450 1115 0 0 0.25 0.25 {}
T {opens the floor in power-down} -250 1270 0 0 0.25 0.25 {}
T {five long units in series on pg,
tens of nA while pg is high,
almost none at the operating point} -250 1550 0 0 0.25 0.25 {}

T {kick, lift and hold, on while st is high} 780 960 0 0 0.3 0.3 {}
T {xks pulls pg down through the limiter xkl, and xfs holds
ng up against that pull-down while the kick runs. xhd holds
snk at vss meanwhile.} 780 1000 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1130 1140 0 1 {name=ks W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1130 1240 0 1 {name=kl W=0.5 L=10 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 1140 0 0 {name=fl W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1400 1240 0 0 {name=fs W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
N 1110 1110 1110 1080 {lab=pg}
C {devices/lab_pin.sym} 1110 1080 0 0 {name=l72 lab=pg}
N 1110 1170 1110 1210 {lab=ps}
C {devices/lab_wire.sym} 1110 1190 0 0 {name=l73 lab=ps}
N 1150 1140 1190 1140 {lab=st}
C {devices/lab_pin.sym} 1190 1140 0 1 {name=l74 lab=st}
N 1150 1240 1190 1240 {lab=en_on}
C {devices/lab_pin.sym} 1190 1240 0 1 {name=l75 lab=en_on}
C {devices/gnd.sym} 1110 1270 0 0 {name=l76 lab=vss global=false}
C {devices/vdd.sym} 1420 1110 0 0 {name=l77 lab=vdd global=false}
N 1380 1140 1340 1140 {lab=en_on}
C {devices/lab_pin.sym} 1340 1140 0 0 {name=l78 lab=en_on}
N 1420 1170 1420 1210 {lab=kn}
C {devices/lab_wire.sym} 1420 1190 0 1 {name=l79 lab=kn}
N 1380 1240 1340 1240 {lab=st}
C {devices/lab_pin.sym} 1340 1240 0 0 {name=l80 lab=st}
N 1420 1270 1420 1300 {lab=ng}
C {devices/lab_pin.sym} 1420 1300 0 0 {name=l81 lab=ng}
T {kick switch, lvt so it conducts
with st partly up at 0.9 V, 0 C,
pA with st at vss} 780 1115 0 0 0.25 0.25 {}
T {limits the kick current,
gated by en_on} 780 1225 0 0 0.25 0.25 {}
T {limits the lift current,
gated by en_on} 1530 1115 0 0 0.25 0.25 {}
T {lift switch, holds ng up while
the kick pulls pg, lvt as xks} 1530 1225 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1800 1140 0 0 {name=hd W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
N 1820 1110 1820 1080 {lab=snk}
C {devices/lab_pin.sym} 1820 1080 0 0 {name=l84 lab=snk}
N 1780 1140 1740 1140 {lab=st}
C {devices/lab_pin.sym} 1740 1140 0 0 {name=l85 lab=st}
C {devices/gnd.sym} 1820 1170 0 0 {name=l86 lab=vss global=false}
T {hold switch, keeps snk at vss
while this core is kicked, so
the outputs stay at zero until
both cores have released. Low
threshold, so the hold acts as
soon as the kick does} 1930 1115 0 0 0.25 0.25 {}
