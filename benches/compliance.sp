* compliance: Output current against output voltage
* ------------------------------------------------------------------
* compliance.sp  Output current against output voltage
* ------------------------------------------------------------------
.include spice/squeezebias.spice

* supply and enable edge after power-down
vsup    vdd_src  0        {vdd}
rsup    vdd_src  vdd      10
ven     en_src   0        pwl(0 0 10u 0 10.002u {vdd})
ren     en_src   en       1k

xdut    vdd 0 en out_a out_b  squeezebias

* out_b keeps the next stage's diode
vmeas_b load_b   out_b    0
xload_b load_b load_b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* out_a is forced from vdd down to 0 V over 2 ms once the outputs settle.
* At 0.5 V/ms the output node's own capacitance adds well under 0.1 %.
vforce  force    0        pwl(0 {vdd} 600u {vdd} 2.6m 0)
rforce  force    sense_a  10k
vmeas_a sense_a  out_a    0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 2u 2.6m
let iout_a = i(vmeas_a)
let iout_b = i(vmeas_b)
let vout_a = v(out_a)
let vout_b = v(out_b)
wrdata wave.txt vout_a iout_a vout_b iout_b
shell python3 $ROOT/measure/cpu_time.py
.endc
.end
