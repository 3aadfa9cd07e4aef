* ----------------------------------------------------------------------------
* fixture.spice    Macro under test with its supply, enable and loads
* ----------------------------------------------------------------------------
* Each deck defines vsup (node vdd_src) and ven (node en_src) itself.

* ==== Source impedance ======================================================
rsup    vdd_src  vdd      10
ren     en_src   en       1k

* ==== Macro =================================================================
xdut    vdd 0 en out_a out_b  squeezebias

* ==== Next-stage loads ========================================================
* Ammeters sit between each output and its pfet_01v8_lvt diode, so i(vmeas) is the sunk current.
vmeas_a load_a   out_a    0
vmeas_b load_b   out_b    0
xload_a load_a load_a vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_b load_b load_b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
