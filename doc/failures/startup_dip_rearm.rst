=====================================
Slow restart after a supply dip, cold
=====================================

The rearm bench dips the supply from 0.9 V to 0.4 V for 50 us with ``en`` held high. With the start-up of the second revision alone, the cores did not settle within 200 us of the supply's return at slow_cold and sf_cold (extracted leaves, CI run of commit 36a7dbe: 300 us at slow_cold, not started within the 300 us window at sf_cold).

On the falling edge ``pg`` followed the supply down through the pfet gate capacitance, and on the rising edge it followed it back up to about 0.41 V, while ``ng`` kept about 0.33 V because it only discharges through M1. The pfets then carried almost nothing, but the start-up saw a running core: its sense on ``ng`` held ``nsb`` low and its pull-up, gated by ``ng``, was nearly off. M2 alone pulled ``pg`` back to its operating point of 0.19 V, which took about 250 us at slow_cold. The 10 x 10 um MIM lifts ``nsb`` only to about 0.4 V on the rising edge, below the kick's threshold.

Three attempts were recorded with the rearm bench at the five corners (schematic), and a fourth at the two cold corners.

+------------------------------------------------+-----------------------------------------------+
| Attempt                                        | Result                                        |
+================================================+===============================================+
| The built start-up (sense and pull-up on       | Dip settling 300 us at slow_cold, no restart  |
| ``ng``)                                        | within 300 us at sf_cold                      |
+------------------------------------------------+-----------------------------------------------+
| Sense on a pfet replica of the diode mirrored  | Pulse and dip restarts failed at slow_cold    |
| onto ``nsb``, pull-up always on                | and sf_cold, outputs 11.5 nA at fast_hot and  |
|                                                | 160 nA of supply current at 70 C              |
+------------------------------------------------+-----------------------------------------------+
| An edge kick: an nfet on ``pg`` whose gate is  | The falling edge drove the gate to -0.44 V,   |
| lifted by a MIM from vdd and drained by a long | and with a restoring nfet it still reached    |
| nfet diode                                     | only 0.23 V on the rising edge, too little to |
|                                                | conduct. Dip settling stayed at 300 us        |
+------------------------------------------------+-----------------------------------------------+

A fourth attempt added a MIM capacitor from ``pg`` to vss in each core, so that ``pg`` lags the supply on its return and the pfets conduct at once. It was run with ``signoff sim --schematic`` on the rearm and wakeup benches at slow_cold and sf_cold only, with the capacitor added to copies of the leaf netlists. The figures are listed in the following table (times in us, wake-up peak as a ratio).

+-------------------------+--------------+--------------+-----------------+-----------------+
| MIM, core A and core B  | Dip settling | Pulse        | Wake-up         | Wake-up peak    |
| (um)                    |              | settling     |                 |                 |
+=========================+==============+==============+=================+=================+
| 30 x 30, 30 x 30        | 198, 233     | 65, 66       | not run         | not run         |
+-------------------------+--------------+--------------+-----------------+-----------------+
| 35 x 35, 35 x 35        | 185, 218     | 125, 125     | 102, 100        | 2.69, 1.36      |
+-------------------------+--------------+--------------+-----------------+-----------------+
| 45 x 45, 45 x 45        | 170, 199     | 180, 182     | 207, 217        | 2.29, 1.00      |
+-------------------------+--------------+--------------+-----------------+-----------------+
| 45 x 45, 25 x 25        | 125, 176     | 153, 160     | 186, 180        | 4.10, 1.31      |
+-------------------------+--------------+--------------+-----------------+-----------------+
| 50 x 50, 30 x 30        | 88, 158      | 161, 168     | 202, 145        | 3.82, 1.00      |
+-------------------------+--------------+--------------+-----------------+-----------------+

Each pair of figures is slow_cold, then sf_cold. The capacitor restores the restart after the dip at both corners, and core A, whose three 400 um pfets couple ``pg`` most strongly to vdd, needs the larger one. Every size that brings the dip settling under 200 us at sf_cold slows the wake-up towards 200 us or raises its peak above 3, and that is before the extracted layout adds its own capacitance. The capacitor was therefore not adopted.

Two further attempts, each run with ``signoff sim --schematic`` on the rearm and wakeup benches at the five corners with the devices added to copies of the leaf netlists, did not restore the restart either.

+------------------------------------------------+-----------------------------------------------+
| Attempt                                        | Result                                        |
+================================================+===============================================+
| A pfet replica of the diode (gate ``pg``)      | sf_cold restarts (133 to 150 us), slow_cold   |
| against a copy of M1 (gate ``ng``) on a        | still takes 300 us: the comparison node rises |
| comparison node, which pulls ``nsb`` up when   | with the supply and is drained at about a     |
| the pfets carry less than the copy             | fortieth of the core current while ``ng``     |
|                                                | itself decays. Breaking the sense with the    |
|                                                | same node delays the release on every wake-up |
|                                                | (peak 24 at fast_hot)                         |
+------------------------------------------------+-----------------------------------------------+
| A dip detector in the enable buffer (a node    | The detector fires, but at 0.4 V the buffer's |
| that keeps the supply's last level and an lvt  | pfet_01v8 cannot pull ``en_off`` up at        |
| pfet that conducts when the supply falls       | sf_cold, so the power-down state is never     |
| below it) forcing power-down during the dip    | reached within the dip                        |
+------------------------------------------------+-----------------------------------------------+

Fix
===

The stale state is made by the supply's rising edge, which lifts ``pg`` through the pfet gates. Each core now turns the same edge into a kick of its own. A MIM capacitor (``xec``, 28 x 13 um) from vdd to a node ``eg`` carries the step onto the gate of an nfet_01v8_lvt (``xek``, W = 3 um, L = 0.6 um) that pulls ``pg`` down. An nfet_01v8_lvt (``xer``, W = 1.5 um, L = 4 um) with its gate on ``ng`` drains ``eg`` again at about a third of M1's current, so the pull ends within tens of microseconds. A diode-connected nfet_01v8 (``xeq``, W = 3 um, L = 0.6 um) holds ``eg`` near a standard threshold, which bounds the kick where the step is large, and a standard-threshold nfet (``xep``) holds ``eg`` at vss while ``en_off`` is high, where ``xer`` is off. A fast supply step in power-down still lifts ``eg`` for a few microseconds, and the kick then draws a short current from the ``pg`` clamp. The falling edge drives ``eg`` below vss, where ``xek`` stays off.

The sizes were first chosen with ``signoff sim --schematic`` on the rearm and wakeup benches at the five corners, with the devices added to copies of the leaf netlists and no diode on ``eg``. These rows used a kick of W = 4 um, L = 0.5 um. The figures are listed in the following table (dip settling in us, slow_cold then sf_cold; wake-up peak at slow_cold).

+--------------------------------------------------+------------------+--------------+
| Edge capacitor, kick, restore                    | Dip settling     | Wake-up peak |
+==================================================+==================+==============+
| 14 x 14 um, nfet_01v8 kick, restore 3 / 8 um     | 249, 226         | not run      |
+--------------------------------------------------+------------------+--------------+
| 20 x 20 um, nfet_01v8 kick, restore 3 / 8 um     | 225, 153         | not run      |
+--------------------------------------------------+------------------+--------------+
| 10 x 10 um, lvt kick, restore 3 / 8 um           | 135, 82          | not run      |
+--------------------------------------------------+------------------+--------------+
| 16 x 16 um, lvt kick, restore 3 / 8 um           | 78, 87           | 3.67         |
+--------------------------------------------------+------------------+--------------+
| 16 x 16 um, lvt kick, restore 0.5 / 4 um         | 172, 112         | 3.50         |
+--------------------------------------------------+------------------+--------------+
| 16 x 16 um, lvt kick, restore 1.5 / 4 um         | 89, 90           | 3.53         |
+--------------------------------------------------+------------------+--------------+

A standard-threshold kick sees only the 0.45 V that the step leaves on ``eg`` and is too weak at the cold corners. The restore device's gate loads ``ng``, so a large one raises the wake-up peak, and a weak one leaves the kick on long enough to overshoot the settling window.

Drawn with a 20 x 13 um capacitor and no diode, the kick met the rearm rows on the extracted leaves (at most 99 us), but the supply's return to 1.2 V drove ``eg`` so far that the outputs peaked at 6.8 uA at fast_hot, 566 times their settled value (``make datasheet`` rearm run). Two bounds were tried on the schematic with the rearm bench, the dip floor at 0 and 0.4 V (``--at vdip=0,0.4``). Their figures are listed in the following table (dip settling in us at slow_cold and sf_cold for the 0.4 V floor, whether the 0 V floor restarts at the cold corners, and the highest output peak at the 1.2 V corners or typical over its settled value after the return, over the five corners).

+----------------------------------------------------+------------------+-------------------+-------------+
| Bound                                              | Settling, 0.4 V  | 0 V floor, cold   | Peak        |
+====================================================+==================+===================+=============+
| None, 20 x 13 um, kick 3 / 0.5 um                  | 93, 90           | restarts          | 543         |
+----------------------------------------------------+------------------+-------------------+-------------+
| nfet_01v8_lvt on ``ng`` in series with the kick,   | 105, 96          | no restart within | 3.6         |
| W = 15 um, with a 0.42 / 1 um diode, 28 x 13 um    |                  | 300 us            |             |
+----------------------------------------------------+------------------+-------------------+-------------+
| The same with W = 40 um                            | 111, 103         | 162, 130 us       | 8.7         |
+----------------------------------------------------+------------------+-------------------+-------------+
| Diode 0.42 / 1 um alone, 20 x 13 um                | 85, 85           | restarts          | 414         |
+----------------------------------------------------+------------------+-------------------+-------------+
| Diode 3 / 0.5 um alone, 20 x 13 um                 | 144, 78          | restarts          | 14.5        |
+----------------------------------------------------+------------------+-------------------+-------------+
| Diode 3 / 0.5 um alone, 28 x 13 um                 | 101, 86          | restarts          | 31          |
+----------------------------------------------------+------------------+-------------------+-------------+

The restart of the unbounded kick after a 0 V dip was read from the extracted dip-floor run of ``make datasheet`` on that revision. A series device on ``ng`` scales the kick with the core current, but a dip to 0 V leaves ``ng`` below its running level, so the kick is too weak to restart the cold corners. The diode alone keeps every restart. On the extracted leaves it settles the 0.4 V dip at slow_cold in 177 us with a 24 x 13 um capacitor and in 160 us with 28 x 13 um, where the peak after the return reaches 19 times the settled value at fast_hot (``signoff sim`` of the rearm bench at ``--at vdip=0,0.4``). The capacitor is 28 x 13 um, for the margin on the rearm row, and the peak stood on the pending list as a record. The diode is drawn 0.6 um long, like the kick, the shortest that the start-up row's wiring allows.

The settling after dips with floors from 0 to 0.7 V is drawn in the datasheet (``make datasheet``).

The third revision of the start-up retired this circuit. Its decision is a static function of the core's own currents, and its failures and figures are kept in the design failure note on the start-up decided by the core's own currents.
