* example: squeezebias model in place of the macro
* ------------------------------------------------------------------
* example.sp  Behavioural model with its next-stage loads
* ------------------------------------------------------------------
* Run from the repository root after make: ngspice -b model/example.sp

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include squeezebias_typical.spice
.temp 27

* model under the macro's name and port order
.subckt squeezebias vdd vss en out_a out_b
nref  vdd vss en out_a out_b squeezebias_fit
.ends

* supply and enable, each through its source impedance
vsup  vdd_src 0      1.0
rsup  vdd_src vdd    10
ven   en_src  0      pwl(0 0 20u 0 20.002u 1.0)
ren   en_src  en     1k

xbias vdd 0 en out_a out_b squeezebias

* next stages, pfet_01v8_lvt diodes to vdd
vmeas_a load_a out_a 0
vmeas_b load_b out_b 0
xload_a load_a load_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_b load_b load_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
pre_osdi build/model/squeezebias.osdi
set num_threads=1
tran 1u 400u
meas tran iout_a find i(vmeas_a) at=400u
meas tran iout_b find i(vmeas_b) at=400u
meas tran t_half when i(vmeas_a)=5n rise=1
let iout_a_na = iout_a * 1e9
let iout_b_na = iout_b * 1e9
let t_half_us = (t_half - 20u) * 1e6
print iout_a_na iout_b_na t_half_us
.endc
.end
