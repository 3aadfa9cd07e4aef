* ptat_xhigh: Core B alone, sinking from a next-stage pfet diode
* ------------------------------------------------------------------
* ptat_xhigh.sp  Core B alone under a pfet diode load
* ------------------------------------------------------------------

* supply
vsup   vdd_src 0       {vdd}
rsup   vdd_src vdd     10

* enables, power-down then a real edge at 20 us
von    on_src  0       pwl(0 0 20u 0 20.002u {vdd})
voff   off_src 0       pwl(0 {vdd} 20u {vdd} 20.002u 0)
ron    on_src  en_on   1k
roff   off_src en_off  1k

xdut   vdd 0 en_on en_off snk ptat_xhigh

* next stage, a pfet_01v8_lvt diode to vdd
vmeas  load    snk     0
xload  load    load    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the load of every output bench

.control
option numdgt=7
tran 1u 600u
meas tran isnk_a avg i(vmeas) from=500u to=600u
meas tran ioff_a avg i(vmeas) from=10u to=19u
let isnk = isnk_a * 1e9
let isnk_off = ioff_a * 1e9
print isnk isnk_off
shell python3 $ROOT/measure/cpu_time.py
.endc
.end
