===========================================
Start-up decided by the core's own currents
===========================================

The third start-up decides whether to kick from the core's present state alone. A replica of half of M1 with its source on ``vr`` (``xmr``) and half of M1 with its source at vss (``xmf``) sit on ``ng``. A pfet mirror of five times the replica's current pulls the decision node ``st`` up and ``xmf`` pulls it down, so ``st`` is high while the resistor voltage lies below about three quarters of its operating value, whatever the current's magnitude, and low above it. While ``st`` is high, a switch passes a limited kick (an nfet_01v8 of 0.5 / 10 um gated by ``en_on``) from ``pg`` to vss, a second switch passes a limited lift (0.5 / 20 um) from vdd into ``ng``, and a small nfet_01v8_lvt holds the difference node at vss, so neither output moves until both cores have released.

A dead core carries picoamps, which move ``st`` by about 0.2 V a millisecond. Two static paths give ``st`` its dead state. A pfet gated by ``en_on`` holds ``st`` at vdd in power-down, when the clamps hold the core dead. Five nfet_01v8 of 0.5 / 20 um in series, gated by ``pg``, draw tens of nanoamps while ``pg`` sits near vdd (a dead core after a supply ramp or dip with ``en`` high), and a mirror of 1 to about 480 passes a fraction of a nanoamp of it onto ``st``. At the operating point ``pg`` lies 0.55 to 0.75 V below vdd and the stack carries almost nothing.

The sizes were first found in transient runs of the macro made outside the repository: the extracted leaves of commit 3661073 with their start-up devices replaced in the extracted netlists, the new nodes given 3 to 5 fF each, and the difference-node capacitor added as an ideal 1 pF. The last four rows of the following table were then run the same way on the extracted leaves of the first drawn revision (commit 357946d), with device sizes changed in the extracted netlists. Each run started from power-down and covered the wake-up at the twenty points of the five processes at 0.9 and 1.2 V and 0 and 70 C, enable pulses of 0.5, 5 and 50 us, supply dips to 0.4 and 0 V, power-on ramps of 10 us and 1 ms, and the 0.3 V supply steps at the five corners. The failures met on the way are listed in the following table, each with its fix.

+------------------------------------------------+------------------------------------------------+------------------------------------------------+
| Attempt                                        | Failure                                        | Fix                                            |
+================================================+================================================+================================================+
| The comparator alone, no dead state            | Cores stay dead after every enable edge, ``st``| Preset in power-down and the floor gated by    |
|                                                | moves at picoamps                              | ``pg``                                         |
+------------------------------------------------+------------------------------------------------+------------------------------------------------+
| Dead state from a long pfet pull-up gated by   | Too weak at 0.9 V and 0 C: both cores dead     | Floor gated by ``pg`` through a 1 to 950       |
| ``ng``                                         | after a 5 us pulse at slow_cold and sf_cold,   | mirror                                         |
|                                                | and after dips to 0 V. Too strong at 1.2 V and |                                                |
|                                                | 70 C: core B kicked at its operating point     |                                                |
|                                                | (71 instead of 66 mV at fast_hot)              |                                                |
+------------------------------------------------+------------------------------------------------+------------------------------------------------+
| Dead state from a pfet with its source on      | A 0.5 us pulse lifted ``pg`` only to 0.46 V,   | As above                                       |
| ``pg`` and its gate on ``ng``                  | the pfet stayed off and both cores dead at     |                                                |
|                                                | typical. At 1.2 V ``pg`` - ``ng`` reaches 0.4 V|                                                |
|                                                | at the operating point, so no threshold serves |                                                |
+------------------------------------------------+------------------------------------------------+------------------------------------------------+
| Kick on ``pg`` with no lift of ``ng``          | ``pg`` falling pulls ``ng`` below vss through  | A lift of ``ng`` through a switch on ``st``    |
|                                                | M2's gate-drain capacitance, the release comes |                                                |
|                                                | late, output peaks of 9 to 40 times            |                                                |
+------------------------------------------------+------------------------------------------------+------------------------------------------------+
| Lift as an nfet follower of ``st``             | The follower and ``xmf`` closed a loop that    | Current limit of 0.5 / 20 um in the lift and   |
| (0.5 / 8 um)                                   | held ``st`` at mid-supply, core A at 45% of its| small switches, so ``st`` carries about 20 fF  |
|                                                | current for 80 us at fast_hot                  |                                                |
+------------------------------------------------+------------------------------------------------+------------------------------------------------+
| Pull-down of ``st`` only while the pfets       | The release waits for the pfets and comes      | Dropped                                        |
| conduct (pfet copy in series with ``xmf``)     | late, output peaks of 13 to 26 times           |                                                |
+------------------------------------------------+------------------------------------------------+------------------------------------------------+
| Comparator mirror of 20 long fingers           | Its gate (about 0.8 pF) rose with the supply   | Mirror of 4 fingers of 1 / 1 um, replica       |
| (1 / 4 um)                                     | on a dip's return and took 300 to 400 us to    | raised to a quarter of M1 (3% more current in  |
|                                                | come back, so a core recovering from the dip   | ``vr``, alike in both cores)                   |
|                                                | was judged running                             |                                                |
+------------------------------------------------+------------------------------------------------+------------------------------------------------+
| Mirror fingers of 1 / 0.5 um and a ratio of 5  | At 1.2 V and 70 C the drain voltage raised the | Fingers of 1 / 1 um and a ratio of 4, so the   |
|                                                | mirror's gain, ``st`` rested at 0.26 V at sf   | release falls near two thirds of the operating |
|                                                | and core B was kicked at its operating point   | resistor voltage                               |
|                                                | (9.15 nA at 0.9 V, 7.29 nA at 1.2 V)           |                                                |
+------------------------------------------------+------------------------------------------------+------------------------------------------------+
| Switches of nfet_01v8                          | ``st`` rose only to 0.4 V in a core recovering | Switches of nfet_01v8_lvt, which still pass    |
|                                                | from a dip at slow_cold, the kick stayed weak  | picoamps with ``st`` at vss                    |
|                                                | and the dip settled in 205 us                  |                                                |
+------------------------------------------------+------------------------------------------------+------------------------------------------------+
| No hold of the outputs                         | After a dip one core restarts before the other,| Hold of the difference node from each core's   |
|                                                | so I_A - I_B alone reaches the outputs: 6.6    | ``st``                                         |
|                                                | times at sf_cold                               |                                                |
+------------------------------------------------+------------------------------------------------+------------------------------------------------+
| Decoupling of ``pg`` to vdd or ``ng`` to vss   | The 0.3 V step in 1 us still peaked at 3.5     | 1 pF MIM from the difference node to vss in    |
| (3 pF each)                                    | times at slow_cold. The surge comes from the   | core A: peak 2.5 at slow_cold. 2 pF gave 2.2,  |
|                                                | difference node, which jumps 50 mV with the    | 3 pF slowed the wake-up past 200 us            |
|                                                | copies' drains                                 |                                                |
+------------------------------------------------+------------------------------------------------+------------------------------------------------+
| Floor mirror of 1 to 950 on the drawn leaves   | ``st`` carries about 40 fF once drawn (26 fF   | Mirror of 1 to 480, made possible by the       |
|                                                | of it the m3 bus), so after a 10 us power-on   | doubled winning leg below, which keeps         |
|                                                | ramp at slow_cold the floor took 250 us to     | release_margin_xhigh at 13 (fast_hot)          |
|                                                | start the cores                                |                                                |
+------------------------------------------------+------------------------------------------------+------------------------------------------------+
| Comparator at a quarter of M1, mirror ratio 4, | After a 0.4 V dip a core at half its current   | Comparator at half of M1 and a ratio of 5. A   |
| drawn                                          | moved ``st`` too slowly at 0 C: dip settling   | ratio of 6 left ``st`` partly high at 1.2 V    |
|                                                | 212 us at slow_cold and 232 us at sf_cold      | and 70 C (10.24 instead of 11.68 nA at         |
|                                                |                                                | fast_hot). Wider kick and lift switches and a  |
|                                                |                                                | stronger kick limiter gained 10 us at most     |
+------------------------------------------------+------------------------------------------------+------------------------------------------------+
| Hold switch of nfet_01v8                       | With ``st`` at 0.35 V the lvt kick runs while  | Hold switch of nfet_01v8_lvt: dip peak 1.8     |
|                                                | the hold stays off, so after a dip at sf_cold  |                                                |
|                                                | I_A alone reached the outputs (3.07 times)     |                                                |
+------------------------------------------------+------------------------------------------------+------------------------------------------------+
| MIM of 38 x 13 um on the difference node       | After the hold releases, the node charges from | 28 x 13 um (0.75 pF): 181 us, and the step     |
|                                                | vss through about 2.5 pF at I_A - I_B, so the  | peaks at 2.6 at slow_cold                      |
|                                                | 10 us power-on ramp at slow_cold settled in    |                                                |
|                                                | 203 us                                         |                                                |
+------------------------------------------------+------------------------------------------------+------------------------------------------------+

The preset, the arming MIM, the follower gated by ``nsb`` and the whole supply-edge kick were retired, because no run needed them once the floor and the hold were in place. In the runs outside the repository a dip to 0 V restarted both cores at every corner, which the second revision did not. A pfet_01v8 of 0.42 / 20 um, drawn for the floor mirror at first, stopped the tempco and model benches at slow_cold with a model-check error (Pclm not positive) that the benches' other runs did not meet, and 0.42 / 10 um runs. The figures of the drawn revision are those of its CI run and of ``make grid``.
