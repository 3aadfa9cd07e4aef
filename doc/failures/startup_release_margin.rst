===============================
Start-up release margin at 70 C
===============================

The start-up's sense must carry at least ten times the current that holds ``nsb`` high once the core runs, at every process corner at 70 C. The ``release_margin`` bench measures replicas of the sense, the two-pfet pull-up and the preset with their gates on the running core's ``ng``. At fs_hot the sense (3 / 1 um nfet_01v8_lvt) carries 21 nA against 4.9 nA of pull-up, a margin of 4.4 for core A and 4.6 for core B. The pull-up is on by design, because its gate ``ng`` only rises to about 0.33 V at fs and 70 C.

Three attempts were recorded with the wakeup and ramp benches at the five corners (schematic).

+---------------------------------------------+------------------------------------------+
| Attempt                                     | Result                                   |
+=============================================+==========================================+
| Sense 3 / 1 um, two-pfet pull-up (built)    | Margin 4.4. Wake-up, overshoot and ramp  |
|                                             | met at every corner                      |
+---------------------------------------------+------------------------------------------+
| Sense 4 / 1 um, three-pfet pull-up          | Ramp settling 307 us at sf_cold          |
+---------------------------------------------+------------------------------------------+
| Sense 8 / 1 um, three-pfet pull-up, ``ng``  | Core A and core B stay dead after the    |
| follower 0.5 / 8 um and 0.5 / 20 um         | ramp at sf_cold, 298 to 396 us at        |
|                                             | slow_cold                                |
+---------------------------------------------+------------------------------------------+

A stronger sense releases the kick before ``pg`` reaches conduction on a slow ramp, because the ``ng`` follower lifts ``ng`` to the release level by itself. Raising the margin needs the pull-up to switch off once the core runs, for example a pfet in the pull-up stack gated by an inverted ``nsb``, with a weak parallel path that keeps the re-arming static. That change was not made, and the rows release_margin_high and release_margin_xhigh stood on the pending list with these figures until the third revision.

The third revision of the start-up retired this circuit. Its decision is a static function of the core's own currents, and its failures and figures are kept in the design failure note on the start-up decided by the core's own currents.
