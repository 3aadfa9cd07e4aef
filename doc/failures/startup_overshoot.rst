======================================
Start-up overshoot and leaky release
======================================

The first start-up pulled each core's ``pg`` to vss through a kick of several microamps. Its gate ``nsb`` was preset by a pfet_01v8_lvt and carried a 20 x 20 um MIM capacitor, so the release took tens of microseconds. The outputs peaked at 156 (typical) and 591 (fast_hot) times their settled value. At fs, 1.2 V and 70 C the lvt preset outran the sense, the kick never released and each output carried 31 nA.

The second revision arms ``nsb`` through two long pfet_01v8 in series whose gates sit on ``ng``, so the arming current falls as the core starts and returns by itself when the core dies. An lvt sense of three times M1's W/L on ``ng`` releases it. The kick on ``pg`` is a long nfet_01v8 (0.5 / 20 um) of a few hundred nA, and a long follower (0.5 / 8 um) lifts ``ng`` with it, so M1 and M2 conduct while ``pg`` falls and the negative coupling from ``pg`` into ``ng`` is overcome. The preset and the enable buffer use pfet_01v8.

Three faults were met on the way, each in ``signoff sim`` runs of the wakeup and ramp benches on the schematic.

- A kick without the ``ng`` follower pulled ``pg`` down while ``ng`` went 30 mV below vss through the gate-drain overlap of the M1-branch pfets. At slow_cold the transient then stopped with "timestep too small" in the res_xhigh_po body.
- An nfet_01v8 of w = 0.42, l = 20 um failed the operating point at slow_cold (gmin stepping ended in an overflow in the res_xhigh_po body), while w = 0.5 um and every other size tried converged. The kick and follower use w = 0.5 um.
- A kick with a short gate (0.5 / 1 um over a long series switch) left ``nsb`` light, so the sense released it before ``pg`` reached conduction. Core A then stayed near 2 mV of resistor voltage at sf_cold. The long-gate kick keeps about 90 fF on ``nsb``, which holds the kick on until the pfets conduct.

On a 1 ms supply ramp with ``en`` tied high the preset never acts, and the two-pfet pull-up arms ``nsb`` too slowly at sf_cold (ramp settling 610 us on the schematic). A MIM from ``nsb`` to vdd arms it during the ramp. On the schematic 7 x 7 um brought the ramp settling to 160 us, while 5 x 5 um left core A dead after the ramp at sf_cold. Once the core was extracted, 7 x 7 um again left the ramp unsettled at slow_cold, 8.5 x 8.5 um gave 250 us (slow_cold) and 329 us (sf_cold), and 10 x 10 um gave 95 and 64 us. The larger MIM delays the release, so the wake-up peak at slow_cold rose from 3.0 to 3.45 times its settled value. The ramp row is the specification's and the overshoot row the project's, so the MIM is 10 x 10 um and wakeup_overshoot stays on the pending list.

A 20 us enable pulse at sf_cold left ``pg`` at 0.29 V and ``nsb`` at 0.46 V on the extracted core, because the 1 x 1 um clamp and preset could not move their nodes in that time. The restart then took 300 us. The ``pg`` clamp was widened to 9 / 1 um and the preset to 4 / 1 um, each drawn as parallel units, and the restart at sf_cold now settles in 102 us.

Once the supply-edge kick (design failure note on the slow restart after a supply dip) started the core on a supply ramp by itself, the arming MIM was no longer needed for the ramp row, and a fourth attempt shrank it. The runs were ``signoff sim`` of the wakeup bench on the extracted leaves of the kick's first revision, which had no diode on its gate and does not act on an ``en`` edge, at the five corners and, with ``--at temp=0,70 --at vdd=0.9,1.2``, at both ends of the supply and temperature range for each corner's process. The figures are listed in the following table (wake-up peak at slow_cold, and the slowest wake-up over that grid).

+-------------+--------------------+-------------------------------------------+
| Arming MIM  | Peak at slow_cold  | Slowest wake-up over the grid             |
+=============+====================+===========================================+
| 10 x 10 um  | 3.52               | 258 us (sf, 70 C, 0.9 V)                  |
+-------------+--------------------+-------------------------------------------+
| 8 x 8 um    | 2.99               | 388 us (sf, 70 C, 0.9 V)                  |
+-------------+--------------------+-------------------------------------------+
| 7 x 7 um    | 2.75               | not run                                   |
+-------------+--------------------+-------------------------------------------+
| 6 x 6 um    | 2.54               | 538 us (sf, 70 C, 0.9 V)                  |
+-------------+--------------------+-------------------------------------------+

The ramp bench settled within 33.5 us with 6 x 6 um and with 10 x 10 um. The 7 and 8 um sizes were not run on it. A smaller MIM lets the sense release the kick before the core conducts at hot, low-supply points, and at 6 x 6 um core A alone did not settle within 580 us at sf, 70 C and 0.9 V in the model bench, so its fit failed. The MIM stayed 10 x 10 um, and wakeup_overshoot stayed on the pending list. The grid of ``make datasheet`` on that revision also showed a wake-up of 258 us at sf, 70 C and 0.9 V and a peak of 5.5 at ss, 0 C and 1.2 V with the built start-up. Those points lie between the sign-off corners, and the third revision's rows judge them.

The third revision of the start-up retired this circuit. Its decision is a static function of the core's own currents, and its failures and figures are kept in the design failure note on the start-up decided by the core's own currents.
