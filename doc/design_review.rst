=============================
squeezebias design review
=============================

1 Findings on the plan
======================

The plan of squeezebias was reviewed before any circuit was drawn, and a second reading added the cases of section 2. Each finding is kept here with the case that fails, its fix in the circuit and the test or run that covers it. Rows are checked by ``signoff run signoff/squeezebias.toml`` on the schematic netlists unless a row says otherwise.

The findings of the first review are listed in the following table.

+----+--------------------------------+----------+-------------------------------------------+----------------------------------------------+------------------------------------------------+
| #  | Finding                        | Severity | Failing case                              | Fix                                          | Covered by                                     |
+====+================================+==========+===========================================+==============================================+================================================+
| 1  | pfet_01v8 has no headroom at   | serious  | A pfet_01v8 load of 4 by 4 um passes only | Loads are pfet_01v8_lvt diodes. The core's   | output_current and line_sensitivity at         |
|    | 0.9 V and 0 C                  |          | 2 to 3 nA at 0.9 V and 0 C.               | pfet diodes are W/L near 270 at L = 1 um.    | slow_cold; operating prints ``vout_min``       |
+----+--------------------------------+----------+-------------------------------------------+----------------------------------------------+------------------------------------------------+
| 2  | Resistor voltage ignores the   | serious  | Resistors sized for 70 mV miss            | Resistors sized from the simulated resistor  | function_typical; tempco at every corner       |
|    | body effect                    |          | function_typical.                         | voltage (about 58 mV) and the weight set on  |                                                |
|    |                                |          |                                           | the card tempco bench.                       |                                                |
+----+--------------------------------+----------+-------------------------------------------+----------------------------------------------+------------------------------------------------+
| 3  | Matching, wake-up and line     | serious  | Long gate-node pfets miss 200 us, short   | Gate-node pfets at L = 1 um with short       | wakeup_time and line_sensitivity at every      |
|    | sensitivity pull pfet L three  |          | plain copies miss 10 %/V.                 | cascode halves. Every mirror, copy and the   | corner, wakeup_time at the crossing corners.   |
|    | ways                           |          |                                           | lvt pair are self-cascoded.                  |                                                |
+----+--------------------------------+----------+-------------------------------------------+----------------------------------------------+------------------------------------------------+
| 4  | A bridging start-up can hold a | serious  | A tied-gate state of 1 to 2 nA, and a     | Each start-up pulls its pfet gate to vss and | startup_high, startup_xhigh, mismatch_startup; |
|    | false state, and a dead core   |          | dead core B leaving about 15 nA at the    | releases on its own M1 current. Every        | dead-core cases in                             |
|    | can pass                       |          | output.                                   | settled figure needs both cores started.     | ``tests/test_measure_post.py``                 |
+----+--------------------------------+----------+-------------------------------------------+----------------------------------------------+------------------------------------------------+
| 5  | The model fault would be       | serious  | A fault on the copy moves the fitted      | The model fits each core from its own        | Not yet covered, the model and its fault are   |
|    | absorbed by the model's fit    |          | model with it.                            | resistor branch.                             | not built.                                     |
+----+--------------------------------+----------+-------------------------------------------+----------------------------------------------+------------------------------------------------+
| 6  | Power-down leaks through the   | minor    | About 0.36 nA per core through the K-unit | Kept under 0.6 nA per core, with long        | powerdown_current                              |
|    | lvt pair                       |          | lvt device at fast_hot.                   | nfet_01v8 outputs.                           |                                                |
+----+--------------------------------+----------+-------------------------------------------+----------------------------------------------+------------------------------------------------+
| 7  | Ramp settling time can print   | minor    | Outputs settled before the ramp ends give | The ramp bench prints max(0, last exit minus | ``ramp_settled_early`` and the ramp cases in   |
|    | negative                       |          | a negative time.                          | ramp end).                                   | ``tests/test_measure_post.py``                 |
+----+--------------------------------+----------+-------------------------------------------+----------------------------------------------+------------------------------------------------+
| 8  | A tempco row judged in stock   | minor    | Stock ngspice reads about 2,000 ppm/C.    | The tempco bench restores the card           | tempco at every corner;                        |
|    | ngspice blocks every release   |          |                                           | coefficients in a copy of the resistor file  | ``tests/test_res_xhigh_card.py``               |
|    |                                |          |                                           | and prints the stock figure beside them.     |                                                |
+----+--------------------------------+----------+-------------------------------------------+----------------------------------------------+------------------------------------------------+
| 9  | Temperature sweeps from        | minor    | Sixteen started transients a corner.      | Points run as parallel one-thread ngspice    | CPU time in each bench's log; the run time in  |
|    | power-down multiply run time   |          |                                           | runs and every bench logs its CPU time.      | the ``.ci/run`` log                            |
+----+--------------------------------+----------+-------------------------------------------+----------------------------------------------+------------------------------------------------+
| 10 | pfet_01v8 is too weak for the  | minor    | A small pfet_01v8 inverter misses the     | Enable buffer, clamps and start-ups use      | wakeup_time at slow_cold                       |
|    | enable path                    |          | 2 us budget at slow and 0 C.              | pfet_01v8_lvt pull-ups.                      |                                                |
+----+--------------------------------+----------+-------------------------------------------+----------------------------------------------+------------------------------------------------+

The model fault of finding 5, an output copy drawn with one finger more, is planned but not planted, because the model and its bench are not built.

2 Cases of the second review
============================

The second review found one case, which holds for the plan.

+----+--------------------------------+------------------------------------------------+-----------------------------------------------+-----------------------------------------------+
| #  | Case                           | Check run here                                 | Fix                                           | Covered by                                    |
+====+================================+================================================+===============================================+===============================================+
| 11 | A 1 % weight error costs 23 to | ``signoff sim ... tempco --corner typical``    | The transistor-caused drift of I_A / I_B over | Project row weight_drift on the line bench,   |
|    | 30 ppm/C, not the planned 10   | with core B's resistor 1 % longer and 1 %      | the supply range is budgeted at 1.5 %. Core   | at most 1.5 % at every corner (worst 0.11 %,  |
|    |                                | shorter on the schematic moved tc_ppm from     | B's mirror and pair are self-cascoded, so the | slow_cold); tempco at every corner            |
|    |                                | 174.7 to 194.6 and 158.0 ppm/C, so about 17 to | plain mirror's 4.6 %/V does not arise.        |                                               |
|    |                                | 20 ppm/C per 1 % at typical.                   |                                               |                                               |
+----+--------------------------------+------------------------------------------------+-----------------------------------------------+-----------------------------------------------+

The weight_drift figure is the change of the ratio of the two resistor voltages over the line bench's step from 0.9 to 1.2 V. The resistors do not move in that step, so the ratio follows I_A / I_B. The drift of the weight between corners shows in the tempco row at each corner and has no row of its own.
