=================================
squeezebias trimmed variant
=================================

1 Design
========

The trimmed variant ``squeezebias_trim`` adds a two-point production trim to the 10 nA reference. It is a second SPICE top cell over the same four leaves as ``squeezebias``, with two static trim words from the vdd domain. In ``squeezebias`` both words are tied to vss inside the top cell, which is code 0 of each, so the untrimmed macro is the trimmed one at code 0. The ports are listed in the following table.

+---------------------------------+-------------------+----------------------------------------------------+
| Port                            | Direction         | Function                                           |
+=================================+===================+====================================================+
| vdd, vss, en, out_a, out_b      | as ``squeezebias``| 0.9 to 1.2 V supply, enable and the two outputs    |
+---------------------------------+-------------------+----------------------------------------------------+
| trim_tc[4:0]                    | input, static     | Weight I_A / I_B, two's complement, code 0 is the  |
|                                 |                   | design weight                                      |
+---------------------------------+-------------------+----------------------------------------------------+
| trim_mag[5:0]                   | input, static     | Output scale, two's complement, code 0 is the      |
|                                 |                   | design ratio                                       |
+---------------------------------+-------------------+----------------------------------------------------+

The weight word switches fingers of core A's pfet copy in ``ptat_high``. At code 0 the copy has 40 fingers of W = 10 um and L = 1 um, as the diode and the M1 branch device that it copies. Code c gives 40 + c / 2 fingers, so a code moves the weight by 1.25 % and the word spans -20 % to +18.75 %. Each switched group has its own source net and a standard-threshold pfet switch to vdd, which is fully on with its gate at vss. The drains of every group stay on the copy's drain node under the shared cascode, so a group that is off carries no current and the switch's drop stays outside the copy's current. The groups are listed in the following table.

+-----------+--------------------------------------------+---------------------------------+
| Bit       | Group                                      | On when                         |
+===========+============================================+=================================+
| none      | 32 fingers                                 | always                          |
+-----------+--------------------------------------------+---------------------------------+
| tc4       | 8 fingers                                  | tc4 = 0                         |
+-----------+--------------------------------------------+---------------------------------+
| tc3       | 4 fingers                                  | tc3 = 1                         |
+-----------+--------------------------------------------+---------------------------------+
| tc2       | 2 fingers                                  | tc2 = 1                         |
+-----------+--------------------------------------------+---------------------------------+
| tc1       | 1 finger                                   | tc1 = 1                         |
+-----------+--------------------------------------------+---------------------------------+
| tc0       | 2 fingers in series (half a finger)        | tc0 = 1                         |
+-----------+--------------------------------------------+---------------------------------+

The magnitude word switches equal units of the output bank's diode. Each output copy is N0 = 40 units, and the diode is N0 + c units for code c, so both outputs scale by N0 / (N0 + c), from 0.56 (code 31) to 5 (code -32), about 2.5 % a code near code 0. Each switched group has its own source net and a standard-threshold nfet switch to vss under the diode's shared cascode. The groups are listed in the following table.

+-----------+--------------------------------------------+---------------------------------+
| Bit       | Group                                      | On when                         |
+===========+============================================+=================================+
| none      | 8 units                                    | always                          |
+-----------+--------------------------------------------+---------------------------------+
| mag5      | 32 units                                   | mag5 = 0                        |
+-----------+--------------------------------------------+---------------------------------+
| mag4 to   | 16, 8, 4, 2 and 1 units                    | the bit = 1                     |
| mag0      |                                            |                                 |
+-----------+--------------------------------------------+---------------------------------+

2 Weight sweep
==============

The curvature of the output over temperature sets a floor under the trimmed temperature coefficient, which is the box coefficient at the best weight. The weight sweep finds it at each corner before any trimmed row is set.

.. include:: trim_sweep.rst

The simulations ran at commit 160c7b1, whose leaves are those of the trimmed design. The only local change was core A's regenerated schematic picture.

The floor lies under 200 ppm/C at typical (198.6 ppm/C), fast_hot (187.4 ppm/C) and fs_hot (182.7 ppm/C), and above it at slow_cold (212.3 ppm/C) and sf_cold (229.0 ppm/C). The best weight moves by 1.7 to 2.2 % between the supply ends at every corner, so no code is best at both ends, and that spread sets the floors more than the bow at one supply does. A step of 1.25 % moves the coefficient by 25 to 30 ppm/C near the best weight, so half a step off the vertex costs about 16 ppm/C.

The trimmed rows follow from these floors. At typical the row holds the 200 ppm/C target. At slow_cold the floor lies above the target, so the row holds the floor plus half a step, 229.8 ppm/C. The other three corners run in ``make trim-long`` only, where the same rule gives 200 ppm/C at fast_hot and fs_hot and 246.2 ppm/C at sf_cold.

3 Production procedure
======================

The procedure uses two temperature insertions at 1.0 V and reads out_a only. Its arithmetic and its tables are in ``trim/procedure.py``, and the tables are typed from the weight sweep of section 2. The steps are listed in the following table.

+------+-------------+-------------------------------+------------------------------------------------------------+
| Step | Insertion   | Codes applied                 | Reading and action                                         |
+======+=============+===============================+============================================================+
| 1    | 27 C, 1.0 V | trim_tc = 0, trim_mag = 0     | Read out_a as I27.                                         |
+------+-------------+-------------------------------+------------------------------------------------------------+
| 2    | 70 C, 1.0 V | trim_tc = 0, trim_mag = 0     | Read out_a as I70. The slope is s = (I70 / I27 - 1) / 43 K.|
+------+-------------+-------------------------------+------------------------------------------------------------+
| 3    | 70 C, 1.0 V | trim_tc = round((s_best - s)  | Apply the weight code, clamped to -16 to 15, and read      |
|      |             | / slope per code), trim_mag = | out_a as I70t.                                             |
|      |             | 0                             |                                                            |
+------+-------------+-------------------------------+------------------------------------------------------------+
| 4    | 70 C, 1.0 V | trim_mag = round(N0 I70t /    | Apply the magnitude code, clamped to -32 to 31. A clamped  |
|      |             | (10 nA bow70) - N0)           | code is flagged.                                           |
+------+-------------+-------------------------------+------------------------------------------------------------+

The table entries in ``trim/procedure.py`` are the 1.0 V figures of section 2 at the five corners. A tester does not know a part's corner, so the entry is interpolated in the part's reading I27 between the corners' readings at code 0, and held at the nearest corner beyond them. The slow corners read lowest at 27 C and bow most, and the interpolation relies on that. A code outside its word is applied at the word's end and flagged. A reading that is missing, not finite, not a number or outside 1 to 50 nA stops the procedure with an error and gives no code. ``tests/test_trim_procedure.py`` holds these rules with parts of known answer, among them a part that needs weight code +3, parts at both ends of each word, readings in both orders and garbled readings.

The ``trim`` bench of ``signoff/squeezebias_trim.toml`` runs the procedure on the transistors of ``squeezebias_trim``, the extracted leaves under the SPICE top cell, with the card coefficients of res_xhigh_po restored. It holds one ngspice session a part through libngspice, because a run keeps its mismatch across ``alterparam`` and ``reset``, and changes the trim bits, the supply and the temperature between transients in that session. Each reading is a transient from power-down with an enable edge, and it counts only if both cores started, the outputs settled and the simulated temperature is the one asked for. After the three readings of the procedure, the trimmed part is run at 0 to 70 C in steps of 10 C at 0.9 and 1.2 V, and the bench prints the box coefficient of the worse output and supply, the output extremes and the codes. One part takes about two minutes of CPU time.

4 Trimmed parts
===============

The nominal part is trimmed at typical and slow_cold by ``signoff run signoff/squeezebias_trim.toml`` in CI. The figures below are from the ``.ci/run`` of commit 05b3973 on a clean clone, on the extracted leaves, and they are listed in the following table.

+--------------------------------+------------------------------------+---------------+---------------+
| Row                            | Limit                              | typical       | slow_cold     |
+================================+====================================+===============+===============+
| trimmed_code_tc                | -16 to 15, before clamping         | -1            | -3            |
+--------------------------------+------------------------------------+---------------+---------------+
| trimmed_code_mag               | -32 to 31, before clamping         | -3            | -7            |
+--------------------------------+------------------------------------+---------------+---------------+
| trimmed_tc                     | at most 400 ppm/C                  | 196.9         | 226.4         |
+--------------------------------+------------------------------------+---------------+---------------+
| trimmed_tc_target              | at most 200 ppm/C                  | 196.9         |               |
+--------------------------------+------------------------------------+---------------+---------------+
| trimmed_tc_target_slow         | at most 229.8 ppm/C, the floor     |               | 226.4         |
|                                | plus half a step                   |               |               |
+--------------------------------+------------------------------------+---------------+---------------+
| trimmed_iout_min, _max         | 9.5 to 10.5 nA                     | 9.79 to 10.03 | 9.73 to 9.99  |
+--------------------------------+------------------------------------+---------------+---------------+
| trimmed_iout_stretch (stretch) | within 2 % of 10 nA                | 2.11, missed  | 2.69, missed  |
+--------------------------------+------------------------------------+---------------+---------------+

Both parts land on the code that the sweep found best, and both meet their rows with about 3 ppm/C to spare. The slow_cold part reads 226.4 ppm/C against the sweep's 213.6 ppm/C at the same weight code. The sweep ran with the magnitude word at code 0 and the ideal weight source, while the part runs at magnitude code -7, whose smaller diode lifts ``diff``, and through its real trim groups. Which of these accounts for the difference was not run down. The output stays within 2.7 % of 10 nA over temperature and supply, of which the magnitude step of 2.5 % takes up to half. The stretch of 2 % is missed at both corners.

Two trim_mag bits swapped in both views of the output bank (``tests/faults/output_bank_swapped_mag_bits.patch``, mag1 and mag3) leave LVS matched. The CI run applies the patch to a copy, rebuilds it and trims the part again. At typical the procedure sets the same codes, the diode then holds 31 units in place of 37, and trimmed_iout_max fails at 11.92 nA.

``make trim-long`` trims the nominal part and 10 mismatch samples at each of the five corners. Its record, squeezebias_trim over corners and mismatch, lists every part, and its parts are repeated below.

The record was made at commit f9d7481, whose leaves and procedure are those of the CI run above. The nominal parts of the five corners are listed in the following table against the rule of section 2, read from the record.

+-----------+-------------+------------------+---------------+-------------------+
| Corner    | Codes       | tc_ppm (ppm/C)   | Target (ppm/C)| Output (nA)       |
+===========+=============+==================+===============+===================+
| typical   | -1, -3      | 196.9            | 200           | 9.79 to 10.03     |
+-----------+-------------+------------------+---------------+-------------------+
| slow_cold | -3, -7      | 226.4            | 229.8         | 9.73 to 9.99      |
+-----------+-------------+------------------+---------------+-------------------+
| fast_hot  | 1, 3        | 204.0, missed    | 200           | 9.83 to 10.07     |
+-----------+-------------+------------------+---------------+-------------------+
| fs_hot    | -3, 1       | 191.2            | 200           | 10.02 to 10.24    |
+-----------+-------------+------------------+---------------+-------------------+
| sf_cold   | 0, -7       | 251.4, missed    | 246.2         | 9.80 to 10.08     |
+-----------+-------------+------------------+---------------+-------------------+

Every nominal part holds 400 ppm/C and 9.5 to 10.5 nA. The nominal parts of fast_hot and sf_cold miss their targets by 4.0 and 5.2 ppm/C. Both land on the weight code that the sweep found best (+1 and 0), so the misses are of the same kind as the 13 ppm/C gap between the slow_cold part and its sweep above, which was not run down.

The mismatch samples fare worse. Of the 50 samples, 7 read over 400 ppm/C after the trim and 8 leave 9.5 to 10.5 nA, and most miss the 200 ppm/C target. Sample 8 misses 400 ppm/C at every corner (818 to 1452 ppm/C). A batch run of its trimmed part at typical (scratch decks outside the repository, seed 8, codes -3 and -5) shows why: at 70 C its output falls from 9.78 nA at 0.9 V to 9.12 nA at 1.2 V, because core B's resistor voltage rises by 1.6 mV with the supply there, so its weight moves with the supply at the hot end, and out_b reads 7 % above out_a. A trim at one supply cannot remove a weight that depends on the supply, and the cause inside core B was not run down. Sample 7 also misses 400 ppm/C at fast_hot (542 ppm/C) and sf_cold (424 ppm/C). These misses are on the pending list.

.. include:: trim_long.rst
   :start-after: .. trim parts start
   :end-before: .. trim parts end
