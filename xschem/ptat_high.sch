v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* ptat_high.sch  PTAT core A on res_high_po with trimmed copy
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {ptat_high} 0 -560 0 0 0.6 0.6 {}
T {core A, beta multiplier on res_high_po, sources I_A at src} 0 -510 0 0 0.3 0.3 {}

C {devices/iopin.sym} 700 -550 0 0 {name=pin1 lab=vdd}
C {devices/iopin.sym} 700 -515 0 0 {name=pin2 lab=vss}
C {devices/ipin.sym} 1260 -420 0 0 {name=pin3 lab=en_on}
C {devices/ipin.sym} 1540 -420 0 0 {name=pin4 lab=en_off}
C {devices/opin.sym} 860 -160 0 0 {name=pin5 lab=src}
C {devices/ipin.sym} 1950 160 0 0 {name=pin6 lab=tc4}
C {devices/ipin.sym} 1950 195 0 0 {name=pin7 lab=tc3}
C {devices/ipin.sym} 1950 230 0 0 {name=pin8 lab=tc2}
C {devices/ipin.sym} 1950 265 0 0 {name=pin9 lab=tc1}
C {devices/ipin.sym} 1950 300 0 0 {name=pin10 lab=tc0}

T {pfet mirror, self-cascoded} 0 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -340 0 1 {name=p1u W=400 L=1 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -240 0 1 {name=p1l W=400 L=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -340 0 0 {name=p2u W=400 L=1 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -240 0 0 {name=p2l W=400 L=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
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
N 250 -180 720 -180 {lab=pg}
N 320 -210 320 -180 {lab=pg}
N 320 -180 320 -100 {lab=pg}
T {W/L 400 in 40 fingers keeps
V_SG under 0.72 V at slow, 0 C} -210 -370 0 0 0.25 0.25 {}
T {cascode half, short so it
adds little gate load} -210 -270 0 0 0.25 0.25 {}
T {diode, matched to xp1u} 420 -350 0 0 0.25 0.25 {}
T {diode cascode half} 420 -250 0 0 0.25 0.25 {}

T {copy of I_A into the difference node, trimmed groups at right} 700 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 760 -340 0 0 {name=cu W=320 L=1 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 760 -240 0 0 {name=cl W=320 L=0.5 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/vdd.sym} 780 -370 0 0 {name=l5 lab=vdd global=false}
N 720 -340 720 -240 {lab=pg}
N 720 -240 720 -180 {lab=pg}
N 720 -340 740 -340 {lab=pg}
N 720 -240 740 -240 {lab=pg}
N 780 -310 780 -270 {lab=xc}
C {devices/lab_wire.sym} 780 -290 0 1 {name=l6 lab=xc}
N 780 -210 780 -160 {lab=src}
N 780 -160 860 -160 {lab=src}
T {always-on part, 32 fingers
matched to xp1u} 880 -370 0 0 0.25 0.25 {}
T {cascode half boosts
output resistance} 880 -250 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} 200 0 0 1 {name=m1c W=32 L=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 200 120 0 1 {name=m1 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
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
T {unit, IC near 0.05
at 18.5 nA} -210 90 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} 400 0 0 0 {name=m2ca W=32 L=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 560 0 0 0 {name=m2cb W=32 L=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 720 0 0 0 {name=m2cc W=32 L=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 880 0 0 0 {name=m2cd W=32 L=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1040 0 0 0 {name=m2ce W=32 L=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1200 0 0 0 {name=m2cf W=32 L=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1360 0 0 0 {name=m2cg W=32 L=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1520 0 0 0 {name=m2ch W=32 L=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 400 120 0 0 {name=m2a W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 560 120 0 0 {name=m2b W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 720 120 0 0 {name=m2c W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 880 120 0 0 {name=m2d W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1040 120 0 0 {name=m2e W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1200 120 0 0 {name=m2f W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1360 120 0 0 {name=m2g W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1520 120 0 0 {name=m2h W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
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

T {resistor, 8 segments of res_high_po} 1560 880 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1640 240 2 1 {name=r1 L=437 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1640 320 2 1 {name=r2 L=437 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1640 400 2 1 {name=r3 L=437 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1640 480 2 1 {name=r4 L=437 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1640 560 2 1 {name=r5 L=437 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1640 640 2 1 {name=r6 L=437 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1640 720 2 1 {name=r7 L=437 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1640 800 2 1 {name=r8 L=437 mult=1 model=res_high_po_0p35 spiceprefix=X}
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 150 620 0 1 {name=mr W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 310 620 0 0 {name=mf W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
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
src at vss meanwhile.} 780 1000 0 0 0.25 0.25 {}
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
N 1820 1110 1820 1080 {lab=src}
C {devices/lab_pin.sym} 1820 1080 0 0 {name=l84 lab=src}
N 1780 1140 1740 1140 {lab=st}
C {devices/lab_pin.sym} 1740 1140 0 0 {name=l85 lab=st}
C {devices/gnd.sym} 1820 1170 0 0 {name=l86 lab=vss global=false}
T {hold switch, keeps src at vss
while this core is kicked, so
the outputs stay at zero until
both cores have released. Low
threshold, so the hold acts as
soon as the kick does} 1930 1115 0 0 0.25 0.25 {}

T {difference node capacitor} 780 1400 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1520 0 0 {name=cd W=28 L=13 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1000 1490 1000 1460 {lab=src}
C {devices/lab_pin.sym} 1000 1460 0 0 {name=l82 lab=src}
C {devices/gnd.sym} 1000 1550 0 0 {name=l83 lab=vss global=false}
T {28 x 13 um, about 0.75 pF on src.
Keeps the rise after a 0.3 V supply
step under 2.6 times at slow_cold,
and still charges within the wake-up
time once the hold releases} 1100 1490 0 0 0.25 0.25 {}

T {trimmed copy, 40 + code / 2 fingers, each group with its own cascode node, drain and switch} 2200 -560 0 0 0.3 0.3 {}
T {Every group's gates stay on pg, so the clamp turns every group off in power-down whatever
the word. A group is switched at its drain, where its saturated cascode half takes up the few mV
across the switch. Each group carries cascode fingers in the ratio of the always-on part.} 2200 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2300 -340 0 0 {name=c4u W=80 L=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 2280 -340 2240 -340 {lab=pg}
C {devices/lab_pin.sym} 2240 -340 0 0 {name=l101 lab=pg}
N 2320 -370 2320 -400 {lab=vdd}
C {devices/lab_pin.sym} 2320 -400 0 1 {name=l102 lab=vdd}
N 2320 -310 2320 -280 {lab=xc4}
C {devices/lab_pin.sym} 2320 -280 0 1 {name=l103 lab=xc4}
C {sky130_fd_pr/pfet3_01v8.sym} 2300 -200 0 0 {name=c4l W=80 L=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 2280 -200 2240 -200 {lab=pg}
C {devices/lab_pin.sym} 2240 -200 0 0 {name=l104 lab=pg}
N 2320 -230 2320 -260 {lab=xc4}
C {devices/lab_pin.sym} 2320 -260 0 1 {name=l105 lab=xc4}
N 2320 -170 2320 -140 {lab=drain4}
C {devices/lab_pin.sym} 2320 -140 0 1 {name=l106 lab=drain4}
T {sign group, the fifth copy unit,
on for codes 0 to 15 (tc4 low)} 2240 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2580 -340 0 0 {name=c3u W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 2560 -340 2520 -340 {lab=pg}
C {devices/lab_pin.sym} 2520 -340 0 0 {name=l107 lab=pg}
N 2600 -370 2600 -400 {lab=vdd}
C {devices/lab_pin.sym} 2600 -400 0 1 {name=l108 lab=vdd}
N 2600 -310 2600 -280 {lab=xc3}
C {devices/lab_pin.sym} 2600 -280 0 1 {name=l109 lab=xc3}
C {sky130_fd_pr/pfet3_01v8.sym} 2580 -200 0 0 {name=c3l W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 2560 -200 2520 -200 {lab=pg}
C {devices/lab_pin.sym} 2520 -200 0 0 {name=l110 lab=pg}
N 2600 -230 2600 -260 {lab=xc3}
C {devices/lab_pin.sym} 2600 -260 0 1 {name=l111 lab=xc3}
N 2600 -170 2600 -140 {lab=drain3}
C {devices/lab_pin.sym} 2600 -140 0 1 {name=l112 lab=drain3}
T {4 fingers, 10 % of the weight} 2520 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2860 -340 0 0 {name=c2u W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 2840 -340 2800 -340 {lab=pg}
C {devices/lab_pin.sym} 2800 -340 0 0 {name=l113 lab=pg}
N 2880 -370 2880 -400 {lab=vdd}
C {devices/lab_pin.sym} 2880 -400 0 1 {name=l114 lab=vdd}
N 2880 -310 2880 -280 {lab=xc2}
C {devices/lab_pin.sym} 2880 -280 0 1 {name=l115 lab=xc2}
C {sky130_fd_pr/pfet3_01v8.sym} 2860 -200 0 0 {name=c2l W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 2840 -200 2800 -200 {lab=pg}
C {devices/lab_pin.sym} 2800 -200 0 0 {name=l116 lab=pg}
N 2880 -230 2880 -260 {lab=xc2}
C {devices/lab_pin.sym} 2880 -260 0 1 {name=l117 lab=xc2}
N 2880 -170 2880 -140 {lab=drain2}
C {devices/lab_pin.sym} 2880 -140 0 1 {name=l118 lab=drain2}
T {2 fingers, 5 %} 2800 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3140 -340 0 0 {name=c1u W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 3120 -340 3080 -340 {lab=pg}
C {devices/lab_pin.sym} 3080 -340 0 0 {name=l119 lab=pg}
N 3160 -370 3160 -400 {lab=vdd}
C {devices/lab_pin.sym} 3160 -400 0 1 {name=l120 lab=vdd}
N 3160 -310 3160 -280 {lab=xc1}
C {devices/lab_pin.sym} 3160 -280 0 1 {name=l121 lab=xc1}
C {sky130_fd_pr/pfet3_01v8.sym} 3140 -200 0 0 {name=c1l W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 3120 -200 3080 -200 {lab=pg}
C {devices/lab_pin.sym} 3080 -200 0 0 {name=l122 lab=pg}
N 3160 -230 3160 -260 {lab=xc1}
C {devices/lab_pin.sym} 3160 -260 0 1 {name=l123 lab=xc1}
N 3160 -170 3160 -140 {lab=drain1}
C {devices/lab_pin.sym} 3160 -140 0 1 {name=l124 lab=drain1}
T {1 finger, 2.5 %} 3080 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3420 -340 0 0 {name=c0ua W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 3400 -340 3360 -340 {lab=pg}
C {devices/lab_pin.sym} 3360 -340 0 0 {name=l125 lab=pg}
N 3440 -370 3440 -400 {lab=vdd}
C {devices/lab_pin.sym} 3440 -400 0 1 {name=l126 lab=vdd}
N 3440 -310 3440 -280 {lab=half_u}
C {devices/lab_pin.sym} 3440 -280 0 1 {name=l127 lab=half_u}
C {sky130_fd_pr/pfet3_01v8.sym} 3420 -200 0 0 {name=c0ub W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 3400 -200 3360 -200 {lab=pg}
C {devices/lab_pin.sym} 3360 -200 0 0 {name=l128 lab=pg}
N 3440 -230 3440 -260 {lab=half_u}
C {devices/lab_pin.sym} 3440 -260 0 1 {name=l129 lab=half_u}
N 3440 -170 3440 -140 {lab=xc0}
C {devices/lab_pin.sym} 3440 -140 0 1 {name=l130 lab=xc0}
C {sky130_fd_pr/pfet3_01v8.sym} 3420 -60 0 0 {name=c0la W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 3400 -60 3360 -60 {lab=pg}
C {devices/lab_pin.sym} 3360 -60 0 0 {name=l131 lab=pg}
N 3440 -90 3440 -120 {lab=xc0}
C {devices/lab_pin.sym} 3440 -120 0 1 {name=l132 lab=xc0}
N 3440 -30 3440 0 {lab=half_l}
C {devices/lab_pin.sym} 3440 0 0 1 {name=l133 lab=half_l}
C {sky130_fd_pr/pfet3_01v8.sym} 3420 80 0 0 {name=c0lb W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 3400 80 3360 80 {lab=pg}
C {devices/lab_pin.sym} 3360 80 0 0 {name=l134 lab=pg}
N 3440 50 3440 20 {lab=half_l}
C {devices/lab_pin.sym} 3440 20 0 1 {name=l135 lab=half_l}
N 3440 110 3440 140 {lab=drain0}
C {devices/lab_pin.sym} 3440 140 0 1 {name=l136 lab=drain0}
T {half a finger, 1.25 %, two fingers
in series in each half, so xc0 sees
the same ratio} 3360 180 0 0 0.25 0.25 {}
T {group switches, static, from the vdd domain} 2200 360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2300 520 0 0 {name=sw4 W=60 L=0.3 nf=8 ad=10.875 as=8.7 pd=77.9 ps=62.32 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 2280 520 2240 520 {lab=tc4_n}
C {devices/lab_pin.sym} 2240 520 0 0 {name=l137 lab=tc4_n}
N 2320 490 2320 460 {lab=drain4}
C {devices/lab_pin.sym} 2320 460 0 1 {name=l138 lab=drain4}
N 2320 550 2320 580 {lab=src}
C {devices/lab_pin.sym} 2320 580 0 1 {name=l139 lab=src}
C {sky130_fd_pr/nfet3_01v8.sym} 2580 520 0 0 {name=sw3 W=30 L=0.3 nf=4 ad=6.525 as=4.35 pd=46.74 ps=31.16 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 2560 520 2520 520 {lab=tc3}
C {devices/lab_pin.sym} 2520 520 0 0 {name=l140 lab=tc3}
N 2600 490 2600 460 {lab=drain3}
C {devices/lab_pin.sym} 2600 460 0 1 {name=l141 lab=drain3}
N 2600 550 2600 580 {lab=src}
C {devices/lab_pin.sym} 2600 580 0 1 {name=l142 lab=src}
C {sky130_fd_pr/nfet3_01v8.sym} 2860 520 0 0 {name=sw2 W=15 L=0.3 nf=4 ad=3.2625 as=2.175 pd=24.24 ps=16.16 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 2840 520 2800 520 {lab=tc2}
C {devices/lab_pin.sym} 2800 520 0 0 {name=l143 lab=tc2}
N 2880 490 2880 460 {lab=drain2}
C {devices/lab_pin.sym} 2880 460 0 1 {name=l144 lab=drain2}
N 2880 550 2880 580 {lab=src}
C {devices/lab_pin.sym} 2880 580 0 1 {name=l145 lab=src}
C {sky130_fd_pr/nfet3_01v8.sym} 3140 520 0 0 {name=sw1 W=7.5 L=0.3 nf=4 ad=1.63125 as=1.0875 pd=12.99 ps=8.66 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 3120 520 3080 520 {lab=tc1}
C {devices/lab_pin.sym} 3080 520 0 0 {name=l146 lab=tc1}
N 3160 490 3160 460 {lab=drain1}
C {devices/lab_pin.sym} 3160 460 0 1 {name=l147 lab=drain1}
N 3160 550 3160 580 {lab=src}
C {devices/lab_pin.sym} 3160 580 0 1 {name=l148 lab=src}
C {sky130_fd_pr/nfet3_01v8.sym} 3420 520 0 0 {name=sw0 W=7.5 L=0.3 nf=4 ad=1.63125 as=1.0875 pd=12.99 ps=8.66 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 3400 520 3360 520 {lab=tc0}
C {devices/lab_pin.sym} 3360 520 0 0 {name=l149 lab=tc0}
N 3440 490 3440 460 {lab=drain0}
C {devices/lab_pin.sym} 3440 460 0 1 {name=l150 lab=drain0}
N 3440 550 3440 580 {lab=src}
C {devices/lab_pin.sym} 3440 580 0 1 {name=l151 lab=src}
T {xsw4 to xsw1: 7.5 um of switch at L = 0.3 um for each 10 um copy finger,
and xsw0 as xsw1. At ss, 0 C, 0.9 V src sits near 0.46 V and leaves a switch only
0.44 V of V_GS. W / L is that of 0.5 um switches whose sign group dropped 8 mV. Off, V_GS is below
zero, and at fs, 70 C, 1.2 V a switch leaks femtoamps into src. The length is 0.3 um,
because an on switch's channel charge must come from the copy when the hold lets
src rise, and W / L sets the drive.
src takes the inner strips, the fewer.} 2200 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3700 460 0 0 {name=ip4 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
N 3680 460 3640 460 {lab=tc4}
C {devices/lab_pin.sym} 3640 460 0 0 {name=l152 lab=tc4}
N 3720 430 3720 400 {lab=vdd}
C {devices/lab_pin.sym} 3720 400 0 1 {name=l153 lab=vdd}
N 3720 490 3720 520 {lab=tc4_n}
C {devices/lab_pin.sym} 3720 520 0 1 {name=l154 lab=tc4_n}
C {sky130_fd_pr/nfet3_01v8.sym} 3700 640 0 0 {name=in4 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 3680 640 3640 640 {lab=tc4}
C {devices/lab_pin.sym} 3640 640 0 0 {name=l155 lab=tc4}
N 3720 610 3720 580 {lab=tc4_n}
C {devices/lab_pin.sym} 3720 580 0 1 {name=l156 lab=tc4_n}
N 3720 670 3720 700 {lab=vss}
C {devices/lab_pin.sym} 3720 700 0 1 {name=l157 lab=vss}
T {inverter of the sign bit, small and
standard threshold, static, so it
needs no speed and leaks pA} 3640 740 0 0 0.25 0.25 {}
