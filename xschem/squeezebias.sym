v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* squeezebias.sym  Symbol of the 10 nA reference macro
* ------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist squeezebias"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path squeezebias.sym]]/../build/spice/squeezebias.spice])"
}
V {}
S {}
E {}
L 4 -130 -60 130 -60 {}
L 4 -130 60 130 60 {}
L 4 -130 -60 -130 60 {}
L 4 130 -60 130 60 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=vdd dir=inout}
L 4 -150 -40 -130 -40 {}
T {vdd} -125 -46 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=vss dir=inout}
L 4 -150 40 -130 40 {}
T {vss} -125 34 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=en dir=in}
L 4 -150 0 -130 0 {}
T {en} -125 -6 0 0 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=out_a dir=out}
L 4 130 -20 150 -20 {}
T {out_a} 125 -26 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=out_b dir=out}
L 4 130 20 150 20 {}
T {out_b} 125 14 0 1 0.2 0.2 {}
T {@symname} -130 -85 0 0 0.3 0.3 {}
T {@name} 130 -85 0 1 0.3 0.3 {}
