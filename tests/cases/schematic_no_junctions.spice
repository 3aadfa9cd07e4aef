* ------------------------------------------------------------------
* schematic_no_junctions.spice  Inverter with junction areas left out
* ------------------------------------------------------------------
.subckt inverter vdd vss a y
Xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=0 pd=8.58 ps=8.58 mult=1 m=1
Xn1 y a vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 as=0.29 ps=2.58 mult=1 m=1
.ends
