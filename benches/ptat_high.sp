* ptat_high: Core A alone, sourcing into the output bank diode
* ------------------------------------------------------------------
* ptat_high.sp  Core A alone into the output bank diode
* ------------------------------------------------------------------

* supply
vsup   vdd_src 0       {vdd}
rsup   vdd_src vdd     10

* enables, power-down then a real edge at 20 us
von    on_src  0       pwl(0 0 20u 0 20.002u {vdd})
voff   off_src 0       pwl(0 {vdd} 20u {vdd} 20.002u 0)
ron    on_src  en_on   1k
roff   off_src en_off  1k

xdut   vdd 0 en_on en_off src 0 0 0 0 0 ptat_high

* next stage, the output bank's self-cascoded diode
vmeas  src     diff    0
xdc    diff    diff    dx   0 sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; as the bank diode cascode
xd     dx      diff    0    0 sky130_fd_pr__nfet_01v8 w=16.8 l=4 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 ; the bank diode's 40 units at code 0

.control
option numdgt=7
tran 1u 600u
meas tran isrc_a avg i(vmeas) from=500u to=600u
meas tran ioff_a avg i(vmeas) from=10u to=19u
let isrc = isrc_a * 1e9
let isrc_off = ioff_a * 1e9
print isrc isrc_off
rusage time
.endc
.end
