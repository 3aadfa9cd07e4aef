* output: Output current of the whole macro after power-down
* ------------------------------------------------------------------
* macro.sp  Output current of the whole macro after power-down
* ------------------------------------------------------------------
.include benches/fixture.spice

* ==== Supply and enable =============================================
vsup  vdd_src 0 {vdd}
ven   en_src  0 pwl(0 0 20u 0 20.002u {vdd})

.control
option numdgt=7
tran 1u 600u
meas tran ia avg i(vmeas_a) from=500u to=600u
meas tran ib avg i(vmeas_b) from=500u to=600u
let iout_a = ia * 1e9
let iout_b = ib * 1e9
echo "iout = $&iout_a"
echo "iout = $&iout_b"
shell python3 $ROOT/measure/cpu_time.py
.endc
.end
