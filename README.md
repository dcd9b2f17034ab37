# FLOCCO

FLOCCO is a current-controlled ring oscillator hard macro on SKY130 that clocks a duty-cycled buck converter. Its frequency is linear in a control current of 1 to 32 uA drawn out of the `ictl` pin and spans 4 to 20 MHz or more. While `pd` is high the macro draws only leakage, and when `pd` falls the ring restarts in a known phase. The `clk` output stays low for the first eight ring cycles after wake-up, and `ready` rises one ring period before the first `clk` edge.

The ring is a buffered current-load ring. Each of its three stages charges a MIM capacitor with a cascode copy of the control current until a two-inverter buffer trips and resets the next stage, so the frequency is about I/(3 C V_T), where V_T is the trip point of the buffer's first inverter. `doc/design.rst` describes the design.

```
 ictl --[pd switch]--[ input mirror, replica bias ]--vbp,vbc--> three stage sources
                                                                 |      |      |
 pd --+--> [ pd clamp ]                                   n1 -> buf1 -> n2 -> buf2 -> n3 -> buf3 --+--> ck
      |                                                    ^                                        |
      |                                                    +----------------------------------------+
      +--> [ header -> vddl, reset generator on vdd ]        [ clock buffer on vddl ] <-- ck
                        |                                              | ckbuf
                        +--rst_n--> [ ready logic on vddl ] <----------+
                                            | gck, rdy
                                    [ drivers on vddl ] --> clk (100 fF), ready
```

| Cell | Source | Contents |
|---|---|---|
| `flocco` | `ip/flocco.spice`, drawn by `layout/flocco.tcl` | top level, instances only, with the supply rings and pins |
| `flocco_core` | `ip/flocco_core.spice`, `ip/flocco_bias.spice`, `ip/flocco_stage.spice`, `ip/flocco_wake.spice`, drawn by `layout/flocco_core.tcl` | pd switch, input mirror with the gate that holds its copies while a pd request waits, replica bias, wake-up charge path of the pin, three ring stages, pd clamp |
| `flocco_pd` | `ip/flocco_pd.spice`, drawn by `layout/flocco_pd.tcl` | pd shaper: input filter, sampling window on `ck`, sleep latch and shortest-sleep timer, whose output `pds` drives the pd ports of the core and the output stage, and `track`, which holds the core's mirror while a request waits for the window |
| `flocco_ready` | `rtl/flocco_ready.sv`, routed by the stock OpenROAD flow (`flow/`), which `make` runs into `build/flow` | clock-ready counter and clock gate on `vddl` |
| `flocco_out` | `ip/flocco_out.spice`, drawn by `layout/flocco_out.tcl` | `vddl` header and MOS decoupling, reset generator with its comparator, clock buffer for the logic, pd pull-downs, `clk` and `ready` drivers |

| Pin | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | regulated rail of 1.71 to 1.89 V, and ground |
| `ictl` | current sink | control current, 1 to 32 uA drawn out of the pin, from a source of at most 10 pF that settles within the eight masked ring periods and keeps its current down to the pin voltage (0.45 V at 32 uA and `slow_cold`). The pin is held at vss in pd, and at every wake a charge path beside the input device fills the source's capacitance, so every period from the third on at 16 uA is within 2% of settled with up to 10 pF. At 32 uA with 10 pF the masked periods 3 to 5 still run up to 5.1% long at fast corners |
| `pd` | input | high stops the oscillator to leakage. It must be high while `vdd` ramps and whenever the control current is below 1 uA. It may rise and fall at any time: the pd shaper takes a pulse only if it is high in a window of about 10 ns after a fall of the ring's `ck`, and then holds a whole sleep, so every pulse is either ignored with `clk` untouched or gives a full masked restart (the datasheet gives the pulse sweep). The control current may be cut as pd rises, because the core holds the current of that moment until the sleep is taken |
| `clk` | output | gated clock for 100 fF, low in pd and for eight ring cycles after pd falls, high for about a third of its period. The first edge comes several microseconds after pd falls at 1 uA and a few hundred nanoseconds at 16 and 32 uA (the datasheet gives each corner) |
| `ready` | output | rises with the eighth ring edge, one ring period before the first `clk` edge |

## Layout

![Layout of flocco_core](doc/layout.png)

![Layout of flocco_out](doc/layout_out.png)

The analog cells are drawn by Magic scripts that place the kit's device generators and paint the wires at written coordinates, with no router: `layout/flocco_core.tcl`, `layout/flocco_out.tcl` and `layout/flocco_pd.tcl`. `make layout` writes `build/layout/flocco_core.gds`, `build/layout/flocco_out.gds` and `build/layout/flocco_pd.gds`, and `make doc/layout.png doc/layout_out.png` draws the plots above from them.

The core measures 84.6 by 109.8 um (9290.8 um2). From the top, it holds the mirror row (input device, stage sources and replica feed as interdigitated 10/1 pairs), the cascode row under it at the same pitch, the node buses with vdd buses between them, the bias pfets and nfets, and the wake-up charge path, whose second pair of hvt helpers is the bottom row, with the MIM units at the right in one column a stage and each stage cell at the foot of its column. The metal3 spines at the left carry the nets that leave their rows. The output stage measures 6610.2 um2: the `vddl` decoupling at the bottom under a wide `vddl` strap, then a row of pfets (the header and reset generator in a well on vdd, the clock buffer and drivers in a well on `vddl`) and a row of nfets, with metal2 buses between the rows and metal3 spines at the left.

`signoff run signoff/flocco_core.toml` and `signoff run signoff/flocco_out.toml` pass DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction on each cell. The extracted core alone holds `range_high` (22.5 MHz at `slow_cold`), and the bench `out` wakes the macro at 16 uA through the extracted output stage and masks eight cycles at every corner. The ready logic is the routed block of the stock OpenROAD flow, 17.48 by 19.72 um, with a power grid of our own: signals on metal1 to metal3, one metal4 strap of `vddl` and one of `vss` as its supply pins, and its signal pins at fixed points on metal2 at the bottom edge (`doc/notes/flow.rst`). `signoff extract signoff/flocco.toml flocco_ready` matches its layout against the flow's final netlist.

![Layout of the whole macro](doc/layout_macro.png)

`layout/flocco.tcl` assembles the macro from the three drawn cells and the routed block of the ready logic, which sits over the output stage, flipped upside down so that its pins face the wiring channel above the cells. The pd shaper (60.9 by 40.0 um, a row of nfets and a row of hvt pfets with packed metal2 tracks between them) sits beside the logic block, also over the output stage. `make macro` writes `build/layout/flocco.gds` and its LEF abstract `build/layout/flocco.lef`, and `make doc/layout_macro.png` draws the plot above. The macro measures 193.88 by 151.75 um (29421.3 um2), with vdd and vss rings on metal4 and the pins `vdd vss ictl pd clk ready` on metal3 at its top edge. `signoff run signoff/flocco_macro.toml` passes DRC, LVS against the top level with the flow's final netlist of the logic, and the LEF check, and its bench `macro` wakes the whole extracted macro at 16 uA and masks eight cycles at every corner. `doc/notes/top-level.rst` gives the floorplan and layer plan.

## Results

Every row of `signoff/flocco.toml` runs on the extracted netlists of the four leaf cells (the drawn core, the drawn output stage, the drawn pd shaper and the routed block of the ready logic), except the `model` row, whose bench takes the core extracted and the other leaves from their netlists. The figures come from `signoff run signoff/flocco.toml` as `make check` ran it in CI's way on a clean clone of these sources, the same run that the datasheet's tables come from. signoff still labels the transistor rows "on the schematic", because the benches' own kit cells (the buffer that drives pd and the controller example's flops) have no layout. The macro's own cells are all extracted. Typical is tt, 1.8 V, 27 C; `slow_cold` is ss, 1.71 V, -40 C with high R and C; `fast_hot` is ff, 1.89 V, 125 C with low R and C. The limits are the specification's.

| Row | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| Frequency at 1 uA (`range_low`) | at most 4 MHz | 1.09 | 0.89 | 1.41 |
| Frequency at 32 uA (`range_high`) | at least 20 MHz | 27.67 | 22.28 | 35.54 |
| Smallest step from 1 to 32 uA (`monotonic`) | at least 0% | 12.48 | 12.34 | 12.58 |
| Linearity over 4 to 32 uA (`linearity`) | at most 5% (stretch 2%) | 1.44 | 1.63 | 1.35 |
| Start-up at 1 uA (`startup_1u`) | at most 2 periods | 0.769 | 0.910 | 0.821 |
| Start-up at 32 uA (`startup_32u`) | at most 2 periods | 1.46 | 1.37 | 1.73 |
| Settling from the third period at 16 uA (`settle`) | at most 2% | 0.013 | 0.018 | 0.008 |
| Masked ring cycles at 16 uA (`function`) | exactly 8 cycles | 8 | 8 | 8 |
| Power at 16 uA (`power`) | at most 400 uW | 205.0 |  |  |
| Supply shift at 16 uA, worst of -40, 27 and 125 C (`supply`) | at most 10% | 1.23 | 1.05 | 1.29 |
| Frequency sigma over mean, 40 samples (`mismatch`) | at most 0.02 | 0.013 |  |  |
| Supply current in pd after a burst at 32 uA (`leakage`) | at most 0.5 uA |  |  | 0.101 |

The specification asks for leakage and mismatch on the schematic. Both run on the extracted cells here, which is stricter. The mismatch sigma of 40 samples moves with every change of the extracted netlist, from 0.0149 on the first drawn core to 0.0145 on the redrawn one, 0.0126 once its wake-up timer changed, 0.0194 with the pd shaper and the via arrays, 0.0123 with the mirror's hold gate, 0.0143 with the stronger wake-up helpers and 0.0128 with the high-threshold helpers, and a 200-sample run on the first drawn core gave 0.0136 on both the schematic and the extracted core (`make mismatch-long`). The leakage rose from 0.0215 uA on the first drawn core, because the trip pull-up of stage 2, off but not cut in pd, is shorter now (`doc/notes/leakage-share.rst`). The power rose from 187.9 to 195.7 uW with the routed block, whose clock tree, port buffers and decaps now sit on `vddl`, and to 205.0 uW with the pd shaper, whose sampling window switches every cycle. Start-up takes longer than before the wake-up charge path, whose window holds the ring for 14.0 to 24.8 ns after pd falls at 16 uA.

The project's own rows judge the first `clk` periods that the converter sees after a wake, with up to the 10 pF that the pin table allows on the source, judge start-up at 32 uA with 2 to 7 pF there, count `ck` edges inside the wake-up window, keep the counter's reset right after any sleep with the ideal source and with a sink of kit transistors, bound the droop of the logic's rail, keep the logic's clock sharp at 1 uA, keep every `clk` pulse whole at sleep entry, run the controller example through its sequence, and hold the whole-macro model to the transistors. The row `pd_pulses` (pulse bench) sweeps pd pulses of 0.3 to 15 ns at four phases through the pd shaper and counts every disturbed `clk` period, partial `clk` pulse and wake that masks other than eight cycles, and the rows `cut_sleep` and `cut_sleep_long` (cut bench) raise pd just after the shaper's window as a source with no resistive path is cut. The datasheet gives each pulse of the sweep.

| Row | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| pd pulses of 0.3 to 15 ns at four phases, 32 uA: disturbed periods, partial pulses and bad wakes (`pd_pulses`) | at most 0 events | 0 | 0 | 0 |
| Wakes neither untouched nor masked after pd with the current cut, 16 uA, 100 ns sleep (`cut_sleep`) | at most 0 wakes | 0 | 0 | 0 |
| The same with 300 ns and 3 us sleeps (`cut_sleep_long`) | at most 0 wakes |  | 0 |  |
| First two clk periods against settled, 16 and 32 uA, 2 and 10 pF (`first_clk`) | at most 2% | 0.007 | 0.021 | 0.070 |
| Settling from the third period at 16 uA with 5 and 10 pF (`settle_csource`) | at most 2% | 0.639 | 0.172 | 0.796 |
| Start-up at 32 uA with 2 to 7 pF (`startup_csource`) | at most 2 periods | 1.52 | 1.43 | 1.83 |
| ck edges inside the wake-up window, 16 and 32 uA, 1, 2 and 10 pF (`hold_edges`) | at most 0 edges | 0 | 0 | 0 |
| ck edges inside the wake-up window at 1 uA (`hold_edges_1u`) | at most 0 edges | 0 | 0 | 0 |
| Masked cycles after a 10 ns sleep at 32 uA, both sources (`rewake_short`) | exactly 8 cycles | 8 | 8 | 8 |
| Masked cycles after a 100 ns sleep at 32 uA, both sources (`rewake_mid`) | exactly 8 cycles | 8 | 8 | 8 |
| Masked cycles after a 1 us sleep at 32 uA, both sources (`rewake_long`) | exactly 8 cycles | 8 | 8 | 8 |
| Reset release before the first ring edge at 32 uA (`reset_release`) | at least 0 ns | 39.73 | 45.11 | 34.94 |
| vddl at the reset release (`reset_rail`) | at least 1.5 V | 1.79 | 1.70 | 1.87 |
| vddl droop at the clk edges at 1 uA (`droop_1u`) | at most 50 mV | 35.85 | 30.02 | 43.05 |
| vddl droop at the clk edges at 32 uA, both sources (`droop_32u`) | at most 50 mV | 35.94 | 30.15 | 41.87 |
| Masked ring cycles at 1 uA (`function_1u`) | exactly 8 cycles | 8 | 8 | 8 |
| Logic clock rise at 1 uA (`clock_rise_1u`) | at most 1.5 ns | 0.513 | 0.520 | 0.538 |
| Logic clock fall at 1 uA (`clock_fall_1u`) | at most 1.5 ns | 0.306 | 0.361 | 0.274 |
| Partial or short clk pulses in three wakes, both sources (`clean_sleep`) | at most 0 pulses | 0 | 0 | 0 |
| Wakes of the controller example that do not mask eight cycles, 16 and 32 uA (`controller_wakes`) | at most 0 wakes | 0 | 0 | 0 |
| Partial or short clk pulses through the controller example, 16 and 32 uA (`controller_pulses`) | at most 0 pulses | 0 | 0 | 0 |
| Whole-macro model against the transistors, delay from pd to the first clk edge at 1, 16 and 32 uA (`macro_model`) | at most 5% | 1.87 | 2.20 | 2.59 |

The droop rose by 3 to 6 mV once the routed block's clock tree, hold buffer and decaps replaced the synthesised netlist (`doc/notes/flow.rst`). The tune bench also prints the `ictl` pin voltage at every current (0.64, 0.45 and 0.87 V at 32 uA, against a budget of 0.4 V at `slow_cold`) and the margin over vdsat of a stage's main device and cascode through the timed ramp at 32 uA (154, 124 and 190 mV, and 666, 581 and 765 mV). The wake benches print the wake-up window, the delays from pd falling to `ready` and to the first `clk` edge at 1, 16 and 32 uA, the `clk` edges and duty cycle, and the shortest `ck` period of any wake (27.8 ns with a 9.9 ns high phase, at 32 uA and `fast_hot`). The controller example's sleeps lasted 37 to 112 ns at the short end and 1.02 to 1.09 us at the long end. The datasheet's pin table gives these at each corner.

The Verilog-A model, the logic and its routed block have rows of their own. The model row compares the model, fitted to the macro with its extracted core at 2, 8 and 24 uA at each corner, with the transistors at 4, 16 and 32 uA. The logic row counts the failures of the RTL around the model and of the Icarus reset test. The routing and slack rows come from the stock OpenROAD flow of `flocco_ready`, which the build runs once, timed at the slow and fast Liberty corners with a 5% derate and a 16 ns clock with a 5.6 ns high phase, so they have one figure each.

| Row | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| Worst model error at 4, 16 and 32 uA (`model`) | at most 3% | 0.374 | 0.679 | 0.251 |
| Failures of the logic bench and reset test, RTL (`logic`) | at most 0 failures | 0 |  |  |
| Routing and DRC violations, routed block (`route`) | at most 0 violations | 0 |  |  |
| Worst setup slack, slow and fast, routed block (`setup_slack`) | at least 0 ns | 4.40 |  |  |
| Worst hold slack, slow and fast, routed block (`hold_slack`) | at least 0 ns | 0.248 |  |  |

The whole macro's own configuration, `signoff/flocco_macro.toml`, wakes the whole extracted macro at 16 uA and masks 8, 8 and 8 cycles (`function`), with DRC, LVS and the LEF check clean. The model's fitted parameters at each corner, the tuning curves and a wake-up are in the datasheet, `doc/datasheet.rst`. `signoff run` ends `SIGNOFF PASS` on `signoff/flocco.toml`, `signoff/flocco_core.toml`, `signoff/flocco_out.toml` and `signoff/flocco_macro.toml`. `signoff/pending` holds the spread-spectrum ladder, whose locked limits are in the project but which is not built yet, and the antenna check that signoff does not make on drawn cells, with Magic's check in the build standing in.

## Integrating FLOCCO

FLOCCO is delivered as a hard macro with these views. Each is built from the sources by `make` (the layout views by `make macro`), so none of them is committed.

| View | Path | What it is |
|---|---|---|
| Layout | `build/layout/flocco.gds` | the whole macro, cell `flocco`, 193.88 by 151.75 um with its origin at the lower left corner |
| Abstract | `build/layout/flocco.lef` | `CLASS BLOCK`, the six pins on metal3 at the top edge with their direction and use, obstructions on every layer that the macro uses, and a metal5 obstruction over the core |
| Netlist | `build/macro/flocco.spice` | the flat schematic of the macro that LVS compares, with the routed logic's final netlist |
| Behavioural model | `model/flocco_macro.spice`, `model/flocco_macro_corners.spice` and `model/flocco.va` | `flocco_behav`, the whole macro as one subcircuit with the pins of `flocco`, for chip-level simulation in ngspice |
| Datasheet | `doc/datasheet.rst` | pin rules, the pin table at each corner, and every row at every corner |
| Controller example | `benches/controller.sp` | kit cells that raise pd from a flop on the falling edge of `clk` and wake the macro at once |

The macro uses metal1 to metal4. Its vdd and vss rings are on metal4 and every pin is a metal3 rectangle at its top edge, 1 um deep, so the chip reaches the pins from above. Chip-level routing may cross the macro on metal5 outside the core, and the abstract keeps metal5 off the core, whose MIM array holds the ring nodes. Keep aggressors away from `ictl`, a high-impedance node of the input mirror, and from `pd`, which must not glitch.

The pin rules of the table under FLOCCO hold for every integration. In short, `pd` is high while vdd ramps and whenever the control current is below 1 uA. It may change at any time, and a pulse on it either leaves `clk` untouched or gives a full masked restart. The control source keeps its current down to the `ictl` pin voltage of the datasheet's pin table and has at most 10 pF. `benches/controller.sp` shows the intended control: a sleep request passes a flop on the rising edge of `clk` and then a flop on the falling edge, whose output raises `pd`, and a wake request clears both flops, so `pd` falls at once. Its rows count the wakes that do not mask exactly eight cycles and the partial or short `clk` pulses through a seeded sequence of three bursts and sleeps (nominally 10 ns, 100 ns and 1 us, plus the two `clk` edges that a request waits for), with a sink of kit transistors as the control source.

### Behavioural model

`model/flocco_macro.spice` holds `flocco_behav`: the ring model, the ready logic as XSPICE digital primitives and the two output drivers. It needs ngspice with its XSPICE code models and the ring model compiled by OpenVAF:

    openvaf model/flocco.va -o flocco.osdi

In a deck, include the subcircuit (and the corner wrappers for `slow_cold` or `fast_hot`), and load the compiled model before the analysis:

    .include model/flocco_macro.spice
    .include model/flocco_macro_corners.spice
    xosc vdd vss ictl pd clk ready flocco_behav_slow_cold
    .control
    pre_osdi flocco.osdi
    tran 0.5n 12u
    .endc

`flocco_behav` alone carries the typical fit. Keep the time step at 0.5 ns or less, and issue `reset` between transient analyses of one session, because the model's flops keep their state from one analysis to the next. The row `macro_model` holds the model's delay from pd falling to the first `clk` edge within 5% of the transistors' at 1, 16 and 32 uA at every corner. The model has no supply current, no pd capacitance and no leakage.

### What is signed off

`signoff/flocco_macro.toml` judges the whole macro as one drawn cell: DRC (the kit's KLayout deck and Magic's full rules), LVS of the flattened layout against `build/macro/flocco.spice`, the LEF check, and its row `function` on the extracted macro. `signoff/flocco.toml` judges every row of the specification and the project's own on the three extracted leaf cells in the benches' surroundings (the `model` row on the extracted core with the other two leaves from their netlists), and `signoff/flocco_core.toml` and `signoff/flocco_out.toml` the two drawn analog cells alone. Not signed off: antenna rules (signoff does not run them on drawn cells), density (run only on cells marked for it), electromigration and IR drop (the extraction carries no resistance), and any row on the whole extracted macro other than `function`.

## Running it

The project needs the `signoff` command (the project's sign-off tool), ngspice with its Icarus plug-in, Yosys, Magic, KLayout, OpenVAF, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the SKY130 PDK under `$PDK_ROOT`, as this kind of machine carries them. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every miss stands in `signoff/pending`.

On a fresh machine, this command does all the set-up (a Python environment with numpy, scipy, pytest, matplotlib and klayout, the routed ready logic with its netlist, and the layouts of the core and the output stage) and runs the main job, the wake bench of the whole macro at the typical corner, which prints the clock figures:

    make wake

This command does the same set-up and passes the tests: the extractor's tests, then `signoff run` on every configuration in `signoff/`, then the pending list. CI runs it through `.ci/run`.

    make check

While designing, one bench runs at one corner with `signoff sim signoff/flocco.toml BENCH --corner typical` (the corners are `typical`, `slow_cold` and `fast_hot`), and `signoff extract signoff/flocco_core.toml flocco_core` (or `signoff/flocco_out.toml flocco_out`) checks a layout against its schematic in seconds. `make flow` runs the OpenROAD flow of the ready logic into `build/flow` (the build runs it once), `make layout` and `make macro` run Magic's antenna check on every drawn cell and fail on a violation, `make macro` writes the macro's GDS, LEF and flat netlist, and `make datasheet` redraws the datasheet's curves and tables from the last `signoff run` and the last `make pins`. Longer runs outside CI are make targets: `crossings` (the benches at the crossings of the specification's ranges), `mismatch-long` (200 samples), `csource-sweep` (the source capacitance), `wake-1u-csource` (the first `clk` periods at 1 uA with 5 and 10 pF, with the ideal source and the sink of kit transistors), `source-recovery` (how long that sink takes to recover after a wake), `droop-rc` (the `vddl` droop rows with the output stage's wiring resistance extracted), `pins` (the thresholds and capacitance of the pd input for the datasheet's pin table), `controller-1u` (the controller example at 1 uA), `macro-model-corners` (the per-corner wrappers of the whole-macro model from a run of its bench) and `design-decks` (the kit includes of the decks under `design/`, which run by hand from `build/design`).

## Documents

- `doc/datasheet.rst` is the datasheet: pins and their rules, operating conditions, the main curves, every row at every corner, the model's parameters and the layout.
- `doc/design.rst` describes the design: blocks, sizes and their reasons, pin rules, start-up and stop, budgets and the layout.
- `doc/design_review.rst` holds the reviews of the plan, of the first circuit and of the drawn core, with the run that covers each case and its result.
- `doc/notes/` holds the design notes, one for each failure met on the way, with its cause and fix.
