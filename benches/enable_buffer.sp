* delay: Enable buffer edges into the clamp and switch gates
* ------------------------------------------------------------------
* enable_buffer.sp  Enable buffer edges into its next stage
* ------------------------------------------------------------------

* ==== Supply and enable =============================================
vsup    vdd_src  0        {vdd}
rsup    vdd_src  vdd      10
ven     en_src   0        pwl(0 0 2u 0 2.002u {vdd} 12u {vdd} 12.002u 0)
ren     en_src   en       1k

* ==== Buffer ========================================================
xdut    vdd 0 en en_on en_off  enable_buffer

* ==== en_on loads, both cores =======================================
* Each gate sees its own rail on source and drain.
xcp_a   vdd en_on  vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; pg clamp
xpre_a  vdd en_on  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; st preset
xson_a  0   en_on  0   0   sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; floor switch
xkl_a   0   en_on  0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=10 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; kick limit
xfl_a   vdd en_on  0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; lift limit
xcp_b   vdd en_on  vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; pg clamp
xpre_b  vdd en_on  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; st preset
xson_b  0   en_on  0   0   sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; floor switch
xkl_b   0   en_on  0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=10 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; kick limit
xfl_b   vdd en_on  0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; lift limit

* ==== en_off loads, both cores and the bank =========================
xcn_a   0   en_off 0   0   sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; ng clamp
xcn_b   0   en_off 0   0   sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; ng clamp
xcn_bk  0   en_off 0   0   sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; diff clamp

.control
option numdgt=7
tran 0.5n 22u
let en_n     = v(en) / v(vdd)
let en_on_n  = v(en_on) / v(vdd)
let en_off_n = v(en_off) / v(vdd)

* wake: en rising to en_on at 90 %
meas tran t_rise  when en_n=0.5 rise=1
meas tran t_on    when en_on_n=0.9 rise=1
* power-down: en falling to en_off at 90 %
meas tran t_fall  when en_n=0.5 fall=1
meas tran t_off   when en_off_n=0.9 rise=1 td=10u
let delay_on  = (t_on - t_rise) * 1e6
let delay_off = (t_off - t_fall) * 1e6
echo "t_delay = $&delay_on"
echo "t_delay = $&delay_off"
shell python3 $ROOT/measure/cpu_time.py
.endc
.end
