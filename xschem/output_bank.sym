v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* output_bank.sym  Symbol of the output bank with its trim word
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
L 4 -130 -80 130 -80 {}
L 4 -130 80 130 80 {}
L 4 -130 -80 -130 80 {}
L 4 130 -80 130 80 {}
B 5 147.5 -62.5 152.5 -57.5 {name=vdd dir=inout}
L 4 130 -60 150 -60 {}
T {vdd} 125 -66 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=vss dir=inout}
L 4 130 -40 150 -40 {}
T {vss} 125 -46 0 1 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=en_off dir=in}
L 4 -130 -60 -150 -60 {}
T {en_off} -125 -66 0 0 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=diff dir=inout}
L 4 130 -20 150 -20 {}
T {diff} 125 -26 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=out_a dir=out}
L 4 130 0 150 0 {}
T {out_a} 125 -6 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=out_b dir=out}
L 4 130 20 150 20 {}
T {out_b} 125 14 0 1 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=mag5 dir=in}
L 4 -130 -40 -150 -40 {}
T {mag5} -125 -46 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=mag4 dir=in}
L 4 -130 -20 -150 -20 {}
T {mag4} -125 -26 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=mag3 dir=in}
L 4 -130 0 -150 0 {}
T {mag3} -125 -6 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=mag2 dir=in}
L 4 -130 20 -150 20 {}
T {mag2} -125 14 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=mag1 dir=in}
L 4 -130 40 -150 40 {}
T {mag1} -125 34 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=mag0 dir=in}
L 4 -130 60 -150 60 {}
T {mag0} -125 54 0 0 0.2 0.2 {}
T {@symname} -130 -105 0 0 0.3 0.3 {}
T {@name} 130 -105 0 1 0.3 0.3 {}
