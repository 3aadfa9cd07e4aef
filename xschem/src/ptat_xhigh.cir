* ------------------------------------------------------------------
* ptat_xhigh.cir  PTAT core B on res_xhigh_po with copy
* ------------------------------------------------------------------
*.pininfo vdd:B vss:B en_on:I en_off:I snk:O
.subckt ptat_xhigh vdd vss en_on en_off snk

* core pair, K = 8, self-cascoded
* Lone nfet_01v8_lvt units move 16 %/V with drain voltage in weak inversion
* at any length, so each unit gets a wide cascode half on the same gate.
xm1   n1x ng vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit, half the W/L of core A for its 8.5 nA
xm1c  ng ng n1x vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; self-cascode, holds n1x near 65 mV
xm2a  n2x ng vr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; K unit 1 of 8
xm2b  n2x ng vr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; K unit 2 of 8
xm2c  n2x ng vr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; K unit 3 of 8
xm2d  n2x ng vr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; K unit 4 of 8
xm2e  n2x ng vr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; K unit 5 of 8
xm2f  n2x ng vr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; K unit 6 of 8
xm2g  n2x ng vr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; K unit 7 of 8
xm2h  n2x ng vr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; K unit 8 of 8
xm2ca pg ng n2x vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; cascode half 1 of 8, shields M2 from pg
xm2cb pg ng n2x vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; cascode half 2 of 8
xm2cc pg ng n2x vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; cascode half 3 of 8
xm2cd pg ng n2x vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; cascode half 4 of 8
xm2ce pg ng n2x vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; cascode half 5 of 8
xm2cf pg ng n2x vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; cascode half 6 of 8
xm2cg pg ng n2x vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; cascode half 7 of 8
xm2ch pg ng n2x vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; cascode half 8 of 8

* pfet mirror, self-cascoded
xp1u  x1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=180 l=1 nf=18 ad=26.1 as=29 pd=185.2 ps=205.8 ; current density of core A
xp1l  ng pg x1 vdd sky130_fd_pr__pfet_01v8 w=180 l=0.5 nf=18 ad=26.1 as=29 pd=185.2 ps=205.8 ; cascode half, short so it adds little gate load
xp2u  x2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=180 l=1 nf=18 ad=26.1 as=29 pd=185.2 ps=205.8 ; diode, matched to xp1u
xp2l  pg pg x2 vdd sky130_fd_pr__pfet_01v8 w=180 l=0.5 nf=18 ad=26.1 as=29 pd=185.2 ps=205.8 ; diode cascode half

* resistor, 8 segments of res_xhigh_po
xr1   vr r1 vss sky130_fd_pr__res_xhigh_po_0p35 l=145 mult=1 ; segment 1 of 8
xr2   r1 r2 vss sky130_fd_pr__res_xhigh_po_0p35 l=145 mult=1 ; segment 2 of 8
xr3   r2 r3 vss sky130_fd_pr__res_xhigh_po_0p35 l=145 mult=1 ; segment 3 of 8
xr4   r3 r4 vss sky130_fd_pr__res_xhigh_po_0p35 l=145 mult=1 ; segment 4 of 8
xr5   r4 r5 vss sky130_fd_pr__res_xhigh_po_0p35 l=145 mult=1 ; segment 5 of 8
xr6   r5 r6 vss sky130_fd_pr__res_xhigh_po_0p35 l=145 mult=1 ; segment 6 of 8
xr7   r6 r7 vss sky130_fd_pr__res_xhigh_po_0p35 l=145 mult=1 ; segment 7 of 8
xr8   r7 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=145 mult=1 ; segment 8 of 8

* start-up, armed while ng is low, released by M1's own current
* The pull-up and the sense share the gate ng, so the kick re-arms from a
* static path whenever the core dies.
xsu1  pu1 ng  vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=2.0 ps=2.0 ; two in series, w = 0.42 um fails the ss model check
xsu2  nsb ng  pu1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=2.0 ps=2.0 ; pull-up 2 of 2
xset  nsb en_on vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; presets nsb within a 20 us enable pulse at sf, 0 C, standard Vt for low leakage
xsd   nsb ng  vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; three times M1's W/L, a wider sense releases too early on a cold supply ramp
xkick pg  nsb ps  vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=2.0 ps=2.0 ; pulls pg down with a few hundred nA, its gate load slows the release
xkon  ps  en_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series switch, open in power-down
xkng  kn  nsb ng  vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=2.0 ps=2.0 ; lifts ng to the release level, so M1 and M2 start with pg
xknon vdd en_on kn vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series switch, open in power-down
xkc   nsb vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 ; arms nsb during a supply ramp with en tied high, 8.5 um is too small once extracted

* power-down clamps
xcp   pg en_on vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; pfet gates to vdd, resets pg within a 20 us enable pulse at sf, 0 C
xcn   ng en_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt gates to vss

* copy of I_B out of the difference node
xcb   nbx ng vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to xm1
xcbc  snk ng nbx vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; matched to xm1c
.ends
