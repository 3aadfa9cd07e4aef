=====================================
Slow restart after a supply dip, cold
=====================================

The rearm bench dips the supply from 0.9 V to 0.4 V for 50 us with ``en`` held high. At slow_cold and sf_cold the cores do not settle within 200 us of the supply's return (extracted leaves: 300 us at slow_cold, not started within the 300 us window at sf_cold).

On the falling edge ``pg`` follows the supply down through the pfet gate capacitance, and on the rising edge it follows it back up to about 0.41 V, while ``ng`` keeps about 0.33 V because it only discharges through M1. The pfets then carry almost nothing, but the start-up sees a running core: its sense on ``ng`` holds ``nsb`` low and its pull-up, gated by ``ng``, is nearly off. M2 alone pulls ``pg`` back to its operating point of 0.19 V, which takes about 250 us at slow_cold. The 10 x 10 um MIM lifts ``nsb`` only to about 0.4 V on the rising edge, below the kick's threshold.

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

Each pair of figures is slow_cold, then sf_cold. The capacitor restores the restart after the dip at both corners, and core A, whose three 400 um pfets couple ``pg`` most strongly to vdd, needs the larger one. Every size that brings the dip settling under 200 us at sf_cold slows the wake-up towards 200 us or raises its peak above 3, and that is before the extracted layout adds its own capacitance. The capacitor was therefore not adopted in this revision.

A start-up that arms whenever the pfets are off, whatever the state of ``ng``, needs a reference current that the kit does not give at these levels without supply current of its own (a pfet_01v8 at a gate drive of vdd spreads from 0.5 nA at sf_cold to 100 nA at fs_hot). The rows rearm_dip_started and rearm_dip_settle stay on the pending list with these figures.
