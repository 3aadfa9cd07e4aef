=====================================
squeezebias 10 nA current reference
=====================================

1 Description
=============

squeezebias is a 10 nA current reference hard macro for the always-on domain of a SKY130 power-management chip. It runs from one rail of 0.9 to 1.2 V over 0 to 70 C and sinks 10 nA at each of two outputs, which bias the supply monitors and the sleep-mode regulator. An enable pin holds it in power-down, where it draws leakage only.

The output is the weighted difference of two PTAT currents. Core A is a beta multiplier whose resistor is res_high_po, and core B is one whose resistor is res_xhigh_po. Both cores run their nfet_01v8_lvt pairs (K = 8) in weak inversion. A pfet copy of core A sources I_A into the node ``diff``, an nfet copy of core B sinks I_B from it, and the remainder flows into the diode of the output bank, which copies it 1:1 into ``out_a`` and ``out_b``. With the model card's temperature coefficients, I_A rises by about 2,400 ppm/C and I_B by about 5,500 ppm/C at 27 C, so a weight I_A / I_B of about 2.4 cancels the first-order terms of the difference.

Each core has a start-up of its own, which decides from the core's present currents alone. A replica of half of M1 with its source on the resistor and half of M1 at vss compare the resistor voltage with about three quarters of its operating value, whatever the current's magnitude. While the core lies below that, a limited kick pulls its pfet gate down, a limited lift raises its nfet gate, and a switch holds ``diff`` at vss, so the outputs stay at zero until both cores have released. In power-down, and with ``en`` high while the core's pfet gate sits near the supply, static paths set the decision to kick. No capacitor or precharged node decides, so an enable pulse of any width, a supply dip or a ramp ends in a start and a supply step fires nothing. A 0.75 pF MIM on ``diff`` filters what remains of the surge on a supply step. Power-down clamps pull every pfet gate to vdd and every nfet gate to vss while ``en`` is low. Every mirror, copy and pair is self-cascoded, because a lone weak-inversion device moves its current by 8 to 16 %/V of drain voltage.

The block diagram is shown below.

.. code-block:: text

                 vdd
      en ──► enable_buffer ──► en_on, en_off ──► every leaf (clamps, start-ups)

      ptat_high   core A, res_high_po  ──► pfet copy sources I_A ──┐
                                                                   ├── diff ──► output_bank ──► out_a, out_b
      ptat_xhigh  core B, res_xhigh_po ◄── nfet copy sinks I_B ────┘           (sink 10 nA each)

The leaf schematics are shown below as xschem draws them (``make schematic-pictures``).

.. image:: ../xschem/ptat_high.png
   :alt: ptat_high schematic

.. image:: ../xschem/ptat_xhigh.png
   :alt: ptat_xhigh schematic

.. image:: ../xschem/output_bank.png
   :alt: output_bank schematic

.. image:: ../xschem/enable_buffer.png
   :alt: enable_buffer schematic

2 Ports and pin positions
=========================

The ports of the macro are listed in the following table. Positions are the centres of the pin shapes in the macro's LEF, in um from its lower-left corner, and the supply straps run over the macro's full height.

+-------+-----------+-------+-----------------+----------------------------------------------------+
| Port  | Direction | Layer | Position (x, y) | Function                                           |
+=======+===========+=======+=================+====================================================+
| vdd   | supply    | met4  | 4.0, full       | 0.9 to 1.2 V, a strap 4 um wide                    |
+-------+-----------+-------+-----------------+----------------------------------------------------+
| vss   | ground    | met4  | 454.5, full     | 0 V, a strap 4 um wide, also the guard ring        |
+-------+-----------+-------+-----------------+----------------------------------------------------+
| en    | input     | met3  | 0.2, 51.5       | High enables, low powers down, from the vdd domain |
+-------+-----------+-------+-----------------+----------------------------------------------------+
| out_a | output    | met2  | 373.8, 0.2      | Sinks 10 nA from the next stage's pfet diode       |
+-------+-----------+-------+-----------------+----------------------------------------------------+
| out_b | output    | met2  | 377.8, 0.2      | Sinks 10 nA from the next stage's pfet diode       |
+-------+-----------+-------+-----------------+----------------------------------------------------+

3 Operating conditions
======================

The characteristics of section 4 hold under the conditions in the following table.

+---------------------+-----------------------------------------------------------------------+
| Condition           | Range                                                                 |
+=====================+=======================================================================+
| Supply vdd          | 0.9 to 1.2 V                                                          |
+---------------------+-----------------------------------------------------------------------+
| Temperature         | 0 to 70 C                                                             |
+---------------------+-----------------------------------------------------------------------+
| Load on each output | A pfet_01v8_lvt diode of 4 by 4 um to vdd, or any load that holds the |
|                     | output above the knee voltage given in section 7                      |
+---------------------+-----------------------------------------------------------------------+
| Enable              | Driven from the vdd domain (the benches drive it through 1 kohm with  |
|                     | 2 ns edges)                                                           |
+---------------------+-----------------------------------------------------------------------+

The corners are listed in the following table. typical, slow_cold and fast_hot are the specification's corners. fs_hot and sf_cold are added because pfet_01v8_lvt leaks most at fs and pfet_01v8 has the least headroom at sf.

+-----------+---------+--------------------------+--------+-------------+
| Corner    | Process | Resistors and capacitors | Supply | Temperature |
+===========+=========+==========================+========+=============+
| typical   | tt      | typical                  | 1.0 V  | 27 C        |
+-----------+---------+--------------------------+--------+-------------+
| slow_cold | ss      | high                     | 0.9 V  | 0 C         |
+-----------+---------+--------------------------+--------+-------------+
| fast_hot  | ff      | low                      | 1.2 V  | 70 C        |
+-----------+---------+--------------------------+--------+-------------+
| fs_hot    | fs      | low                      | 1.2 V  | 70 C        |
+-----------+---------+--------------------------+--------+-------------+
| sf_cold   | sf      | high                     | 0.9 V  | 0 C         |
+-----------+---------+--------------------------+--------+-------------+

4 Electrical characteristics
============================

The tables and curves of sections 4 to 11 were made on commit 8302165, before the trim units of the trimmed variant were added to core A's copy and to the output bank, and they were not regenerated after. The ``.ci/run`` of commit 05b3973, with the trim units at code 0, holds every row of the specification and of the project at the same corners, and README section 2 lists its worst figures. Its largest moves against the tables below are the slow_cold wake-up (124.8 against 104.4 us), the supply-step surge (2.89 against 2.53 at sf_cold), the box coefficient (207.1 ppm/C at typical and 285.4 ppm/C at slow_cold, against 188.3 and 269.7 ppm/C) and the output bank's area (8,602 against 1,941 um²). The trimmed variant is described in the squeezebias trimmed variant record.

Every figure in this section comes from ``signoff run signoff/squeezebias.toml`` in the ``.ci/run`` of commit 8302165 on a clean clone, with all four leaves simulated from their extracted layouts (capacitance only) and the card temperature coefficient of res_xhigh_po restored where a row says so. The output current is read at the end of a 1 ms transient that starts from power-down, through the next stage's pfet_01v8_lvt diode. The values at each corner are listed in the following table, with the worst in bold where a limit applies.

.. list-table::
   :header-rows: 1
   :widths: 30 12 9 9 9 9 9 7

   * - Parameter
     - Limit
     - typical
     - slow_cold
     - fast_hot
     - fs_hot
     - sf_cold
     - Unit
   * - Output current at the corner
     - 9 to 11 at typical
     - 9.43
     -
     -
     -
     -
     - nA
   * - Output current, 0.9 and 1.2 V, 0 and 70 C
     - 6 to 15
     - 8.86 to 10.25
     - 8.21 to 9.56
     - 9.88 to 11.34
     - 10.49 to **12.08**
     - **7.76** to 9.01
     - nA
   * - Output current over 0 to 70 C, card coefficient
     - 6 to 15
     - 9.28 to 9.40
     - 8.55 to 8.71
     - 10.36 to 10.51
     - 11.04 to **11.18**
     - **8.10** to 8.22
     - nA
   * - Temperature coefficient, box method, card coefficient
     - 400 (stretch 200)
     - 188.3
     - **269.7**
     - 213.0
     - 180.2
     - 208.9
     - ppm/C
   * - Temperature coefficient, stock ngspice
     - none
     - 1925
     - 2032
     - 1791
     - 1835
     - 1995
     - ppm/C
   * - Line sensitivity, 0.9 to 1.2 V
     - 10
     - 3.79
     - 5.40
     - 2.25
     - 2.44
     - **5.56**
     - %/V
   * - Drift of I_A / I_B, 0.9 to 1.2 V (project)
     - 1.5
     - 0.055
     - **0.068**
     - 0.064
     - 0.034
     - 0.056
     - %
   * - Supply current, both outputs loaded
     - 400 at typical
     - 87.2
     - 72.8 to 101.5
     - 92.8 to 140.6
     - 96.0 to 134.7
     - 70.4 to 106.0
     - nA
   * - Power-down supply current
     - 5
     -
     -
     - **0.46**
     - 0.33
     -
     - nA
   * - Wake-up time, ``en`` to 2 % of final
     - 200
     - 88.7
     - **104.4**
     - 79.2
     - 76.2
     - 104.0
     - us
   * - Wake-up time, 0.9 and 1.2 V, 0 and 70 C (project)
     - 200
     - 80.8 to 94.5
     - 91.5 to **104.4**
     - 59.9 to 85.6
     - 66.2 to 81.8
     - 80.9 to 104.0
     - us
   * - Wake-up peak over settled output, 0.9 and 1.2 V, 0 and 70 C (project)
     - 3
     - 1.01 to 1.21
     - 1.00 to 1.17
     - 1.02 to **1.32**
     - 1.01 to 1.27
     - 1.00 to 1.14
     -
   * - Peak supply current at wake-up, 0.9 and 1.2 V, 0 and 70 C (project)
     - 20
     - 3.6 to 12.2
     - 3.2 to 11.1
     - 4.1 to 13.4
     - 3.0 to **14.8**
     - 4.2 to 13.4
     - uA
   * - Settling after a 1 ms supply ramp, ``en`` high
     - 200
     - 22.5
     - **86.5**
     - 19.5
     - 18.5
     - 74.5
     - us
   * - Settling after ``en`` pulses of 0.5 to 50 us, slowest (project)
     - 200
     - 93.5
     - **119.9**
     - 79.8
     - 76.9
     - 117.7
     - us
   * - Output peak after ``en`` pulses, worst (project)
     - 3
     - 1.13
     - 1.26
     - 1.20
     - **1.32**
     - 1.29
     -
   * - Output surge after 0.3 V supply steps in 1 us (project)
     - 3
     - 2.34
     - **2.53**
     - 2.12
     - 2.16
     - 2.46
     -
   * - Recovery to 2 % after the supply steps (project)
     - 200
     - 116.6
     - **138.7**
     - 83.0
     - 90.0
     - 135.2
     - us
   * - Settling after 10 us and 1 ms power-on ramps, ``en`` tied high (project)
     - 200
     - 100.8
     - **197.4**
     - 72.5
     - 78.7
     - 130.9
     - us
   * - Output peak after the power-on ramps (project)
     - 3
     - 1.05
     - 1.03
     - **1.73**
     - 1.67
     - 1.00
     -
   * - Settling after a 20 us enable pulse (project)
     - 200
     - 90.7
     - 112.5
     - 79.4
     - 76.8
     - **112.6**
     - us
   * - Settling after a 50 us supply dip to 0.4 V, ``en`` high (project)
     - 200
     - 131.0
     - **136.9**
     - 68.1
     - 49.5
     - 123.1
     - us
   * - Output peak after the supply dip (project)
     - 3
     - 1.48
     - 1.70
     - 2.12
     - **2.35**
     - 1.70
     -
   * - Start-up release margin at 70 C, core A (project)
     - 10
     -
     -
     - **27.3**
     - 34.3
     -
     -
   * - Start-up release margin at 70 C, core B (project)
     - 10
     -
     -
     - **13.1**
     - 15.3
     -
     -
   * - Core current where the kick stops over its operating value, core A
     - none
     - 2.44
     - 1.98
     - 2.30
     - 2.62
     - 1.80
     -
   * - Core current where the kick stops over its operating value, core B
     - none
     - 3.33
     - 2.30
     - 3.79
     - 3.72
     - 1.65
     -
   * - Model against the extracted macro, 27 C
     - 3
     - 0.55
     - 0.18
     - 1.02
     - **1.06**
     - 0.19
     - %

The supply current at slow_cold, fast_hot, fs_hot and sf_cold is the range over 0.9 and 1.2 V and 0 and 70 C, read by the output_current row's runs, and the model's agreement comes from the model bench of section 9. The core current where the kick stops is read by the release_margin bench at the five corners, in a ``signoff sim`` of commit 8302165 outside CI (CI runs it at fast_hot and fs_hot, for the margin rows). The static threshold of the comparator lies near three quarters of the operating current, but the resistor's own capacitance delays its voltage, so the lift and kick carry each core to 1.6 to 3.8 times its operating current before the kick stops. The hold keeps this from the outputs, whose peaks are listed above.

The mismatch run at slow_cold is listed in the following table. The 50-sample figures come from the same sign-off run, and the 300-sample figures from ``make mismatch-long``, recorded in the squeezebias mismatch runs document, section 1, on the second revision of the start-up. That record was not rerun on the present start-up.

+-----------------------------------+---------------------+------------+-------------+
| Figure                            | Limit               | 50 samples | 300 samples |
+===================================+=====================+============+=============+
| Samples that start                | every sample        | 50 of 50   | 300 of 300  |
+-----------------------------------+---------------------+------------+-------------+
| Sigma over mean, out_a            | 0.1 (stretch 0.05)  | 0.0485     | 0.0525      |
+-----------------------------------+---------------------+------------+-------------+
| Sigma over mean, out_b            | 0.1 (stretch 0.05)  | 0.0515     | 0.0525      |
+-----------------------------------+---------------------+------------+-------------+

5 Typical characteristics
=========================

The curves below are made by ``make datasheet``, which runs ``signoff sim signoff/squeezebias.toml`` on the benches named under each curve at the five corners into ``build/datasheet`` and plots them with ``doc/datasheet.py``. Every curve is simulated on the extracted leaves at commit 8302165, whose circuits and layouts are those of the sign-off run of section 4.

The output current against temperature is shown below, with the card temperature coefficient of res_xhigh_po restored (solid) and in stock ngspice (dotted), from the tempco bench. Stock ngspice drops the card's coefficient of res_xhigh_po, so only the solid curves describe the silicon that the design was sized for.

.. image:: figures/iout_temperature.png
   :alt: Output current against temperature

The output current against supply at each corner's temperature is shown below, from the operating bench at 0.9, 1.0, 1.1 and 1.2 V.

.. image:: figures/iout_supply.png
   :alt: Output current against supply

The current of ``out_a`` against the voltage forced on it is shown below, from the compliance bench, which sweeps ``out_a`` from vdd down to 0 V in 2 ms while ``out_b`` keeps its diode load. The dotted lines mark where the current leaves its 2 % band around the value at the diode load's voltage.

.. image:: figures/iout_vout.png
   :alt: Output current against output voltage

The wake-up after an enable edge at 10 us is shown below, from the wakeup bench. Solid lines are ``out_a`` and dotted lines ``out_b``.

.. image:: figures/wakeup.png
   :alt: Wake-up response

The start after a 1 ms supply ramp with ``en`` tied high is shown below, from the ramp bench.

.. image:: figures/ramp.png
   :alt: Supply ramp response

The re-arm events are shown below, from the rearm bench: ``en`` is pulsed low for 20 us after the first start, then the supply dips to 0.4 V for 50 us with ``en`` high.

.. image:: figures/rearm.png
   :alt: Re-arm after an enable pulse and a supply dip

The output spread over the 300 mismatch samples at slow_cold and the temperature coefficient of each of 10 mismatch samples at typical and slow_cold are shown below, from ``make mismatch-long`` with ``TEMPCO_SAMPLES=10`` (the target's default is 30, which would take about 70 minutes with four workers, as the 10 samples took 23 minutes). At slow_cold 2 of the 10 samples exceed 400 ppm/C (worst 414.8 ppm/C) against a nominal 271.6 ppm/C on that start-up, so an untrimmed part can miss the specification's temperature coefficient under mismatch. The record covers typical and slow_cold only. At the hot corners, mismatch samples whose core B start-up stays partly on (section 6) read far beyond 400 ppm/C and 10 %/V and fail the specification. These two pictures come from the previous start-up, and the long mismatch runs were not repeated on the present one.

.. image:: mismatch_iout.png
   :alt: Histogram of both outputs over 300 samples

.. image:: mismatch_tempco.png
   :alt: Temperature coefficient of each mismatch sample

6 Enable and power-down
=======================

``en`` drives the enable buffer, two inverters that make ``en_on`` and ``en_off``. The second inverter's pull-up is two pfet_01v8 of 4 / 1 um, because ``en_on`` drives the long gates of the start-ups' kick and lift limits, and both nfets are 2 um long to halve the crowbar current while ``en`` crosses mid-supply. While ``en`` is low, every pfet gate is clamped to vdd and every nfet gate to vss, each core's decision node ``st`` is held at vdd, and the floor, kick and lift are switched off. The buffer's own configuration (``signoff run signoff/enable_buffer.toml``, extracted, into the gates of every clamp and switch) reads 3.48 us at most (slow_cold) from an ``en`` edge to ``en_on`` or ``en_off`` at 90 % of vdd.

After ``en`` rises, the kick of each core pulls its pfet gate down, the lift raises its nfet gate, and each core holds ``diff`` at vss while it is kicked. Each core's comparator ends its kick once the core's resistor carries enough current, and the outputs then rise through the output bank and the 0.75 pF MIM on ``diff``. At 1.2 V and 70 C core B's release margin is small against the comparator's own mismatch. In a few percent of parts core B's comparator stays partly on at the operating point, and its hold sinks part of the output current. Such parts lose several percent of their output at the hot end, and their temperature coefficient and line sensitivity lie far beyond the figures of section 4 and the specification's 400 ppm/C and 10 %/V. Both outputs lie within 2 % of their final value after at most 104.4 us (slow_cold), and at most 104.4 us over 0.9 and 1.2 V and 0 and 70 C at every corner's process. The outputs peak at 1.32 times their settled value at most over those points, and the supply current at 14.8 uA at most, at the enable edge. The always-on rail must supply that peak for about a microsecond.

The start-up decides from the core's present currents alone, so it gives the same start after every event. The events that a chip sees were run by the pulse, step, poweron and rearm benches at the five corners in CI, and their worst figures are listed in the following table, from the ``.ci/run`` of commit 8302165 (extracted leaves).

+---------------------------------------------------------------+-----------------+-------+
| Event and figure                                              | Worst over the  | Limit |
|                                                               | five corners    |       |
+===============================================================+=================+=======+
| ``en`` pulses of 0.5, 1, 2, 5, 10, 20 and 50 us, pulses after | 7 of 7          | 7     |
| which both cores start                                        |                 |       |
+---------------------------------------------------------------+-----------------+-------+
| ``en`` pulses, settling (us)                                  | 119.9           | 200   |
+---------------------------------------------------------------+-----------------+-------+
| ``en`` pulses, output peak over the settled value             | 1.32            | 3     |
+---------------------------------------------------------------+-----------------+-------+
| ``en`` pulses, supply current peak during a start (uA)        | 14.8            | 20    |
+---------------------------------------------------------------+-----------------+-------+
| Supply steps of 0.3 V in 1 us, output magnitude over the      | 2.53            | 3     |
| settled value                                                 |                 |       |
+---------------------------------------------------------------+-----------------+-------+
| Supply steps, recovery to 2 % (us)                            | 138.7           | 200   |
+---------------------------------------------------------------+-----------------+-------+
| Power-on ramps of 10 us and 1 ms, ``en`` tied high, settling  | 197.4           | 200   |
| after the ramp (us)                                           |                 |       |
+---------------------------------------------------------------+-----------------+-------+
| Power-on ramps, output peak over the settled value            | 1.73            | 3     |
+---------------------------------------------------------------+-----------------+-------+
| 20 us ``en`` pulse of the rearm bench, settling (us)          | 112.6           | 200   |
+---------------------------------------------------------------+-----------------+-------+
| Return from a 50 us dip to 0.4 V, settling (us)               | 136.9           | 200   |
+---------------------------------------------------------------+-----------------+-------+
| Return from a 50 us dip to 0.4 V, output peak                 | 2.35            | 3     |
+---------------------------------------------------------------+-----------------+-------+

The settling after the 10 us power-on ramp at slow_cold (197.4 us) lies within 3 us of its limit. After a fast ramp with ``en`` tied high, ``st`` starts at 0 V and only the floor lifts it, about a hundred picoamps at 0.9 V and 0 C (estimated from single-device runs of the stack and the mirror) into some 40 fF of extracted node. The clamps' charge as ``en`` falls draws up to 21.9 uA for tens of nanoseconds (fs_hot), more than a start does. No row judges it, and the pulse bench prints it as idd_entry.

The same benches were run by ``make grid`` at both supply ends and both temperature ends of each corner's process, with a 10 ms power-on ramp besides, on the extracted leaves of commit 8302165. Every event ended in a start at every point. Four figures miss between the sign-off corners, where no CI row judges them. After the 10 us power-on ramp the outputs settle in 252.3 us at ss, 70 C and 0.9 V, 219.9 us at fs, 0 C and 0.9 V and 215.5 us at tt, 70 C and 0.9 V, because the floor that lifts ``st`` after a fast ramp is weak at 0.9 V. After an enable pulse the outputs peak at 3.51 times their settled value at sf, 70 C and 0.9 V. All four stand on the pending list. The record is the squeezebias event grid document, whose wake-up table is included below (settling time, then the peak over the settled output).

.. include:: grid.rst
   :start-after: .. wakeup table start
   :end-before: .. wakeup table end

The settling after 50 us dips with floors from 0 to 0.7 V is shown below, from ``make datasheet`` on the extracted leaves of commit 8302165, and the peaks quoted here come from the same runs. Every dip ends in a start at every corner. The rearm bench's dip to 0.4 V meets both rows at every corner, but deeper dips settle in up to 249.7 us (slow_cold, 0 V) and 201.0 us (slow_cold, 0.2 V), and the outputs peak at up to 3.53 times their settled value (fast_hot, 0 V). These stand on the pending list.

.. image:: figures/rearm_dip_floor.png
   :alt: Settling after a supply dip against the dip's floor

In power-down the macro draws at most 0.46 nA at fast_hot and 0.33 nA at fs_hot. Standard-threshold devices are used wherever an off device's leakage reaches a gate or the supply, because an off pfet_01v8_lvt of 1 by 1 um passes 8.9 nA at fs and 70 C. The kick and lift switches and the hold are nfet_01v8_lvt, which pass picoamps with their gates at vss.

7 Application information
=========================

Each output sinks its current from a diode-connected pfet of the next stage. The benches load each output with a pfet_01v8_lvt diode of W = 4 um and L = 4 um to vdd, which holds the output 0.12 to 0.52 V below vdd over the corners and the supply and temperature range. The output current stays within 2 % of its value at that voltage down to a knee of 0.10 V (sf_cold) to 0.13 V (fs_hot) above vss. This is the ``vout_knee`` that the compliance bench prints at each of the five corners, at the corner's own supply and temperature (``signoff sim signoff/squeezebias.toml compliance`` on the extracted leaves of commit 6a4db24, with the trim units at code 0). Any load that keeps the output above the knee may be used. A pfet_01v8 (standard-threshold) diode does not hold the output above the knee at 0.9 V at the slow corners, so it must not be used. The two outputs are copies of one diode. Forcing one output from vdd down to 0 V moves the other by at most 1.3 % (compliance bench).

8 Layout
========

The macro is drawn by ``layout/squeezebias.tcl``, which places the four drawn leaves and wires them on metal 4 inside a p+ guard ring tied to vss. Core A sits at the top and core B, mirrored, below it, so the two resistor arrays lie back to back and share one centroid on a vertical axis. The enable buffer sits left of core B and the output bank on the bottom edge. The layout is shown below (``make pictures``).

.. image:: ../layout/squeezebias.png
   :alt: squeezebias layout

The figures of each drawn cell are listed in the following table, each from its own ``signoff run`` of kind analog on the extracted netlist. Magic writes the macro's LEF into ``build/layout/squeezebias.lef`` during ``make layout``.

.. list-table::
   :header-rows: 1
   :widths: 16 14 10 10 10 40

   * - Cell
     - Size (um)
     - Area (um²)
     - DRC errors
     - LVS
     - Row, extracted, worst to best over its corners
   * - squeezebias
     - 457 by 174
     - 79,518
     - 0
     - match
     - output_current 7.76 to 12.08 nA (6 to 15), five corners
   * - ptat_high
     -
     - 33,511
     - 0
     - match
     - source_current 13.33 to 20.01 nA (11 to 28)
   * - ptat_xhigh
     -
     - 13,919
     - 0
     - match
     - sink_current 5.12 to 8.78 nA (3.5 to 14)
   * - output_bank
     -
     - 1,941
     - 0
     - match
     - copy_error 0.36 % at most (1 %)
   * - enable_buffer
     -
     - 256
     - 0
     - match
     - enable_delay 3.48 us at most (5 us)

The leaves' configurations run typical, slow_cold and fast_hot, and the macro's runs all five corners at 0.9 and 1.2 V and 0 and 70 C. The macro's LEF passes signoff's LEF check, and its extraction holds 3,138 fF of wiring capacitance. These figures are from the ``.ci/run`` of commit 8302165.

The matching of the leaves is described in the README, sections 2.1 to 2.4.

9 Behavioural model
===================

``model/squeezebias.va`` is a Verilog-A model of the macro, with the macro's own ports in the macro's order, so that it can stand in for the macro in a system simulation. It uses continuous-time elements only and follows the equations below, where T is the temperature in C and V the supply.

.. code-block:: text

   I_X(T, V) = I_X0 (1 + a_X (T - 27) + b_X (T - 27)^2) (1 + g_X (V - v0))      X = A, B
   s         : two real poles tau_1, tau_2 driven by a smooth step of V(en) / V(vdd)
   I(out)    = ((I_A - I_B) s + iout_off (1 - s)) tanh(V(out) / v_knee)         each output, sinking
   I(vdd)    = idd_off + (idd_on - idd_off) s

``make`` compiles it with OpenVAF into ``build/model/squeezebias.osdi``. An OSDI instance takes the prefix N and a ``.model`` line. ngspice 45 loads the file with ``pre_osdi`` in a ``.control`` block or with ``osdi`` in ``.spiceinit``. ``model/example.sp`` shows the use, with the parameters of the typical corner in ``model/squeezebias_typical.spice``. Run from the repository root, it prints 9.34 nA on each output with the parameters fitted in the ``.ci/run`` of commit 8302165.

The model bench (``benches/model.py``) fits the parameters at each corner. It runs ptat_high and ptat_xhigh alone, each loaded by its next stage, at 0, 27 and 70 C at the corner's supply and at 0.9 and 1.2 V at 27 C, with the card coefficient restored, and fits tau_1 and tau_2 to the settling tail of a wake-up run of the same blocks. The copy and bank ratios stay at their design value of 1:1, so the model never learns from the output bank. It then simulates the compiled model and the extracted macro at 27 C and prints the error of the output current. The fitted parameters at typical are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Parameter
     - typical
     - Meaning
   * - ia0
     - 15.878 nA
     - Core A current at 27 C and v0
   * - a_a, b_a
     - 2.373e-3 /C, -1.5e-7 /C²
     - Core A temperature terms
   * - g_a
     - 0.0326 /V
     - Core A supply term
   * - ib0
     - 6.535 nA
     - Core B current at 27 C and v0
   * - a_b, b_b
     - 5.554e-3 /C, 1.34e-5 /C²
     - Core B temperature terms
   * - g_b
     - 0.0502 /V
     - Core B supply term
   * - tau_1, tau_2
     - 22.71 us, 8.97 us
     - Wake-up poles
   * - idd_on, idd_off
     - 68.4 nA, 0.19 nA
     - Supply current of the two cores, enabled and in power-down
   * - v0
     - 1.0 V
     - Supply of the fit, the corner's own
   * - v_knee, iout_off
     - 50 mV, 1 pA
     - Output compliance and off current, set by hand and not fitted

The agreement at 27 C, from the ``.ci/run`` of commit 8302165 as in section 4, is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Model (nA)
     - Macro (nA)
     - Error (%)
     - idd, model and macro (nA)
     - tau_1 (us)
     - tau_2 (us)
   * - typical
     - 9.343
     - 9.395
     - 0.55
     - 68.4, 68.4
     - 22.71
     - 8.97
   * - slow_cold
     - 8.677
     - 8.693
     - 0.18
     - 60.7, 60.7
     - 25.12
     - 10.92
   * - fast_hot
     - 10.405
     - 10.512
     - 1.02
     - 86.8, 86.8
     - 20.58
     - 9.02
   * - fs_hot
     - 11.049
     - 11.167
     - 1.06
     - 85.8, 85.8
     - 19.13
     - 7.27
   * - sf_cold
     - 8.195
     - 8.210
     - 0.19
     - 59.2, 59.2
     - 26.43
     - 11.45

The macro's supply current in this table is that of the two cores alone, with the load currents taken off, as the model carries it. The wide output copy fault moves the macro's output and not the model's, and the model bench then reads about 48 % at every corner.

The model has limits that no row judges. Its two real poles rise without overshoot, so it does not show the wake-up peak of up to 1.32 times the settled current, nor the peak supply current, nor the hold that keeps the outputs at zero while a core is kicked. Its supply current is the same at every temperature and supply. It has no mismatch, and it re-arms after any supply dip at once, while the transistors take the settling times of section 6.

10 Summary
==========

The table below follows the form of SKY130 analog IP datasheets. Minimum and maximum are over the five corners and, where a row asks, over 0.9 to 1.2 V and 0 to 70 C, from the ``.ci/run`` of commit 8302165. Every electrical figure comes from the extracted layout of the leaves, except the model's agreement, which compares the model with the extracted macro. The 300-sample mismatch figure is from ``make mismatch-long`` on the second revision of the start-up.

.. list-table::
   :header-rows: 1
   :widths: 32 14 9 9 9 7 20

   * - Parameter
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Output current, each output
     - 6 to 15
     - 7.76
     - 9.43
     - 12.08
     - nA
     - extracted leaves
   * - Output current at typical
     - 9 to 11
     -
     - 9.43
     -
     - nA
     - extracted leaves
   * - Temperature coefficient, 0 to 70 C, card coefficient
     - 400 (stretch 200)
     - 180.2
     - 188.3
     - 269.7
     - ppm/C
     - extracted leaves
   * - Line sensitivity, 0.9 to 1.2 V
     - 10
     - 2.25
     - 3.79
     - 5.56
     - %/V
     - extracted leaves
   * - Supply current, 1.0 V, 27 C
     - 400
     -
     - 87.2
     -
     - nA
     - extracted leaves
   * - Power-down current, 1.2 V, 70 C
     - 5
     - 0.33
     -
     - 0.46
     - nA
     - extracted leaves
   * - Wake-up time from ``en``, 0.9 to 1.2 V, 0 to 70 C
     - 200
     - 59.9
     - 88.7
     - 104.4
     - us
     - extracted leaves
   * - Wake-up time after a 1 ms supply ramp
     - 200
     - 18.5
     - 22.5
     - 86.5
     - us
     - extracted leaves
   * - Mismatch, sigma over mean, slow_cold
     - 0.1 (stretch 0.05)
     -
     - 0.0525
     -
     -
     - extracted leaves, 300 samples
   * - Model against transistors, 27 C
     - 3
     - 0.18
     - 0.55
     - 1.06
     - %
     - model and extracted macro
   * - Area
     - reported
     -
     - 79,518
     -
     - um²
     - macro layout
   * - Width by height
     - reported
     -
     - 457 by 174
     -
     - um
     - macro layout
   * - DRC errors, KLayout deck and Magic full rules
     - 0
     -
     - 0
     -
     -
     - every drawn cell
   * - LVS
     - match
     -
     - match
     -
     -
     - every drawn cell

11 Verification status
======================

The sign-off of the macro is listed in the following table, from the runs of ``make test`` in the ``.ci/run`` of commit 8302165 on a clean clone with an empty HOME, which took 585 s on 8 cores. Only SIGNOFF PASS is signed off.

.. list-table::
   :header-rows: 1
   :widths: 28 22 50

   * - Configuration
     - Verdict
     - Contents
   * - ``signoff/squeezebias.toml``
     - SIGNOFF PASS
     - Every row of the specification and the project's rows on the four extracted leaves at five corners, the wake-up rows over 0.9 and 1.2 V and 0 and 70 C at each corner's process, the event rows, the mismatch run, the model bench, and the ungated start-up and wide output copy faults
   * - ``signoff/macro.toml``
     - SIGNOFF PASS
     - DRC, LVS and LEF of the whole macro, output current of the extracted macro at five corners, the open ``snk`` layout fault
   * - ``signoff/ptat_high.toml``
     - SIGNOFF PASS
     - DRC, LVS, source current of the extracted leaf, the open K unit layout fault
   * - ``signoff/ptat_xhigh.toml``
     - SIGNOFF PASS
     - DRC, LVS, sink current of the extracted leaf
   * - ``signoff/output_bank.toml``
     - SIGNOFF PASS
     - DRC, LVS, copy error of the extracted leaf, the shortened output bus layout fault
   * - ``signoff/enable_buffer.toml``
     - SIGNOFF PASS
     - DRC, LVS, enable delay of the extracted leaf

No row of the specification or of the project is missed. The items that are open are listed in the following table, with the stretch rows, which are printed and gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 28 22 50

   * - Row or item
     - Figure
     - Reason
   * - tempco_stretch
     - 269.7 ppm/C at slow_cold
     - A stretch row. The plan puts the floor of the bow near 204 ppm/C at the best weight there (squeezebias architecture, section 3.3).
   * - mismatch_spread_b_stretch
     - 0.0515 at slow_cold, 50 samples
     - A stretch row. Output A reads 0.0485. The cause of the rise from 0.0461 on the previous start-up was not run down.
   * - model_wakeup (not built)
     - none
     - The model's wake-up is not compared with the transistors' at 27 C, and the model still rises on two real poles (section 9).
   * - squeezebias_trim (not built)
     - none
     - The trimmed variant of the squeezebias architecture, section 3.3.
   * - tempco_mismatch (record)
     - 414.8 ppm/C worst of 10 samples at slow_cold, 2 over 400
     - The locked tempco row judges the nominal corners only. The spread comes from ``make mismatch-long`` on the previous start-up and was not rerun on the present one. The record covers typical and slow_cold only; at the hot corners the samples whose core B start-up stays partly on (section 6) fail 400 ppm/C and 10 %/V by far.
   * - crossing_record (record)
     - none
     - ``make crossings`` was not rerun on the present start-up, so the crossing record describes the previous one.
   * - grid_poweron_settle (record)
     - 252.3 us at ss, 70 C, 0.9 V
     - Power-on settling after the 10 us ramp between the sign-off corners (``make grid``). The floor that lifts ``st`` after a fast ramp is weak at 0.9 V.
   * - grid_pulse_overshoot (record)
     - 3.51 at sf, 70 C, 0.9 V
     - Output peak after an enable pulse between the sign-off corners (``make grid``).
   * - dip_floor (record)
     - 249.7 us after a dip to 0 V at slow_cold; peak 3.53 at fast_hot
     - Dips deeper than the rearm bench's 0.4 V (``make datasheet``, section 6). Every dip ends in a start.
   * - release_late (record)
     - 1.6 to 3.8 times the operating current
     - The kick stops after the core passes its operating current, because the resistor voltage lags (section 4). The hold keeps it from the outputs.

The records outside CI are the event grid (``make grid``, on the extracted leaves of commit 8302165), the curves of section 5 (``make datasheet``), the crossing corners (``make crossings``) and the long mismatch runs (``make mismatch-long``), the last two on the previous start-up.
