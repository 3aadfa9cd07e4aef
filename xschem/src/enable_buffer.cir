* ------------------------------------------------------------------
* enable_buffer.cir  Enable inverters driving the clamps
* ------------------------------------------------------------------
*.pininfo vdd:B vss:B en:I en_on:O en_off:O
.subckt enable_buffer vdd vss en en_on en_off
xp1   en_off en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; standard Vt, lvt leaks 9 nA at fs, 70 C
xn1   en_off en vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long enough for low leakage
xp2   en_on en_off vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; W/L 4 charges en_on within 1 us at sf, 0.9 V, 0 C
xn2   en_on en_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xn1
.ends
