* ------------------------------------------------------------------
* output_bank.cir  Difference diode and two 1:1 output sinks
* ------------------------------------------------------------------
*.pininfo vss:B en_off:I diff:B out_a:O out_b:O
.subckt output_bank vss en_off diff out_a out_b

* diode, self-cascoded
xd    dx diff vss vss sky130_fd_pr__nfet_01v8 w=6 l=10 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; long channel, low leakage in power-down
xdc   diff diff dx vss sky130_fd_pr__nfet_01v8 w=18 l=1 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; 30 times the W/L, holds dx near 60 mV

* 1:1 output copies
xoa   ax diff vss vss sky130_fd_pr__nfet_01v8 w=6 l=10 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matched to xd
xoac  out_a diff ax vss sky130_fd_pr__nfet_01v8 w=18 l=1 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; cascode half, the output swings with vdd
xob   bx diff vss vss sky130_fd_pr__nfet_01v8 w=6 l=10 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matched to xd
xobc  out_b diff bx vss sky130_fd_pr__nfet_01v8 w=18 l=1 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; as xoac

* power-down clamp
xcn   diff en_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the output gates at vss
.ends
