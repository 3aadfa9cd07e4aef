* ------------------------------------------------------------------
* output_bank.cir  Difference diode and two 1:1 output sinks
* ------------------------------------------------------------------
*.pininfo vss:B en_off:I diff:B out_a:O out_b:O
.subckt output_bank vss en_off diff out_a out_b
xd    diff diff vss vss sky130_fd_pr__nfet_01v8 w=6 l=10 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; long channel for low drain sensitivity
xoa   out_a diff vss vss sky130_fd_pr__nfet_01v8 w=6 l=10 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 1:1 copy to out_a
xob   out_b diff vss vss sky130_fd_pr__nfet_01v8 w=6 l=10 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 1:1 copy to out_b
xcn   diff en_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gate clamp in power-down

* wire estimates
cw1   diff vss 10f
.ends
