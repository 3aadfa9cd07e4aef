v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* ptat_high.sym  Symbol of PTAT core A with copy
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
L 4 -130 30 130 30 {}
L 4 -130 -50 -130 30 {}
L 4 130 -50 130 30 {}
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
T {@symname} -130 -75 0 0 0.3 0.3 {}
T {@name} 130 -75 0 1 0.3 0.3 {}
