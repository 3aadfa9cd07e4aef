===========================================
Weight trim switches at the copy's source
===========================================

The first weight trim of core A switched each group of copy fingers with a pfet_01v8 between vdd and the group's sources, its gate at vss. At nanoamps the copy's fingers run in weak inversion, so each millivolt dropped at a group's source costs that group about 4 % of its current. pfet_01v8 is barely on at a gate drive of 0.9 V at the slow pfet corners, and an 8 um switch on the sign group moved the copy at code 0 by -0.46 % at tt, 0 C, 0.9 V and by -1.14 % at sf, 0 C, 0.9 V. The shift also changed with temperature (-0.62 % at 0 C and -0.09 % at 70 C at ss, 0.9 V), which is a weight error of the same size as a trim step. A 32 um switch still left -0.37 % at sf, 0 C, 0.9 V (scratch decks on the schematic netlist of core A alone into the bank diode).

A second cut turned the groups off at their gates, through a transmission gate from ``pg`` and a pull-up, with every group's cascode fingers sharing the copy's nodes. It scaled the copy exactly but left a trim without a switch in series with its unit, and its pass gates used an lvt nfet.

Each group now has its own internal and drain nodes, and a standard-threshold nfet switch in series at its drain joins it to ``src``. The copy's lower half stays saturated, so the few millivolts that the switch drops never reach the group's current, and an open switch leaves the group with no path at all. The copy then scales with the code within 0.1 % of its ideal steps, and the code-0 copy moved by -0.0125 % at typical and +0.011 % at sf, 0 C, 0.9 V (scratch decks on the schematic netlist).

The first drain switches were 0.5 um long, with 12.5 um of width for each copy finger, so that the sign group drops only about 8 mV at ss, 0 C, 0.9 V, where ``src`` leaves them 0.44 V of gate drive. When the hold releases ``src`` at a start, an on switch's channel charge must come from the copy, and the slow_cold wake-up rose from 106 to 139 us and the power-on settling to 194 us against its 200 us limit. The switch junctions on ``src`` also raised the trimmed part's coefficient at typical from 199.2 to 202.5 ppm/C, over its 200 ppm/C target (``signoff sim`` of the poweron, wakeup and trim benches on the extracted leaves). The switches are now 0.3 um long with the same W / L, which cuts their channel area to about a third and their junctions to 0.6 times. The power-on settling at slow_cold reads 177.6 us and the trimmed coefficient at typical 196.9 ppm/C in the same runs, and the leaf passes DRC and LVS with the short nfets' gate pads joined at both ends of each row.
