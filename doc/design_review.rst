=============================
squeezebias design review
=============================

1 Findings on the plan
======================

The plan of squeezebias was reviewed before any circuit was drawn, and a second reading added the cases of section 2. Each finding is kept here with the case that fails, its fix in the circuit and the test or run that covers it. Rows are checked by ``signoff run signoff/squeezebias.toml`` on the extracted leaves.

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
| 5  | The model fault would be       | serious  | A fault on the copy moves the fitted      | The model fits each core from its own        | model_agreement at every corner; the wide      |
|    | absorbed by the model's fit    |          | model with it.                            | resistor branch.                             | output copy fault fails it (about 48 %).       |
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
| 10 | pfet_01v8 is too weak for the  | minor    | A small pfet_01v8 inverter misses the     | The first cut used pfet_01v8_lvt pull-ups,   | wakeup_time at slow_cold and sf_cold           |
|    | enable path                    |          | 2 us budget at slow and 0 C.              | which leak at fs (finding 12). The enable    |                                                |
|    |                                |          |                                           | buffer now uses pfet_01v8 of W/L 4.          |                                                |
+----+--------------------------------+----------+-------------------------------------------+----------------------------------------------+------------------------------------------------+

The model fault of finding 5 is ``tests/faults/wide_output_copy.patch``. It first drew the output copy of ``out_a`` with a second finger of the same width, which read an error of about 48 % at every corner against 3 %. Since the output bank is built of equal units for the magnitude trim, the fault gives the copy of ``out_a`` the eight end dummies of its rows as units, 48 in place of 40, in both the schematic and the layout, and the model bench reads 16.5 to 17.4 % (``.ci/run`` of commit 2fe57fe).

2 Cases of the second review
============================

The second review found one case, which holds for the plan.

+----+--------------------------------+------------------------------------------------+-----------------------------------------------+-----------------------------------------------+
| #  | Case                           | Check run here                                 | Fix                                           | Covered by                                    |
+====+================================+================================================+===============================================+===============================================+
| 11 | A 1 % weight error costs 23 to | ``signoff sim ... tempco --corner typical``    | The transistor-caused drift of I_A / I_B over | Project row weight_drift on the line bench,   |
|    | 30 ppm/C, not the planned 10   | with core B's resistor 1 % longer and 1 %      | the supply range is budgeted at 1.5 %. Core   | at most 1.5 % at every corner (worst 0.04 %,  |
|    |                                | shorter on the schematic moved tc_ppm from     | B's mirror and pair are self-cascoded, so the | typical, extracted core); tempco at every     |
|    |                                | 174.7 to 194.6 and 158.0 ppm/C, so about 17 to | plain mirror's 4.6 %/V does not arise.        | corner                                        |
|    |                                | 20 ppm/C per 1 % at typical.                   |                                               |                                               |
+----+--------------------------------+------------------------------------------------+-----------------------------------------------+-----------------------------------------------+

The weight_drift figure is the change of the ratio of the two resistor voltages over the line bench's step from 0.9 to 1.2 V. The resistors do not move in that step, so the ratio follows I_A / I_B. The drift of the weight between corners shows in the tempco row at each corner and has no row of its own.

3 Findings of the second review
===============================

The first cut was run at the skewed corners and its wake-up waveforms were read, and the revised plan was reviewed again. Each finding is listed in the following table with the fix in the circuit and the row or run that covers it. Figures are from ``signoff run signoff/squeezebias.toml`` with the three core leaves extracted.

+----+------------------------------+---------+----------------------------------------+--------------------------------------------+--------------------------------------------+
| #  | Finding                      | Severit | Failing case                           | Fix                                        | Covered by                                 |
|    |                              | y       |                                        |                                            |                                            |
+====+==============================+=========+========================================+============================================+============================================+
| 12 | pfet_01v8_lvt leakage breaks | serious | At fs, 1.2 V, 70 C the lvt preset      | Preset, enable buffer, clamps and kick use | Every row at fs_hot (outputs 12.7 nA);     |
|    | the start-up release and     |         | outran the sense, the kick stayed on   | standard-threshold devices. The kick is    | powerdown_current_fs (0.33 nA). The        |
|    | power-down at fs and 70 C    |         | and each output carried 31 nA. The lvt | armed by a pull-up gated by ng and         | release margin rows read 4.3 and 4.6 at    |
|    |                              |         | pull-up of the enable buffer gave 9.0  | released by an lvt sense on ng.            | fs_hot against 10 and stay pending.        |
|    |                              |         | nA of power-down current.              |                                            |                                            |
+----+------------------------------+---------+----------------------------------------+--------------------------------------------+--------------------------------------------+
| 13 | Wake-up overshoot of 150 to  | serious | The unbounded kick gave output peaks   | Kick and ng lift are long-channel devices  | wakeup_overshoot at every corner: at most  |
|    | 700 times                    |         | of 156 (typical) and 591 (fast_hot)    | of a few hundred nA behind en_on switches, | 2.7, but 3.48 at slow_cold, which stays    |
|    |                              |         | times the settled value.               | released by the core's own M1 current.     | pending because the ramp row needs the     |
|    |                              |         |                                        |                                            | larger MIM on nsb.                         |
+----+------------------------------+---------+----------------------------------------+--------------------------------------------+--------------------------------------------+
| 14 | A bounded kick cannot meet   | serious | A kick held near 28 nA needs about 120 | The kick on pg is bounded near 0.27 uA at  | wakeup_time and wakeup_overshoot at        |
|    | the 3x rule and 200 us       |         | us to move the 3.4 pC on core A's pg   | slow_cold and the ng lift starts M1 and M2 | slow_cold and sf_cold (wake-up 113 and 118 |
|    | together                     |         | and ng at slow_cold.                   | with it. The release waits on the ng       | us). The budget below.                     |
|    |                              |         |                                        | sense, whose gate load holds the kick      |                                            |
|    |                              |         |                                        | until the pfets conduct. The replica cut   |                                            |
|    |                              |         |                                        | of the plan was not built.                 |                                            |
+----+------------------------------+---------+----------------------------------------+--------------------------------------------+--------------------------------------------+
| 15 | sf_cold is a harder pfet     | minor   | The core diode needs 31 to 36 mV more  | sf_cold is a project corner.               | Every row at sf_cold.                      |
|    | corner than slow_cold        |         | V_SG at sf than at ss.                 |                                            |                                            |
+----+------------------------------+---------+----------------------------------------+--------------------------------------------+--------------------------------------------+
| 16 | Circuit faults stop reaching | serious | A patch of the schematic source alone  | Each circuit fault patches the schematic   | The faults check of squeezebias.toml on    |
|    | the simulation once a leaf   |         | never reaches the extracted netlist.   | and the layout script of its leaf          | the extracted leaves, for the ungated      |
|    | is drawn                     |         |                                        | (ptat_high, output_bank), and its build    | start-up and the wide output copy.         |
+----+------------------------------+---------+----------------------------------------+--------------------------------------------+--------------------------------------------+
| 17 | The re-arm rule cannot fail  | serious | No bench lowered en after start-up or  | The rearm bench pulses en low for 20 us,   | The four rearm rows at every corner, on    |
|    |                              |         | dipped the supply.                     | then dips the supply to 0.4 V for 50 us    | the extracted leaves. make datasheet       |
|    |                              |         |                                        | with en high. The pg clamp and the preset  | repeats the dip with floors from 0 to      |
|    |                              |         |                                        | were widened so that a 20 us pulse resets  | 0.7 V.                                     |
|    |                              |         |                                        | the core. A supply-edge kick in each core  |                                            |
|    |                              |         |                                        | pulls pg down after the supply returns,    |                                            |
|    |                              |         |                                        | held near a standard threshold by a diode. |                                            |
+----+------------------------------+---------+----------------------------------------+--------------------------------------------+--------------------------------------------+
| 18 | Interleaved resistor strips  | minor   | At a pitch under about 1.06 um each    | Each resistor array holds one type. The    | tests/test_layout_implants.py on every     |
|    | merge their implants         |         | RPM or URPM implant bridges over the   | two arrays are never interleaved.          | drawn cell and on generated cases.         |
|    |                              |         | other type's bodies.                   |                                            |                                            |
+----+------------------------------+---------+----------------------------------------+--------------------------------------------+--------------------------------------------+
| 19 | An output copy with one      | minor   | The kit's W is the total width, so nf  | The model fault draws a second finger of   | The faults check of squeezebias.toml:      |
|    | finger more can be an empty  |         | = 2 on a 6 um copy leaves it at 6 um.  | the same width (W = 12 um, nf = 2).        | model_agreement fails, about 48 %.         |
|    | fault                        |         |                                        |                                            |                                            |
+----+------------------------------+---------+----------------------------------------+--------------------------------------------+--------------------------------------------+
| 20 | The stretch mismatch figure  | minor   | A sigma from 50 samples is uncertain   | A 300-sample run outside CI.               | make mismatch-long, recorded in the        |
|    | rests on 50 samples          |         | by about 10%.                          |                                            | mismatch record.                           |
+----+------------------------------+---------+----------------------------------------+--------------------------------------------+--------------------------------------------+
| 21 | The temperature coefficient  | minor   | The tempco rows judge the nominal      | The tempco bench over 30 mismatch samples  | make mismatch-long, recorded in the        |
|    | under mismatch is unknown    |         | corner only, while 1% of weight costs  | at typical and slow_cold.                  | mismatch record.                           |
|    |                              |         | 17 to 20 ppm/C.                        |                                            |                                            |
+----+------------------------------+---------+----------------------------------------+--------------------------------------------+--------------------------------------------+

The wake-up of the built start-up at slow_cold, 0.9 V and 0 C is budgeted from Q = C dV in the following table, with the total from the wakeup bench in the CI run of commit 0d83a8c. The kick is an nfet_01v8 of 0.5 / 20 um at a gate drive of 0.9 V, which carries about 0.27 uA there, and core A's pg carries about 4.2 pF of gate and 1.7 pF of extracted wiring at most.

+----------------------------------------------+--------------------------------------+---------+
| Step                                         | Charge and current                   | Time    |
+==============================================+======================================+=========+
| Enable buffer and clamp release              | about 20 fF at 0.1 uA                | 1 us    |
+----------------------------------------------+--------------------------------------+---------+
| Kick pulls pg to conduction                  | 5.9 pF x 0.6 V = 3.5 pC at 0.27 uA   | 13 us   |
+----------------------------------------------+--------------------------------------+---------+
| ng lift to the release level                 | 1.8 pF x 0.3 V = 0.5 pC at about 1 uA| 1 us    |
+----------------------------------------------+--------------------------------------+---------+
| Growth to the operating point and 2% settling| measured remainder                   | 98 us   |
+----------------------------------------------+--------------------------------------+---------+
| Total, measured on the extracted core        |                                      | 113 us  |
+----------------------------------------------+--------------------------------------+---------+

The start-up's design failures, with the three attempts on the release margin and the attempts and the fix for the re-arm after a supply dip, are kept among the design failure notes.


4 Review of the supply-edge kick
================================

The supply-edge kick changes the start-up of section 3, so its first drawn revision (an unbounded kick with a 20 x 13 um capacitor) was reviewed separately against the specification and the architecture, with runs on the extracted leaves and on the macro. The findings are listed in the following table with the fix in the present revision.

+------+------------------------+-----------+----------------------------------------+----------------------------------------+----------------------------+
| No.  | Finding                | Severity  | Failing case                           | Fix                                    | Row or run that covers it  |
+======+========================+===========+========================================+========================================+============================+
| 22   | The macro fails LVS    | serious   | Core B's vdd strap reached x = 353 um  | Core B's vdd riser and strap stay left | LVS of signoff/macro.toml  |
|      |                        |           | in the macro and overlapped two metal  | of the capacitors, at macro x = 317    |                            |
|      |                        |           | 2 shapes of the output bank. Leaf DRC, | um.                                    |                            |
|      |                        |           | leaf LVS and macro DRC passed.         |                                        |                            |
+------+------------------------+-----------+----------------------------------------+----------------------------------------+----------------------------+
| 23   | Output surge after a   | serious   | After a return from 0.4 V the outputs  | A diode-connected nfet_01v8 of 3 / 0.6 | Not met; dip_surge on the  |
|      | supply dip             |           | peaked at 5.5 uA (462 times) at        | um holds eg near a standard threshold. | pending list, from signoff |
|      |                        |           | fast_hot, and the supply at 60 uA.     | The peak falls to 19 times (231 nA). A | sim of the rearm bench     |
|      |                        |           |                                        | limiter on ng bounded it further but   |                            |
|      |                        |           |                                        | stopped the restart after a dip to 0 V |                            |
|      |                        |           |                                        | at the cold corners.                   |                            |
+------+------------------------+-----------+----------------------------------------+----------------------------------------+----------------------------+
| 24   | Output surge on a fast | serious   | A 10 us ramp with en tied high gave    | The same diode. A 10 us ramp now peaks | Not met; dip_surge on the  |
|      | power-on ramp          |           | 2.4 uA (244 times) at typical.         | at 342 nA (35 times) at fs_hot.        | pending list, from the     |
|      |                        |           |                                        |                                        | ramp bench shortened to 10 |
|      |                        |           |                                        |                                        | us                         |
+------+------------------------+-----------+----------------------------------------+----------------------------------------+----------------------------+
| 25   | xep does not hold eg   | minor     | With en low, a return from 0.4 V       | None in the circuit. The claim that a  | Not re-run with the diode  |
|      | through a supply       |           | lifted eg to 0.32 V at fs_hot and the  | ramp in power-down draws no current    |                            |
|      | return in power-down   |           | supply to 6.0 uA for a few             | was taken out of the schematic and the |                            |
|      |                        |           | microseconds.                          | design failure note.                   |                            |
+------+------------------------+-----------+----------------------------------------+----------------------------------------+----------------------------+

The review found no fault in a supply step from 0.9 to 1.2 V while running, in slow supply returns after a dip, in repeated dips, in dips during the wake-up, or in the leakage of the kick at 70 C, which moves the output by less than 0.01 %. It ran no schematic simulation, no tempco, line, model or mismatch bench, and no antenna check.


5 Third review, after the drawn macro
=====================================

The drawn macro was run between the sign-off corners and under enable pulses, supply steps, dips and ramps that no bench had covered, and the plan of the third start-up revision was then read by a reviewer who had no part in it. Every start-up fault traced back to a kick released by a race between a sense device and stored charge. The third revision decides from the core's own currents (design failure note on the start-up decided by the core's own currents). The findings are listed in the following table. Findings 29 and 33 to 36 reach into the trimmed variant and the model, and the parts that are not covered yet are marked so.

+------+------------------------+-----------+----------------------------------------+----------------------------------------+------------------------------+
| No.  | Finding                | Severity  | Failing case                           | Fix                                    | Row or run that covers it    |
+======+========================+===========+========================================+========================================+==============================+
| 26   | A short enable pulse   | serious   | A 5 us low pulse on ``en`` stopped     | ``st`` is pulled to vdd in power-down  | pulse_started, pulse_settle  |
|      | leaves a core dead     |           | both cores but was too short to arm    | within a fraction of a microsecond,    | and pulse_overshoot at the   |
|      |                        |           | the kick. Both cores stayed dead for   | and the comparator on ``ng`` decides   | five corners; ``make grid``  |
|      |                        |           | 800 us at slow_cold, core B alone at   | from the core's currents as soon as    |                              |
|      |                        |           | sf, 0.9 V, 0 C (13.5 nA out).          | they reach a fraction of a nanoamp.    |                              |
+------+------------------------+-----------+----------------------------------------+----------------------------------------+------------------------------+
| 27   | Supply steps fire the  | serious   | A 0.9 to 1.2 V step in 1 us with       | The supply-edge kick is retired. The   | step_surge and step_recovery |
|      | supply-edge kick       |           | ``en`` high surged the outputs to 2.6  | remaining surge came from the          | at the five corners          |
|      |                        |           | to 3.4 times their settled value.      | difference node, which now carries a   |                              |
|      |                        |           |                                        | 0.75 pF MIM to vss in core A.          |                              |
+------+------------------------+-----------+----------------------------------------+----------------------------------------+------------------------------+
| 28   | Wake-up and surge fail | serious   | 258 us at sf, 70 C, 0.9 V. Peaks of    | The kick stops at a fixed fraction of  | wakeup_time_grid,            |
|      | between the corners    |           | 5.5 at ss, 0 C, 1.2 V, 19 after a dip  | the operating current at every corner, | wakeup_overshoot and         |
|      |                        |           | and 342 nA on a 10 us ramp.            | each core holds the difference node at | wakeup_idd_peak over 0 and   |
|      |                        |           |                                        | vss while it is kicked, and the MIM    | 70 C and 0.9 and 1.2 V;      |
|      |                        |           |                                        | MIM filters what remains.              | poweron and rearm peak rows  |
+------+------------------------+-----------+----------------------------------------+----------------------------------------+------------------------------+
| 29   | The model shows no     | serious   | The model rises on two real poles      | Not built. The model still fits two    | Not covered; model_wakeup on |
|      | wake-up surge          |           | (peak 1.00) while the transistors      | real poles, and its wake-up is not     | the pending list             |
|      |                        |           | peaked at 4.19 at typical, 0 C.        | compared with the transistors'.        |                              |
+------+------------------------+-----------+----------------------------------------+----------------------------------------+------------------------------+
| 30   | ``make`` fails on a    | minor     | "there is no file                      | The operating target builds the        | ``make`` on a fresh clone    |
|      | fresh clone            |           | build/layout/enable_buffer.mag".       | netlists, the drawn leaves and the     | with an empty HOME           |
|      |                        |           |                                        | model that the configuration names.    |                              |
+------+------------------------+-----------+----------------------------------------+----------------------------------------+------------------------------+
| 31   | The LEF cannot serve a | minor     | No pin had DIRECTION or USE, and vdd   | Every pin has its direction and use,   | signoff's LEF check;         |
|      | power grid             |           | and vss were 0.4 um stubs.             | and vdd and vss are 4 um metal 4       | tests/test_lef_pins.py       |
|      |                        |           |                                        | straps over the macro's height.        |                              |
+------+------------------------+-----------+----------------------------------------+----------------------------------------+------------------------------+
| 32   | A copy from ``pg``     | serious   | A pfet copy of ``pg`` carries a fixed  | The comparator sets half of M1 with    | wakeup and pulse rows at     |
|      | cannot judge the core  |           | multiple of an M2 replica in every     | its source on ``vr`` against half of   | slow_cold and sf_cold;       |
|      |                        |           | state, so it reads 2.83 to 1 at any    | M1 at vss, both on ``ng``, so the      | release fraction of the      |
|      |                        |           | current.                               | ratio carries exp(-V_R / nVT).         | release_margin bench         |
+------+------------------------+-----------+----------------------------------------+----------------------------------------+------------------------------+
| 33   | The grid and the trim  | serious   | Event benches at 20 points and the     | Only the wakeup bench runs the 20      | CI run time in the           |
|      | bench break the CI     |           | trim bench over 20 parts add 32 to 47  | points in CI. The event benches run    | ``.ci/run`` log; trim rows   |
|      | budget                 |           | minutes on 8 cores.                    | the five corners, and ``make grid``    | at typical and slow_cold;    |
|      |                        |           |                                        | runs the whole grid. The trim bench    | ``make trim-long``           |
|      |                        |           |                                        | trims the nominal part at typical and  |                              |
|      |                        |           |                                        | slow_cold in CI, about 2 CPU minutes   |                              |
|      |                        |           |                                        | each, and ``make trim-long`` runs the  |                              |
|      |                        |           |                                        | five corners with 10 mismatch samples. |                              |
+------+------------------------+-----------+----------------------------------------+----------------------------------------+------------------------------+
| 34   | The weight trim cannot | serious   | A slow_cold part needs about 13% of    | 5 bits over -20% to +18.75% (1.25% a   | ``make trim-sweep`` record;  |
|      | reach a slow_cold part |           | weight with mismatch, against plus and | code) in core A's copy, after a weight | trimmed_tc,                  |
|      |                        |           | minus 9% of a 4-bit word.              | sweep at the five corners that records | trimmed_tc_target and        |
|      |                        |           |                                        | each corner's floor.                   | trimmed_code_tc              |
+------+------------------------+-----------+----------------------------------------+----------------------------------------+------------------------------+
| 35   | The magnitude trim     | serious   | N0 / (N0 + code) with N0 = 40 reaches  | 6 bits over the output bank's diode,   | trimmed_iout_min,            |
|      | cannot reach 0.65      |           | only 0.714 with 5 bits.                | 0.56 to 5 times.                       | trimmed_iout_max and         |
|      | times                  |           |                                        |                                        | trimmed_code_mag; procedure  |
|      |                        |           |                                        |                                        | tests at both code ends      |
+------+------------------------+-----------+----------------------------------------+----------------------------------------+------------------------------+
| 36   | Bench definitions      | minor     | Two benches named ``ramp``, no 10 ms   | The ``poweron`` bench runs 10 us and 1 | poweron rows at the five     |
|      |                        |           | ramp, per-part coefficients from 0 C   | ms ramps, and ``make grid`` a 10 ms    | corners; ``make grid``. The  |
|      |                        |           | runs only.                             | ramp. The tempco log of both core      | tempco log is not built      |
|      |                        |           |                                        | currents over mismatch is not built.   |                              |
+------+------------------------+-----------+----------------------------------------+----------------------------------------+------------------------------+
| 37   | Core B's start-up      | serious   | At 1.2 V and 70 C a few percent of     | None in the circuit. Datasheet section | Not covered; tempco_mismatch |
|      | stays on under         |           | parts keep core B's hold partly on.    | 6 states it.                           | pending                      |
|      | mismatch               |           |                                        |                                        |                              |
+------+------------------------+-----------+----------------------------------------+----------------------------------------+------------------------------+

The wake-up of the third revision at slow_cold, 0.9 V and 0 C is budgeted from Q = C dV in the following table, with the total from the wakeup bench in the ``.ci/run`` of commit 8302165 (104.4 us). The kick limit, an nfet_01v8 of 0.5 / 10 um with its gate on ``en_on``, carries 0.52 uA at 0.9 V and 0 C on the ss process (a single-device run), and its switch passes it once ``st`` lies well above the switch's threshold. The kick tapers because ``st`` falls as the comparator's pull-down grows, and the hold keeps the outputs at zero until both cores release, so the output bank's node ``diff`` (the 0.75 pF MIM and about 1.5 pF of gates and wiring) charges from vss only after the release. The release comes late, once each core carries about twice its operating current at slow_cold (1.98 and 2.30 times, release bench outside CI), because the resistor voltage lags the core's current, so most of the wake-up is the cores' fall back to their operating point.

+----------------------------------------------+-----------------------------------------+---------+
| Step                                         | Charge and current                      | Time    |
+==============================================+=========================================+=========+
| Enable buffer and clamp release              | en_on at 90 % (enable_delay row)        | 3.5 us  |
+----------------------------------------------+-----------------------------------------+---------+
| Kick pulls pg to conduction                  | 5.9 pF x 0.5 V = 3.0 pC at 0.52 uA      | 6 us    |
+----------------------------------------------+-----------------------------------------+---------+
| Growth under the kick and lift to the release| ``st`` falls 16.8 us (core A) and 11.1  | 17 us   |
|                                              | us (core B) after the edge, release     |         |
|                                              | bench at slow_cold, outside CI          |         |
+----------------------------------------------+-----------------------------------------+---------+
| Cores fall from about twice their operating  | measured remainder                      | 87 us   |
| current, ``diff`` charges from vss after the |                                         |         |
| hold releases (2.25 pF x 0.47 V = 1.06 pC),  |                                         |         |
| and 2 % settling                             |                                         |         |
+----------------------------------------------+-----------------------------------------+---------+
| Total, measured on the extracted leaves      |                                         | 104 us  |
+----------------------------------------------+-----------------------------------------+---------+

The power-on ramp of 10 us with ``en`` tied high lacks the first two steps' speed, because ``st`` starts at 0 V and only the floor lifts it. It settles in 197.4 us at slow_cold in CI, within 3 us of the row's limit, and misses it between the sign-off corners at 0.9 V (252.3 us at ss and 70 C, ``make grid``).
