v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* ptat_high.sch  PTAT core A on res_high_po with copy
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

T {copy of I_A into the difference node} 700 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 760 -340 0 0 {name=cu W=400 L=1 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 760 -240 0 0 {name=cl W=400 L=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/vdd.sym} 780 -370 0 0 {name=l5 lab=vdd global=false}
N 720 -340 720 -240 {lab=pg}
N 720 -240 720 -180 {lab=pg}
N 720 -340 740 -340 {lab=pg}
N 720 -240 740 -240 {lab=pg}
N 780 -310 780 -270 {lab=xc}
C {devices/lab_wire.sym} 780 -290 0 1 {name=l6 lab=xc}
N 780 -210 780 -160 {lab=src}
N 780 -160 860 -160 {lab=src}
T {matched to xp1u} 880 -350 0 0 0.25 0.25 {}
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

T {start-up, armed while ng is low, released by M1's own current} -250 300 0 0 0.3 0.3 {}
T {The pull-up and the sense share the gate ng, so the kick
re-arms from a static path whenever the core dies.} -250 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet3_01v8.sym} -130 460 0 0 {name=su1 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=2.0 ps=2.0 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} -130 560 0 0 {name=su2 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=2.0 ps=2.0 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -130 720 0 0 {name=sd W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {devices/vdd.sym} -110 430 0 0 {name=l21 lab=vdd global=false}
C {devices/gnd.sym} -110 750 0 0 {name=l22 lab=vss global=false}
N -110 490 -110 530 {lab=pu1}
C {devices/lab_wire.sym} -110 510 0 0 {name=l23 lab=pu1}
N -110 590 -110 690 {lab=nsb}
N -150 460 -150 560 {lab=ng}
N -150 560 -150 640 {lab=ng}
N -150 640 -150 720 {lab=ng}
N -210 640 -150 640 {lab=ng}
C {devices/lab_pin.sym} -210 640 0 0 {name=l24 lab=ng}
T {two in series, w = 0.42 um
fails the ss model check} -10 440 0 0 0.25 0.25 {}
T {pull-up 2 of 2} -10 550 0 0 0.25 0.25 {}
T {three times M1's W/L, a wider
sense releases too early on a
cold supply ramp} -10 700 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet3_01v8.sym} 390 500 0 0 {name=set W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/vdd.sym} 410 470 0 0 {name=l25 lab=vdd global=false}
N 330 500 370 500 {lab=en_on}
C {devices/lab_pin.sym} 330 500 0 0 {name=l26 lab=en_on}
N 410 530 410 640 {lab=nsb}
T {presets nsb within a 20 us
enable pulse at sf, 0 C,
standard Vt for low leakage} 510 470 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 790 520 2 1 {name=kc W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/vdd.sym} 790 490 0 0 {name=l27 lab=vdd global=false}
N 790 550 790 640 {lab=nsb}
T {holds nsb up while the kick runs;
6 um lowers the peak to 2.5 but
slows the wake-up at sf, 70 C,
0.9 V to 540 us} 900 470 0 0 0.25 0.25 {}
N -110 640 790 640 {lab=nsb}
C {devices/lab_wire.sym} 200 640 0 0 {name=l28 lab=nsb}

C {sky130_fd_pr/nfet3_01v8.sym} 350 760 0 1 {name=kick W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=2.0 ps=2.0 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 350 860 0 1 {name=kon W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/gnd.sym} 330 890 0 0 {name=l29 lab=vss global=false}
N 330 730 330 700 {lab=pg}
N 290 700 330 700 {lab=pg}
C {devices/lab_pin.sym} 290 700 0 0 {name=l30 lab=pg}
N 330 790 330 830 {lab=ps}
C {devices/lab_wire.sym} 330 810 0 0 {name=l31 lab=ps}
N 450 640 450 760 {lab=nsb}
N 370 760 450 760 {lab=nsb}
N 370 860 410 860 {lab=en_on}
C {devices/lab_pin.sym} 410 860 0 1 {name=l32 lab=en_on}
T {pulls pg down with a few hundred
nA, its gate load slows the release} -50 780 0 0 0.25 0.25 {}
T {series switch, open in power-down} -50 855 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet3_01v8.sym} 710 760 0 1 {name=knon W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 670 860 0 0 {name=kng W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=2.0 ps=2.0 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/vdd.sym} 690 730 0 0 {name=l33 lab=vdd global=false}
N 690 790 690 830 {lab=kn}
C {devices/lab_wire.sym} 690 810 0 1 {name=l34 lab=kn}
N 570 640 570 860 {lab=nsb}
N 570 860 650 860 {lab=nsb}
N 730 760 770 760 {lab=en_on}
C {devices/lab_pin.sym} 770 760 0 1 {name=l35 lab=en_on}
N 690 890 690 920 {lab=ng}
C {devices/lab_pin.sym} 690 920 0 0 {name=l36 lab=ng}
T {series switch, open in power-down} 860 750 0 0 0.25 0.25 {}
T {lifts ng to the release level,
so M1 and M2 start with pg} 790 850 0 0 0.25 0.25 {}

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

T {supply-edge kick, restarts the core after a supply dip} -250 1000 0 0 0.3 0.3 {}
T {A supply step lifts pg with vdd through the pfet gates and leaves ng charged,
so the start-up above sees a running core. xec carries the step onto eg, and xek
pulls pg down until xer, at a core current, drains eg again. xeq holds eg near a
standard threshold, which bounds the kick where the step is large.} -250 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 10 1190 2 1 {name=ec W=28 L=13 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/vdd.sym} 10 1160 0 0 {name=l101 lab=vdd global=false}
N 10 1220 10 1240 {lab=eg}
N 10 1240 140 1240 {lab=eg}
N 140 1240 480 1240 {lab=eg}
N 480 1240 720 1240 {lab=eg}
N 720 1240 960 1240 {lab=eg}
N 960 1240 960 1270 {lab=eg}
N 960 1270 960 1290 {lab=eg}
N 900 1270 960 1270 {lab=eg}
N 900 1270 900 1320 {lab=eg}
N 900 1320 940 1320 {lab=eg}
C {sky130_fd_pr/nfet3_01v8.sym} 940 1320 0 0 {name=eq W=3 L=0.6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/gnd.sym} 960 1350 0 0 {name=l111 lab=vss global=false}
T {holds eg near a standard Vt;
without it the outputs peak at
6.5 uA after a return to 1.2 V,
a limiter on ng instead stops the
restart after a dip to 0 V cold} 880 1380 0 0 0.25 0.25 {}
C {devices/lab_wire.sym} 300 1240 0 0 {name=l102 lab=eg}
T {28 x 13 um, 0.7 pF: 24 x 13 um
leaves 177 us of dip settling at
slow_cold once extracted, and a
larger one raises the output peak
after a return to 1.2 V} 130 1100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 200 1320 0 0 {name=ek W=3 L=0.6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
N 140 1240 140 1320 {lab=eg}
N 140 1320 180 1320 {lab=eg}
N 220 1270 220 1290 {lab=pg}
N 220 1270 320 1270 {lab=pg}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l103 lab=pg}
C {devices/gnd.sym} 220 1350 0 0 {name=l104 lab=vss global=false}
T {lvt, W/L 5: a standard-Vt kick
at the step's 0.45 V settles the
dip in 225 to 249 us cold} -240 1290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 460 1320 0 0 {name=er W=1.5 L=4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
N 480 1240 480 1290 {lab=eg}
N 400 1320 440 1320 {lab=ng}
C {devices/lab_pin.sym} 400 1320 0 0 {name=l105 lab=ng}
C {devices/gnd.sym} 480 1350 0 0 {name=l106 lab=vss global=false}
T {drains eg at about M1's current
over 3, so the kick ends within
tens of us; W = 3, L = 8 loads
ng and raises the wake-up peak} 380 1380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet3_01v8.sym} 700 1320 0 0 {name=ep W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
N 720 1240 720 1290 {lab=eg}
N 640 1320 680 1320 {lab=en_off}
C {devices/lab_pin.sym} 640 1320 0 0 {name=l107 lab=en_off}
C {devices/gnd.sym} 720 1350 0 0 {name=l108 lab=vss global=false}
T {holds eg at vss in power-down,
where xer is off, so eg cannot
drift up by leakage} 640 1380 0 0 0.25 0.25 {}
