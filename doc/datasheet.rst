=====================================
squeezebias 10 nA current reference
=====================================

1 Description
=============

squeezebias is a 10 nA current reference hard macro for the always-on domain of a SKY130 power-management chip. It runs from one rail of 0.9 to 1.2 V over 0 to 70 C and sinks 10 nA at each of two outputs, which bias the supply monitors and the sleep-mode regulator. An enable pin holds it in power-down, where it draws leakage only.

The output is the weighted difference of two PTAT currents. Core A is a beta multiplier whose resistor is res_high_po, and core B is one whose resistor is res_xhigh_po. Both cores run their nfet_01v8_lvt pairs (K = 8) in weak inversion. A pfet copy of core A sources I_A into the node ``diff``, an nfet copy of core B sinks I_B from it, and the remainder flows into the diode of the output bank, which copies it 1:1 into ``out_a`` and ``out_b``. With the model card's temperature coefficients, I_A rises by about 2,400 ppm/C and I_B by about 5,500 ppm/C at 27 C, so a weight I_A / I_B of about 2.4 cancels the first-order terms of the difference.

Each core has a start-up of its own, which pulls the core's pfet gate down from a rail and releases on the core's own M1 current. Power-down clamps pull every pfet gate to vdd and every nfet gate to vss while ``en`` is low. Every mirror, copy and pair is self-cascoded, because a lone weak-inversion device moves its current by 8 to 16 %/V of drain voltage.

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

The ports of the macro are listed in the following table. Positions are the centres of the pin shapes in the macro's LEF, in um from its lower-left corner.

+-------+-----------+-------+-----------------+----------------------------------------------------+
| Port  | Direction | Layer | Position (x, y) | Function                                           |
+=======+===========+=======+=================+====================================================+
| vdd   | supply    | met2  | 0.2, 121.0      | 0.9 to 1.2 V                                       |
+-------+-----------+-------+-----------------+----------------------------------------------------+
| vss   | ground    | met1  | 0.2, 61.5       | 0 V, also the guard ring                           |
+-------+-----------+-------+-----------------+----------------------------------------------------+
| en    | input     | met3  | 0.2, 51.5       | High enables, low powers down, from the vdd domain |
+-------+-----------+-------+-----------------+----------------------------------------------------+
| out_a | output    | met2  | 359.0, 0.2      | Sinks 10 nA from the next stage's pfet diode       |
+-------+-----------+-------+-----------------+----------------------------------------------------+
| out_b | output    | met2  | 371.5, 0.2      | Sinks 10 nA from the next stage's pfet diode       |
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
|                     | output above the knee of section 7                                    |
+---------------------+-----------------------------------------------------------------------+
| Enable              | Driven from the vdd domain through 1 kohm or less, any edge rate      |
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

Every figure in this section comes from ``signoff run signoff/squeezebias.toml`` at @@COMMIT@@, with all four leaves simulated from their extracted layouts (capacitance only) and the card temperature coefficient of res_xhigh_po restored where a row says so. The output current is read at the end of a 1 ms transient that starts from power-down, through the next stage's pfet_01v8_lvt diode. The values at each corner are listed in the following table, with the worst in bold where a limit applies.

+----------------------------------+--------------+---------+-----------+----------+---------+---------+----------------+
| Parameter                        | Limit        | typical | slow_cold | fast_hot | fs_hot  | sf_cold | Unit           |
+==================================+==============+=========+===========+==========+=========+=========+================+
| Output current, corner point     | 9 to 11 at   | 9.92    |           |          |         |         | nA             |
|                                  | typical      |         |           |          |         |         |                |
+----------------------------------+--------------+---------+-----------+----------+---------+---------+----------------+
| Output current, 0.9 to 1.2 V and | 6 to 15      | 9.30 to | 8.62 to   | 10.38 to | 11.03   | **8.13**| nA             |
| 0 to 70 C                        |              | 10.81   | 10.08     | 11.98    | to      | to 9.52 |                |
|                                  |              |         |           |          | **12.74**|        |                |
+----------------------------------+--------------+---------+-----------+----------+---------+---------+----------------+
| Output current over 0 to 70 C,   | 6 to 15      | 9.76 to | 8.98 to   | 10.92 to | 11.65   | 8.49 to | nA             |
| card coefficient                 |              | 9.89    | 9.15      | 11.08    | to 11.79| 8.63    |                |
+----------------------------------+--------------+---------+-----------+----------+---------+---------+----------------+
| Temperature coefficient, box     | 400          | 180.3   | **271.6** | 206.1    | 166.2   | 233.1   | ppm/C          |
| method, card coefficient         | (stretch 200)|         |           |          |         |         |                |
+----------------------------------+--------------+---------+-----------+----------+---------+---------+----------------+
| Temperature coefficient, stock   | none         | 1,935   | 2,048     | 1,815    | 1,829   | 2,063   | ppm/C          |
| ngspice                          |              |         |           |          |         |         |                |
+----------------------------------+--------------+---------+-----------+----------+---------+---------+----------------+
| Line sensitivity, 0.9 to 1.2 V   | 10           | 4.89    | 6.71      | 3.45     | 3.39    | **7.36**| %/V            |
+----------------------------------+--------------+---------+-----------+----------+---------+---------+----------------+
| Drift of I_A / I_B, 0.9 to 1.2 V | 1.5          | **0.038**| 0.029    | 0.033    | 0.031   | 0.018   | %              |
+----------------------------------+--------------+---------+-----------+----------+---------+---------+----------------+
| Supply current, both outputs     | 400 at       | 84.1    | 70.5 to   | 89.5 to  | 92.7 to | 68.0 to | nA             |
| loaded                           | typical      |         | 89.8      | 117.3    | 119.5   | 88.0    |                |
+----------------------------------+--------------+---------+-----------+----------+---------+---------+----------------+
| Power-down supply current        | 5            |         |           | **0.50** | 0.33    |         | nA             |
+----------------------------------+--------------+---------+-----------+----------+---------+---------+----------------+
| Wake-up time, en to 2 % of final | 200          | 90.8    | 112.7     | 102.2    | 74.4    | **117.6**| us            |
+----------------------------------+--------------+---------+-----------+----------+---------+---------+----------------+
| Wake-up peak over settled output | 3 (project)  | 2.56    | **3.48**, | 2.69     | 1.52    | 2.02    |                |
|                                  |              |         | missed    |          |         |         |                |
+----------------------------------+--------------+---------+-----------+----------+---------+---------+----------------+
| Peak supply current at wake-up   | none         | 7.6     | 4.0       | 15.9     | 16.0    | 5.9     | uA             |
+----------------------------------+--------------+---------+-----------+----------+---------+---------+----------------+
| Settling after a 1 ms supply     | 200          | 5.3     | **88.5**  | 12.5     | 12.5    | 27.5    | us             |
| ramp, en high                    |              |         |           |          |         |         |                |
+----------------------------------+--------------+---------+-----------+----------+---------+---------+----------------+
| Settling after a 20 us enable    | 200 (project)| 89.8    | 94.5      | **105.8**| 67.3    | 102.3   | us             |
| pulse                            |              |         |           |          |         |         |                |
+----------------------------------+--------------+---------+-----------+----------+---------+---------+----------------+
| Settling after a 50 us supply    | 200 (project)| 195.4   | 300.0,    | 98.1     | 75.7    | not     | us             |
| dip to 0.4 V, en high            |              |         | missed    |          |         | started,|                |
|                                  |              |         |           |          |         | missed  |                |
+----------------------------------+--------------+---------+-----------+----------+---------+---------+----------------+
| Start-up release margin at 70 C, | 10 (project) |         |           | 4.40,    | 4.35,   |         |                |
| core A                           |              |         |           | missed   | missed  |         |                |
+----------------------------------+--------------+---------+-----------+----------+---------+---------+----------------+
| Start-up release margin at 70 C, | 10 (project) |         |           | 4.77,    | 4.65,   |         |                |
| core B                           |              |         |           | missed   | missed  |         |                |
+----------------------------------+--------------+---------+-----------+----------+---------+---------+----------------+
| Output knee, end of the 2 % band | none         | @@      | @@        | @@       | @@      | @@      | V              |
+----------------------------------+--------------+---------+-----------+----------+---------+---------+----------------+
| Model against transistors, 27 C  | 3            | @@      | @@        | @@       | @@      | @@      | %              |
+----------------------------------+--------------+---------+-----------+----------+---------+---------+----------------+

The supply current at slow_cold, fast_hot, fs_hot and sf_cold is the range over 0.9 and 1.2 V and 0 and 70 C, read by the output_current row's runs. The output knee comes from ``make datasheet`` (section 5) and the model's agreement from the model bench of section 9.

The mismatch run at slow_cold is listed in the following table. The 50-sample figures come from the same sign-off run, and the 300-sample figures from ``make mismatch-long``, recorded in the squeezebias mismatch runs document, section 1.

+-----------------------------------+---------------------+------------+-------------+
| Figure                            | Limit               | 50 samples | 300 samples |
+===================================+=====================+============+=============+
| Samples that start                | every sample        | @@         | @@          |
+-----------------------------------+---------------------+------------+-------------+
| Sigma over mean, out_a            | 0.1 (stretch 0.05)  | @@         | @@          |
+-----------------------------------+---------------------+------------+-------------+
| Sigma over mean, out_b            | 0.1 (stretch 0.05)  | @@         | @@          |
+-----------------------------------+---------------------+------------+-------------+

5 Typical characteristics
=========================

The curves below are made by ``make datasheet``, which runs ``signoff sim signoff/squeezebias.toml`` on the benches named under each curve at the five corners into ``build/datasheet`` and plots them with ``doc/datasheet.py``. Every curve is simulated on the extracted leaves at @@COMMIT_DS@@.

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

The output spread over the 300 mismatch samples at slow_cold and the temperature coefficient of each of @@TEMPCO_SAMPLES@@ mismatch samples at typical and slow_cold are shown below, from ``make mismatch-long``.

.. image:: mismatch_iout.png
   :alt: Histogram of both outputs over 300 samples

.. image:: mismatch_tempco.png
   :alt: Temperature coefficient of each mismatch sample

6 Enable and power-down
=======================

``en`` drives the enable buffer, two inverters of pfet_01v8 and nfet_01v8 that make ``en_on`` and ``en_off``. While ``en`` is low, every pfet gate is clamped to vdd and every nfet gate to vss, and each core's start-up is preset so that it fires on the next rising edge. The buffer's own configuration (``signoff run signoff/enable_buffer.toml``, extracted, into the gates of every clamp and switch) reads @@ENABLE_DELAY@@ us at most from an ``en`` edge to ``en_on`` or ``en_off`` at 90 % of vdd.

After ``en`` rises, each start-up pulls its core's pfet gate down until the core's M1 current lifts ``ng`` past the sense device. The outputs then overshoot while the gate nodes settle, and both lie within 2 % of their final value after at most 117.6 us (sf_cold). The supply current peaks at 4 to 16 uA during the start-up, and the always-on rail must supply that peak. A 20 us low pulse on ``en`` re-arms both start-ups, and the reference settles again within 106 us.

In power-down the macro draws at most 0.50 nA at fast_hot and 0.33 nA at fs_hot. Standard-threshold devices are used wherever an off device's leakage reaches a gate or the supply, because an off pfet_01v8_lvt of 1 by 1 um passes 8.9 nA at fs and 70 C.

With ``en`` held high, the reference starts on a 1 ms supply ramp, settling within 88.5 us of the ramp's end (slow_cold). After a supply dip to 0.4 V for 50 us with ``en`` high it restarts at typical, fast_hot and fs_hot, but takes 300 us at slow_cold and does not restart within 300 us at sf_cold (section 11). A system whose always-on rail can dip should pulse ``en`` low for 20 us once the rail has returned, which the rearm bench shows to restart the reference at every corner.

7 Application information
=========================

Each output sinks its current from a diode-connected pfet of the next stage. The benches load each output with a pfet_01v8_lvt diode of W = 4 um and L = 4 um to vdd, which holds the output 0.12 to 0.52 V below vdd over the corners and the supply and temperature range. The output current stays within 2 % of its value at that voltage down to the knee of section 4, so any load that keeps the output above the knee may be used. The two outputs are copies of one diode, and a load on one output does not move the other.

8 Layout
========

The macro is drawn by ``layout/squeezebias.tcl``, which places the four drawn leaves and wires them on metal 4 inside a p+ guard ring tied to vss. Core A sits at the top and core B, mirrored, below it, so the two resistor arrays lie back to back and share one centroid on a vertical axis. The enable buffer sits left of core B and the output bank on the bottom edge. The layout is shown below (``make pictures``).

.. image:: ../layout/squeezebias.png
   :alt: squeezebias layout

The figures of each drawn cell are listed in the following table, each from its own ``signoff run`` of kind analog on the extracted netlist. Magic writes the macro's LEF into ``build/layout/squeezebias.lef`` during ``make layout``.

+---------------+---------------+-------------+--------+-------+------------------------------------+
| Cell          | Size (um)     | Area (um²)  | DRC    | LVS   | Row                                |
+===============+===============+=============+========+=======+====================================+
| squeezebias   | 457 by 174    | @@          | @@     | @@    | output_current @@ nA               |
+---------------+---------------+-------------+--------+-------+------------------------------------+
| ptat_high     |               | @@          | @@     | @@    | source_current @@ nA               |
+---------------+---------------+-------------+--------+-------+------------------------------------+
| ptat_xhigh    |               | @@          | @@     | @@    | sink_current @@ nA                 |
+---------------+---------------+-------------+--------+-------+------------------------------------+
| output_bank   |               | @@          | @@     | @@    | copy_error @@ %                    |
+---------------+---------------+-------------+--------+-------+------------------------------------+
| enable_buffer |               | @@          | @@     | @@    | enable_delay @@ us                 |
+---------------+---------------+-------------+--------+-------+------------------------------------+

The matching of the leaves is described in the README, sections 2.1 to 2.4.

9 Behavioural model
===================

``model/squeezebias.va`` is a Verilog-A model of the macro, with the macro's own ports in the macro's order, so that it can stand in for the macro in a system simulation. It uses continuous-time elements only and follows the equations below, where T is the temperature in C and V the supply.

.. code-block:: text

   I_X(T, V) = I_X0 (1 + a_X (T - 27) + b_X (T - 27)^2) (1 + g_X (V - v0))      X = A, B
   s         : two real poles tau_1, tau_2 driven by a smooth step of V(en) / V(vdd)
   I(out)    = ((I_A - I_B) s + iout_off (1 - s)) tanh(V(out) / v_knee)         each output, sinking
   I(vdd)    = idd_off + (idd_on - idd_off) s

``make`` compiles it with OpenVAF into ``build/model/squeezebias.osdi``. An OSDI instance takes the prefix N and a ``.model`` line. ngspice 45 loads the file with ``pre_osdi`` in a ``.control`` block or with ``osdi`` in ``.spiceinit``. ``model/example.sp`` shows the use, with the parameters of the typical corner in ``model/squeezebias_typical.spice``. Run from the repository root, it prints 9.83 nA on each output.

The model bench (``benches/model.py``) fits the parameters at each corner. It runs ptat_high and ptat_xhigh alone, each loaded by its next stage, at 0, 27 and 70 C at the corner's supply and at 0.9 and 1.2 V at 27 C, with the card coefficient restored, and fits tau_1 and tau_2 to the settling tail of a wake-up run of the same blocks. The copy and bank ratios stay at their design value of 1:1, so the model never learns from the output bank. It then simulates the compiled model and the extracted macro at 27 C and prints the error of the output current. The fitted parameters at typical are listed in the following table.

+------------+----------------+-------------------------------------------+
| Parameter  | typical        | Meaning                                   |
+============+================+===========================================+
@@MODEL_PARAMETERS@@

The agreement at 27 C is listed in the following table.

@@MODEL_AGREEMENT@@

The model has limits that no row judges. Its two real poles rise without overshoot, so it does not show the wake-up peak of up to 3.5 times the settled current, nor the peak supply current. Its supply current is the same at every temperature and supply. It has no mismatch, and it re-arms after any supply dip, which the transistors do not at slow_cold and sf_cold.

10 Summary
==========

The sign-off figures are summarised in the following table. Minimum and maximum are over the five corners, and the source says whether the figure comes from the extracted layout, the schematic or the model.

@@SUMMARY@@

11 Verification status
======================

@@STATUS@@
