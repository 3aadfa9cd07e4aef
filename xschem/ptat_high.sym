v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* ptat_high.sym  Symbol of PTAT core A with trimmed copy
* ------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -50 130 -50 {}
L 4 -130 110 130 110 {}
L 4 -130 -50 -130 110 {}
L 4 130 -50 130 110 {}
B 5 147.5 -32.5 152.5 -27.5 {name=vdd dir=inout}
L 4 130 -30 150 -30 {}
T {vdd} 125 -36 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=vss dir=inout}
L 4 130 -10 150 -10 {}
T {vss} 125 -16 0 1 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=en_on dir=in}
L 4 -130 -30 -150 -30 {}
T {en_on} -125 -36 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=en_off dir=in}
L 4 -130 -10 -150 -10 {}
T {en_off} -125 -16 0 0 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=src dir=out}
L 4 130 10 150 10 {}
T {src} 125 4 0 1 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=tc4 dir=in}
L 4 -130 10 -150 10 {}
T {tc4} -125 4 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=tc3 dir=in}
L 4 -130 30 -150 30 {}
T {tc3} -125 24 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=tc2 dir=in}
L 4 -130 50 -150 50 {}
T {tc2} -125 44 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=tc1 dir=in}
L 4 -130 70 -150 70 {}
T {tc1} -125 64 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=tc0 dir=in}
L 4 -130 90 -150 90 {}
T {tc0} -125 84 0 0 0.2 0.2 {}
T {@symname} -130 -75 0 0 0.3 0.3 {}
T {@name} 130 -75 0 1 0.3 0.3 {}
