* copy: Output bank copy error into next-stage loads
* ------------------------------------------------------------------
* output_bank.sp  Output bank copy error into next-stage loads
* ------------------------------------------------------------------

* ==== Supply and enable =============================================
vsup    vdd_src  0        {vdd}
rsup    vdd_src  vdd      10
ven     en_src   0        pwl(0 {vdd} 20u {vdd} 20.002u 0)
ren     en_src   en_off   1k

* ==== Difference current ============================================
* An ideal source stands in for the cores' high-impedance copies, and
* stays off in power-down as they do.
iin     vdd      in_meas  pwl(0 0 20u 0 20.002u 10n)
vmeas   in_meas  diff     0

* ==== Bank ==========================================================
xdut    vdd 0 en_off diff out_a out_b 0 0 0 0 0 0  output_bank

* ==== Next-stage loads ==============================================
vmeas_a load_a   out_a    0
vmeas_b load_b   out_b    0
xload_a load_a load_a vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_b load_b load_b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
tran 1u 1m
meas tran iin  avg i(vmeas)   from=900u to=1m
meas tran ia   avg i(vmeas_a) from=900u to=1m
meas tran ib   avg i(vmeas_b) from=900u to=1m
let error_a = 100 * abs(ia / iin - 1)
let error_b = 100 * abs(ib / iin - 1)
echo "copy_error = $&error_a"
echo "copy_error = $&error_b"
rusage time
.endc
.end
