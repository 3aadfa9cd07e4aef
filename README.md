# squeezebias

squeezebias is a 10 nA current reference hard macro for the always-on domain of a SKY130 power-management chip. It runs from one rail of 0.9 to 1.2 V over 0 to 70 C and sinks 10 nA at each of two outputs. An enable pin holds it in power-down at leakage level.

The output is the weighted difference of two PTAT currents. Core A is a beta multiplier on res_high_po and core B one on res_xhigh_po. A pfet copy of core A sources I_A into the node `diff`, an nfet copy of core B sinks I_B from it, and the remainder flows into the diode of the output bank, which copies it 1:1 into `out_a` and `out_b`. The weight I_A / I_B of about 2.4 cancels the first-order temperature terms of the two cores, with the model card's temperature coefficient of res_xhigh_po restored (squeezebias architecture, section 2).

Each core starts from its own start-up, which decides from the core's own currents. A replica of half of M1 with its source on the resistor and half of M1 at vss compare the resistor voltage with about three quarters of its operating value, whatever the current's magnitude. While the core lies below that, a limited kick pulls its pfet gate down, a limited lift raises its nfet gate, and a small switch holds the difference node at vss, so neither output moves until both cores have released. Power-down and, with `en` high, a pfet gate near the supply give the dead state statically, so an enable pulse of any width, a supply dip or a ramp all end in a start, and an ordinary supply step fires nothing (design failure note on the start-up decided by the core's own currents). At 1.2 V and 70 C core B's release margin is small against its comparator's own mismatch: in a few percent of parts the comparator stays partly on at the operating point and its hold sinks part of the output current, and such parts fail the specification's temperature coefficient and line sensitivity at the hot end (datasheet, section 6).

A trimmed variant, `squeezebias_trim`, shares the four leaves and adds two static trim words: a 5-bit weight trim that switches fingers of core A's copy, and a 6-bit magnitude trim that switches units of the output bank's diode. A two-point production procedure at 27 and 70 C sets both (section 2.6). In `squeezebias` both words are tied to code 0 inside the top cell.

```
            vdd
   en ──► enable_buffer ──► en_on, en_off ──► every leaf (clamps, start-ups)

   ptat_high   core A, res_high_po, start-up, clamps, pfet copy ──► sources I_A ─┐
                                                                                  ├── diff ──► output_bank ──► out_a, out_b
   ptat_xhigh  core B, res_xhigh_po, start-up, clamps, nfet copy ◄── sinks I_B ───┘           (sink 10 nA each)
```

## 1 Ports

The top cell `squeezebias` has the following ports.

| Port  | Direction | Function |
|-------|-----------|----------|
| vdd   | supply    | 0.9 to 1.2 V |
| vss   | ground    | 0 V |
| en    | input     | High enables, low powers down, driven from the vdd domain |
| out_a | output    | Sinks 10 nA from the next stage's pfet diode |
| out_b | output    | Sinks 10 nA from the next stage's pfet diode |

The next stage's diode must hold each output above the knee voltage that the datasheet gives in section 7, as a pfet_01v8_lvt diode of 4 by 4 um does. A pfet_01v8 (standard-threshold) diode does not hold the output above the knee at 0.9 V at the slow corners, so it must not be used.

The top cell `squeezebias_trim` (`spice/squeezebias_trim.spice`) has the same ports and the two trim words listed below. Both are static inputs from the vdd domain, in two's complement, and code 0 is the design point.

| Port          | Direction | Function |
|---------------|-----------|----------|
| trim_tc[4:0]  | input     | Weight I_A / I_B, 1.25 % a code, -20 % to +18.75 % |
| trim_mag[5:0] | input     | Output scale N0 / (N0 + code) with N0 = 40, 0.56 to 5 times |

### 1.1 Leaf schematics

Each leaf is drawn in xschem as `xschem/CELL.sch`, with the devices grouped by function and the reason for each size written beside the device. `xschem/netlist.sh` netlists it into `build/xschem/CELL.spice`, which the benches simulate and LVS matches the layout against. The pictures below are written by `make schematic-pictures`.

![enable_buffer schematic](xschem/enable_buffer.png)

![output_bank schematic](xschem/output_bank.png)

![ptat_high schematic](xschem/ptat_high.png)

![ptat_xhigh schematic](xschem/ptat_xhigh.png)

## 2 Results

The figures below come from one `signoff run signoff/squeezebias.toml` in a run of `.ci/run` on a clean clone of commit 05b3973, with all four leaves simulated from their extracted layouts (capacitance only). Each row holds at every corner that it names, and the worst value is given. The locked corners are typical (tt, 1.0 V, 27 C), slow_cold (ss, res and cap high, 0.9 V, 0 C) and fast_hot (ff, res and cap low, 1.2 V, 70 C). The project adds fs_hot (fs, res and cap low, 1.2 V, 70 C) and sf_cold (sf, res and cap high, 0.9 V, 0 C), where the lvt pfets leak most and pfet_01v8 has the least headroom, and every row that the locked limits do not restrict holds at all five. Rows marked grid run at both supply ends and both temperature ends of each corner's process, twenty points in all. The event benches run at the five corners in CI, and `make grid` runs them over the same twenty points (`doc/grid.rst`). The datasheet (`doc/datasheet.rst`) gives the figures at each corner and the curves.

| Row | Limit | Worst, extracted | Where |
|-----|-------|------------------|-------|
| function_typical | 9 to 11 nA | 9.46 nA | typical |
| output_current (grid) | 6 to 15 nA | 7.80 to 12.11 nA | sf_cold 0 C 0.9 V, fs_hot 70 C 1.2 V |
| tempco (card coefficient) | at most 400 ppm/C | 285.4 ppm/C | slow_cold |
| tempco_stretch | at most 200 ppm/C | 285.4 ppm/C, missed at all five corners (201.9 at best) | slow_cold |
| line_sensitivity | at most 10 %/V | 5.59 %/V | sf_cold |
| supply_current | at most 400 nA | 87.3 nA | typical |
| powerdown_current | at most 5 nA | 0.53 nA | fast_hot |
| wakeup_time | at most 200 us | 124.8 us | slow_cold |
| ramp_wakeup | at most 200 us | 105.5 us | slow_cold |
| startup_high, startup_xhigh | started | started | every corner |
| mismatch_startup | every sample starts | 50 of 50 | slow_cold |
| mismatch_spread_a, _b | sigma/mean at most 0.1 | 0.0479, 0.0517 | slow_cold, 50 samples |
| model_agreement | at most 3 % | 1.35 %, model against the extracted macro | fast_hot, 27 C |
| output_current_card (project) | 6 to 15 nA | 8.13 to 11.21 nA | sf_cold, fs_hot |
| weight_drift (project) | at most 1.5 % | 0.068 % | slow_cold |
| powerdown_current_fs (project) | at most 5 nA | 0.36 nA | fs_hot |
| wakeup_time_grid (project, grid) | at most 200 us | 124.8 us | slow_cold 0 C 0.9 V |
| wakeup_overshoot (project, grid) | at most 3 | 1.25 | fast_hot 0 C 1.2 V |
| wakeup_idd_peak (project, grid) | at most 20 uA | 14.4 uA | fs_hot 70 C 1.2 V |
| pulse_started, _settle, _overshoot (project) | started, at most 200 us, at most 3 | started, 137.0 us, 1.24 | slow_cold, sf_cold |
| pulse_idd_peak (project) | at most 20 uA | 14.4 uA | fs_hot |
| step_surge, step_recovery (project) | at most 3, at most 200 us | 2.89, 132.7 us | sf_cold, slow_cold |
| poweron_started, _settle, _overshoot (project) | started, at most 200 us, at most 3 | started, 177.6 us, 1.75 | slow_cold, fast_hot |
| rearm_pulse_started, _settle, _overshoot (project) | started, at most 200 us, at most 3 | started, 127.3 us, 1.20 | slow_cold, fs_hot |
| rearm_dip_started, _settle, _overshoot (project) | started, at most 200 us, at most 3 | started, 136.4 us, 1.77 | typical, sf_cold |
| release_margin_high, _xhigh (project) | at least 10 | 27.3, 13.1 | fast_hot |

In stock ngspice, which drops the card coefficient of res_xhigh_po, the tempco bench reads 1,810 to 2,040 ppm/C. No row of the specification is missed. The trim units cost margin on three project rows against the CI run of commit 8302165, before them: the supply-step surge reads 2.89 at sf_cold against its limit of 3 (2.53 before), the slow_cold wake-up 124.8 us (104.4 us before), and the box coefficient at code 0 rises by 16 to 22 ppm/C at four corners and falls by 8 ppm/C at fast_hot, 285.4 ppm/C at worst against 400 (188.3 to 269.7 ppm/C before). `make grid` (`doc/grid.rst`, extracted leaves of commit 8302165) ended every event in a start at all twenty points, but found four figures missed between the sign-off corners, where no CI row judges them: the settling after a 10 us power-on ramp (252.3 us at ss, 70 C, 0.9 V, and two more points at 0.9 V) and the peak after an enable pulse (3.51 at sf, 70 C, 0.9 V). Dips deeper than the rearm bench's 0.4 V all ended in a start, but after a dip to 0 V the outputs settled in up to 249.7 us (slow_cold) and peaked at up to 3.53 times their settled value (fast_hot), from the dip-floor runs of `make datasheet`. Neither record was rerun after the trim units were added. `signoff/pending` lists these, what is not built yet, and the records that predate the present start-up.

### 2.1 Output bank layout

The output bank is drawn by `layout/output_bank.tcl` and signed off on its own by `signoff run signoff/output_bank.toml`, on its extracted netlist at the same three corners. The diode, the two copies and the magnitude trim groups are built from one 0.42 by 4 um unit, 151 units in all, placed in one array of eight mirror-symmetric rows between dummy rows, with copy rows and diode rows in the order M D D M M D D M. Every group except the single unit of mag0 therefore shares the array's centroid. The lvt cascode quarters lie in a row above the array inside the same p+ tap ring, and the trim switches, the sign inverter and the clamp in a row below it.

![output_bank layout](layout/output_bank.png)

Its bench feeds 10 nA into `diff` after a stretch of power-down and loads each output with a 4 by 4 um pfet_01v8_lvt diode to vdd. The results of the layout are listed below.

| Check or row | Limit | Result |
|--------------|-------|--------|
| DRC, KLayout deck and Magic full rules | no error | 0 errors |
| LVS | match | match |
| copy_error, each output | at most 1 % | 0.59 % extracted (fast_hot) |
| Area | | 8,602 um² |

### 2.2 Core layouts

The two cores are drawn by `layout/ptat_high.tcl` and `layout/ptat_xhigh.tcl`, which share the placement procedures and the start-up row of `layout/core.tcl`, and each is signed off on its own by `signoff run signoff/ptat_high.toml` and `signoff run signoff/ptat_xhigh.toml` on its extracted netlist at the three locked corners. Each core pair is a common-centroid array in a ring of dummy units, with M1 at the centre of core A's 3 by 3 array and M1 and the copy of core B either side of the centre of its 2 by 5 array. The cascode halves repeat the pattern in a second array beside the first, both inside one p+ tap ring. The pfet mirror and, in core A, the copy are interdigitated in units of 8 (core A) or 6 (core B) fingers between dummy fingers, with the cascode halves in a second row of the same order inside an n-well tap ring. The eight resistor segments lie side by side between two dummy strips along the bottom of each cell, and the start-up and the clamps sit in two rows of their own between the pair array and the resistor. The lower row holds the floor's stack of five long nfets with its power-down switch and the kick's limiter and switch, and the upper row holds the clamps, the comparator, the floor mirror, the preset, the lift and the switch that holds the core's output at vss while the core is kicked, with core A's MIM capacitor on the difference node at the right end of the rows. In core A the copy's trim groups sit in the same two rows with the same 10 um fingers, each group's cascode node and drain on buses of their own, and the five drain switches and the sign bit's inverter in a small row right of the pfet block, with the trim word's pins on the cell's right edge. The start-up nets st, fn and kf carry labels, so they keep their names in the extracted netlists.

![ptat_high layout](layout/ptat_high.png)

![ptat_xhigh layout](layout/ptat_xhigh.png)

Each bench enables the core with an edge after a stretch of power-down and loads it with its next stage. Core A sources into the output bank's self-cascoded diode, and core B sinks from a 4 by 4 um pfet_01v8_lvt diode to vdd. The results of the layouts are listed below, worst at slow_cold.

| Check or row | Limit | ptat_high | ptat_xhigh |
|--------------|-------|-----------|------------|
| DRC, KLayout deck and Magic full rules | no error | 0 errors | 0 errors |
| LVS | match | match | match |
| source_current, sink_current | 11 to 28 nA, 3.5 to 14 nA | 13.33 to 20.01 nA | 5.12 to 8.78 nA |
| Area | | 33,511 um² | 13,919 um² |

A K unit of core A drawn off the shared drain fails LVS (`tests/faults/layout_open_unit.patch`).

### 2.3 Enable buffer layout

The enable buffer is drawn by `layout/enable_buffer.tcl` with the row procedures of `layout/core.tcl`, each nfet in its own p+ tap ring and each pfet in its own n-well tap ring. The second inverter's pull-up is two pfets of 4 / 1 um, because `en_on` drives the long gates of the start-ups' kick and lift limits, and both nfets are 2 um long, which halves the crowbar current as `en` crosses mid-supply. `signoff run signoff/enable_buffer.toml` drives `en` through 1 kohm and loads `en_on` and `en_off` with the gates of every clamp and switch that they drive in the macro.

![enable_buffer layout](layout/enable_buffer.png)

| Check or row | Limit | Result |
|--------------|-------|--------|
| DRC, KLayout deck and Magic full rules | no error | 0 errors |
| LVS | match | match |
| enable_delay, `en` edge to `en_on` or `en_off` at 90 % of vdd | at most 5 us | 3.48 us extracted (slow_cold) |
| Area | | 256 um² |

### 2.4 Macro layout

The whole macro is drawn by `layout/squeezebias.tcl`, which places the four drawn leaves as subcells and wires them on metal 4 inside a p+ guard ring tied to vss. Core A sits at the top and core B, mirrored, below it, so the two resistor arrays lie back to back on one vertical axis. `en`, `out_a` and `out_b` are labelled on metal at the left and bottom edges. vdd and vss are metal 4 straps, 4 um wide, which run over the full height of the macro in the margins outside the leaves, so a power grid on metal 5 can reach them anywhere along their length. The vdd strap lies over the metal 2 vdd trunk at the left edge and the vss strap over the right side of the guard ring, and each is joined to the metal below it by a via stack every 15 um. No strap crosses a leaf.

![squeezebias layout](layout/squeezebias.png)

Magic writes the macro's LEF into `build/layout/squeezebias.lef` during `make layout`, with the class BLOCK, the outline of 457 by 174 um and the pins listed below. Places are given from the lower left corner of the outline.

| Pin   | Direction | Use    | Layer | Shape and place                                                 |
|-------|-----------|--------|-------|-----------------------------------------------------------------|
| vdd   | INOUT     | POWER  | met4  | Strap 4 um wide, 2 to 6 um from the left edge, full height      |
| vss   | INOUT     | GROUND | met4  | Strap 4 um wide, 0.5 to 4.5 um from the right edge, full height |
| en    | INPUT     | SIGNAL | met3  | 0.4 um square at the left edge, 51.5 um up                      |
| out_a | OUTPUT    | SIGNAL | met2  | 0.4 um square at the bottom edge, 373.8 um across               |
| out_b | OUTPUT    | SIGNAL | met2  | 0.4 um square at the bottom edge, 377.8 um across               |

`tests/test_lef_pins.py` reads the built LEF and checks each pin's direction and use, and that vdd and vss each have a metal 4 strap at least 3 um wide across the macro. `xschem/squeezebias.sym` places the macro in a schematic and netlists to the SPICE top cell.

`signoff run signoff/macro.toml` checks the macro on its own, with its LVS netlist `build/spice/squeezebias.spice` (the top cell and the four leaf netlists), and simulates the extracted macro at the five corners through the next stage's pfet diodes. The results below, and those of sections 2.1 to 2.3, are from the `.ci/run` of commit 05b3973 on a clean clone.

| Check or row | Limit | Result |
|--------------|-------|--------|
| DRC, KLayout deck and Magic full rules | no error | 0 errors |
| LVS | match | match |
| LEF | size, pins on their own nets' metal, all metal under a PIN or OBS | passed, 5 pins |
| output_current, 0.9 and 1.2 V, 0 and 70 C | 6 to 15 nA | 7.80 to 12.11 nA extracted (sf_cold, fs_hot) |
| Size | | 457 by 174 um, 79,518 um² |

Core B's `snk` drawn off the `diff` wire fails LVS of the macro (`tests/faults/macro_open_snk.patch`).

### 2.5 Behavioural model

`model/squeezebias.va` is a Verilog-A model with the macro's ports, compiled by OpenVAF into `build/model/squeezebias.osdi`. Its parameters come from runs of ptat_high and ptat_xhigh alone at each corner, and the model bench compares it with the extracted macro at 27 C. `model/example.sp` shows how to load it. The datasheet, section 9, gives its equations and agreement. An output copy drawn with eight units more, its row's end dummies taken in (`tests/faults/wide_output_copy.patch`), moves the transistors and not the model, and fails model_agreement at 16.5 to 17.4 % (`.ci/run` of commit 2fe57fe).

### 2.6 Trimmed variant

The weight trim switches groups of core A's pfet copy: 32 fingers always on, a sign group of 8 fingers and groups of 4, 2, 1 and half a finger, each joined to `src` by a standard-threshold nfet switch at its drain, so the switch's drop stays outside the group's current. The magnitude trim switches groups of equal units of the output bank's diode, 8 units always on, a sign group of 32 and groups of 16 down to 1, each with an nfet switch to vss. The weight sweep (`make trim-sweep`, squeezebias trimmed variant record, section 2) found the floor under the trimmed coefficient at each corner, with the best weight held at both supply ends: 198.6 ppm/C at typical, 212.3 at slow_cold, 187.4 at fast_hot, 182.7 at fs_hot and 229.0 at sf_cold.

`signoff run signoff/squeezebias_trim.toml` runs the production procedure on the transistors of the nominal part at typical and slow_cold, through the `trim` command bench, which keeps each part in one ngspice session and takes about 110 s of CPU time a part. The trimmed part is then judged from 0 to 70 C at 0.9 and 1.2 V. The results below are from the `.ci/run` of commit 05b3973 on a clean clone, with the leaves extracted from their layouts.

| Row | Limit | typical | slow_cold |
|-----|-------|---------|-----------|
| trimmed_code_tc, trimmed_code_mag | inside -16 to 15, -32 to 31 | -1, -3 | -3, -7 |
| trimmed_tc | at most 400 ppm/C | 196.9 ppm/C | 226.4 ppm/C |
| trimmed_tc_target | at most 200 ppm/C (typical) | 196.9 ppm/C | |
| trimmed_tc_target_slow | at most 229.8 ppm/C, the floor plus half a step (slow_cold) | | 226.4 ppm/C |
| trimmed_iout_min, trimmed_iout_max | 9.5 to 10.5 nA | 9.79 to 10.03 nA | 9.73 to 9.99 nA |
| trimmed_iout_stretch (stretch) | within 2 % of 10 nA | 2.11 %, missed | 2.69 %, missed |

Two trim_mag bits swapped in both views of the output bank (`tests/faults/output_bank_swapped_mag_bits.patch`) pass LVS and fail trimmed_iout_max. `make trim-long` runs the five corners with 10 mismatch samples each and records every part in `doc/trim_long.rst`. The squeezebias trimmed variant record (`doc/trim.rst`) gives the design, the sweep, the procedure and the results. The trimmed macro, the model's trim words and the datasheet's section are not built yet, and `signoff/pending` lists them.

## 3 Using the repository

The project needs `signoff`, the project's sign-off tool, besides ngspice, OpenVAF, xschem, Magic, Python 3 with numpy and pytest (and matplotlib, which `make mismatch-long` and `make datasheet` install if it is missing), a Python with the `klayout` module in `$PYTHON_EXE`, and the sky130A kit under `$PDK_ROOT`. `make schematic-pictures` also needs rsvg-convert and pngquant, which it installs from Debian if they are missing. The last line of a `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | Action |
|---------|--------|
| `make` | Netlists the schematics, draws the leaf layouts, compiles the model and runs the operating bench at typical |
| `make model` | Compiles the Verilog-A model into `build/model/` |
| `make layout` | Draws the layouts in batch Magic into `build/layout/` |
| `make pictures` | Writes the PNG picture of each drawn cell and of the macro into `layout/` |
| `make schematic-pictures` | Writes the PNG picture of each leaf schematic into `xschem/` |
| `make test` | Runs pytest and the whole `signoff run` of each configuration |
| `make datasheet` | Runs the benches of the datasheet's curves at the five corners into `build/datasheet/` and plots them into `doc/figures/` (outside CI). `JOBS` sets the cores |
| `make crossings` | Runs the short benches at the crossing corners of `benches/crossings.toml` and writes `doc/crossings.rst` (outside CI) |
| `make grid` | Runs the wakeup, pulse, step, poweron and rearm benches at both supply ends and both temperature ends with each corner's process, and a 10 ms power-on ramp at each corner, and writes `doc/grid.rst` (outside CI). `WORKERS` (default 6) sets the runs at a time, and `GRID_BENCHES` and `GRID_CORNERS` pick a part of the grid |
| `make trim-sweep` | Runs the tempco points over weight offsets at the five corners and writes `doc/trim_sweep.rst` (outside CI). `SWEEP_JOBS` (default 2) sets the corners at a time |
| `make trim-long` | Trims the nominal part and `TRIM_SAMPLES` (default 10) mismatch samples at each of `TRIM_CORNERS` (default all five) and writes `doc/trim_long.rst` (outside CI). `WORKERS` sets the parts at a time |
| `make mismatch-long` | Runs 300 mismatch samples at slow_cold and the tempco bench over 30 samples at typical and slow_cold, and writes `doc/mismatch.rst` (outside CI). The recorded run used `TEMPCO_SAMPLES=10`, because one tempco sample on the extracted leaves takes about 280 s of CPU time. `SAMPLES`, `TEMPCO_SAMPLES` and `WORKERS` (default 6) can be set |

`make` builds what it needs on a fresh clone. Every target that runs a bench of `signoff/squeezebias.toml` first builds the netlists, the drawn leaves and the model, because the configuration names them. The netlister gives xschem a scratch home of its own, so an empty `HOME` does no harm.

`.ci/run` installs what it uses, calls `make test` and prints `signoff/pending`.

## 4 Repository

The folders of the repository are listed below.

| Folder | Contents |
|--------|----------|
| `xschem/` | Leaf schematics and symbols, the netlister, and the picture script with its pictures |
| `spice/` | The top cells `squeezebias` and `squeezebias_trim` |
| `trim/` | The production trim procedure and its tables |
| `model/` | The Verilog-A model, its example deck and the typical parameters |
| `layout/` | Magic scripts of the drawn cells with the core placement in `layout/core.tcl`, the picture script and the pictures |
| `benches/` | ngspice decks, the shared fixture, the `tempco`, `model`, `trim` and `weight_sweep` command benches with their card, point and session modules, the crossing and weight sweep configurations and the scripts of the records outside CI |
| `measure/` | Measurements on the bench waveforms |
| `tests/` | pytest cases, their inputs in `cases/` and the planted faults in `faults/` |
| `signoff/` | Sign-off configurations, the locked limits copy and `pending` |
| `doc/` | The datasheet with its plot script and figures, the design review table, the trimmed variant's record with its weight sweep and trimmed parts, the crossing, event grid and mismatch records, and the design failure notes in `doc/failures/` |
