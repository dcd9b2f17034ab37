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
| `flocco` | `ip/flocco.spice` | top level, instances only |
| `flocco_core` | `ip/flocco_core.spice`, `ip/flocco_bias.spice`, `ip/flocco_stage.spice`, `ip/flocco_wake.spice`, drawn by `layout/flocco_core.tcl` | pd switch, input mirror and replica bias, wake-up charge path of the pin, three ring stages, pd clamp |
| `flocco_ready` | `rtl/flocco_ready.sv`, synthesised by `make` to `build/flocco_ready.spice` | clock-ready counter and clock gate on `vddl` |
| `flocco_out` | `ip/flocco_out.spice`, drawn by `layout/flocco_out.tcl` | `vddl` header and MOS decoupling, reset generator with its comparator, clock buffer for the logic, pd pull-downs, `clk` and `ready` drivers |

| Pin | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | regulated rail of 1.71 to 1.89 V, and ground |
| `ictl` | current sink | control current, 1 to 32 uA drawn out of the pin, from a source of at most 10 pF that settles within the eight masked ring periods and keeps its current down to the pin voltage (0.44 V at 32 uA and `slow_cold`). The pin is held at vss in pd, and at every wake a charge path beside the input device fills the source's capacitance, so the first `clk` periods are within 2% of settled. With more than 5 pF the masked periods can still run short at `fast_hot` |
| `pd` | input | high stops the oscillator to leakage. It must be high while `vdd` ramps and whenever the control current is below 1 uA. It may rise only while `clk` is low, as it does from a flop on the falling edge of `clk`. A rise in the high phase ends the `clk` pulse about 1 ns later. At typical, pd 0.74 ns after `clk` crosses vdd/2 leaves a 1.69 ns pulse against a settled high phase of 11.6 ns, and pd 0.5 ns before that crossing leaves a 0.94 V runt (`design/sleep_high_phase.sp`, schematic). From a flop on the rising edge of `clk` every sleep leaves a 2.07 ns pulse at typical and a 1.85 ns pulse at `fast_hot`, against 13.7 and 10.4 ns (rewake bench with `sleep_on_rise=1`, extracted core) |
| `clk` | output | gated clock for 100 fF, low in pd and for eight ring cycles after pd falls, high for about a third of its period. The first edge comes several microseconds after pd falls at 1 uA and a few hundred nanoseconds at 16 and 32 uA (the datasheet gives each corner) |
| `ready` | output | rises with the eighth ring edge, one ring period before the first `clk` edge |

## Layout

![Layout of flocco_core](doc/layout.png)

The core is drawn by `layout/flocco_core.tcl`, a Magic script that places the kit's device generators and paints the wires at written coordinates. `make layout` writes `build/layout/flocco_core.gds`, and `make doc/layout.png` draws the plot above from it. The core measures 84.2 by 99.0 um (8337 um2). From the top, it holds the mirror row (input device, stage sources and replica feed as interdigitated 10/1 pairs), the cascode row under it at the same pitch, the node buses with vdd buses between them, the bias pfets and nfets, and the wake-up charge path, with the MIM units at the right in one column a stage and each stage cell at the foot of its column. The metal3 spines at the left carry the nets that leave their rows. `signoff run signoff/flocco_core.toml` passes DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction, and holds `range_high` on the extracted core alone (22.5 MHz at `slow_cold`). The results below are those of the first drawn core and were not rerun after the redraw (`doc/notes/core-redraw.rst` has the tune bench figures of the redrawn core).

## Results

Every row of `signoff/flocco.toml` runs on the extracted core, with the output stage and the logic on their schematics. The first figure in each cell comes from `signoff run signoff/flocco.toml` on this commit, and the figure in brackets from `signoff sim signoff/flocco.toml BENCH --schematic` on the core's schematic, which has no wire loads, so the layout's cost shows. signoff labels the first figures "on the schematic" too, because the output stage and the logic have no layout. Typical is tt, 1.8 V, 27 C; `slow_cold` is ss, 1.71 V, -40 C with high R and C; `fast_hot` is ff, 1.89 V, 125 C with low R and C. The limits are the specification's.

| Row | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| Frequency at 1 uA (`range_low`) | at most 4 MHz | 1.08 (1.23) | 0.87 (0.98) | 1.43 (1.66) |
| Frequency at 32 uA (`range_high`) | at least 20 MHz | 26.6 (31.0) | 21.0 (24.0) | 34.9 (41.3) |
| Smallest step from 1 to 32 uA (`monotonic`) | at least 0% | 12.2 (12.4) | 12.0 (12.1) | 12.2 (12.5) |
| Linearity over 4 to 32 uA (`linearity`) | at most 5% (stretch 2%) | 1.73 (1.55) | 1.95 (1.82) | 1.68 (1.46) |
| Start-up at 1 uA (`startup_1u`) | at most 2 periods | 0.11 (0.08) | 0.38 (0.32) | 0.02 (0.02) |
| Start-up at 32 uA (`startup_32u`) | at most 2 periods | 0.53 (0.50) | 0.68 (0.63) | 0.40 (0.37) |
| Settling from the third period at 16 uA (`settle`) | at most 2% | 0.012 (0.013) | 0.019 (0.022) | 0.007 (0.008) |
| Masked ring cycles at 16 uA (`function`) | exactly 8 | 8 (8) | 8 (8) | 8 (8) |
| Power at 16 uA (`power`) | at most 400 uW | 172.2 (176.9) |  |  |
| Supply shift at 16 uA, worst of -40, 27 and 125 C (`supply`) | at most 10% | 0.87 (1.04) | 0.64 (0.76) | 1.02 (1.19) |
| Frequency sigma over mean, 40 samples (`mismatch`) | at most 0.02 | 0.0149 (0.0122) |  |  |
| Supply current in pd after a burst at 32 uA (`leakage`) | at most 0.5 uA |  |  | 0.0215 (0.0151) |

The specification asks for leakage and mismatch on the schematic. Both run on the extracted core here, which is stricter. The mismatch sigma reads 0.0149 there against 0.0122 on the schematic, but a 200-sample run gives 0.0136 on both (`make mismatch-long`), so the difference is sampling spread.

The project's own rows keep the counter's reset right after any sleep, the logic's clock sharp at 1 uA, the settling with the largest allowed source capacitance, and every `clk` pulse whole at sleep entry. The settling row at 2 pF holds on the extracted core but misses on the bare schematic at `fast_hot` (2.14%), so the source limit has little margin.

| Row | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| Masked cycles after a 10 ns sleep at 32 uA (`rewake_short`) | exactly 8 | 8 (8) | 8 (8) | 8 (8) |
| Masked cycles after a 1 us sleep at 32 uA (`rewake_long`) | exactly 8 | 8 (8) | 8 (8) | 8 (8) |
| Reset release before the first ring edge at 32 uA (`reset_release`) | at least 0 ns | 11.6 (8.6) | 21.0 (16.3) | 6.9 (5.0) |
| vddl at the reset release (`reset_rail`) | at least 1.5 V | 1.80 (1.80) | 1.71 (1.71) | 1.89 (1.89) |
| Masked ring cycles at 1 uA (`function_1u`) | exactly 8 | 8 (8) | 8 (8) | 8 (8) |
| Logic clock rise at 1 uA (`clock_rise_1u`) | at most 1.5 ns | 0.21 (0.19) | 0.23 (0.21) | 0.25 (0.23) |
| Logic clock fall at 1 uA (`clock_fall_1u`) | at most 1.5 ns | 0.08 (0.07) | 0.08 (0.08) | 0.08 (0.07) |
| Settling at 16 uA with a 2 pF source (`settle_csource`) | at most 2% | 0.007 (0.017) | 0.016 (0.019) | 0.512 (2.142) |
| Partial or short clk pulses in three wakes (`clean_sleep`) | at most 0 | 0 (0) | 0 (0) | 0 (0) |

The tune bench also prints the `ictl` pin voltage at 32 uA (0.64, 0.45 and 0.87 V, against a budget of 0.4 V at `slow_cold`), the wake bench prints the delay from `ready` to the first `clk` edge (one ring period at every corner), and the 1 uA wake bench prints the rise of the core's own `ck` (3.4, 4.1 and 5.4 ns), all extracted.

The Verilog-A model, the logic and its routed block have rows of their own. The model row compares the model, fitted to the extracted core at 2, 8 and 24 uA at each corner, with the transistors at 4, 16 and 32 uA. The logic row counts the failures of the RTL around the model and of the Icarus reset test. The routing and slack rows come from the stock OpenROAD flow of `flocco_ready`, timed at the slow and fast Liberty corners with a 5% derate, so they have one figure each.

| Row | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| Worst model error at 4, 16 and 32 uA (`model`) | at most 3% | 0.51 | 0.77 | 0.31 |
| Failures of the logic bench and reset test, RTL (`logic`) | at most 0 | 0 |  |  |
| Routing and DRC violations, routed block (`route`) | at most 0 | 0 |  |  |
| Worst setup slack, slow and fast, routed block (`setup_slack`) | at least 0 ns | 3.49 |  |  |
| Worst hold slack, slow and fast, routed block (`hold_slack`) | at least 0 ns | 0.23 |  |  |

The model's fitted parameters at each corner, the tuning curves and a wake-up are in the datasheet, `doc/datasheet.rst`. `signoff run` ends `SIGNOFF PASS` on both `signoff/flocco.toml` and `signoff/flocco_core.toml`, and `signoff/pending` is empty but for its header.

## Running it

The project needs the `signoff` command (the project's sign-off tool), ngspice with its Icarus plug-in, Yosys, Magic, KLayout, OpenVAF, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the SKY130 PDK under `$PDK_ROOT`, as this kind of machine carries them. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every miss stands in `signoff/pending`.

On a fresh machine, this command does all the set-up (a Python environment with numpy, scipy, pytest, matplotlib and klayout, the synthesised logic netlist and the core's layout) and runs the main job, the wake bench of the whole macro at the typical corner, which prints the clock figures:

    make wake

This command does the same set-up and passes the tests: the extractor's tests, then `signoff run` on every configuration in `signoff/`, then the pending list. CI runs it through `.ci/run`.

    make check

While designing, one bench runs at one corner with `signoff sim signoff/flocco.toml BENCH --corner typical` (the corners are `typical`, `slow_cold` and `fast_hot`), and `signoff extract signoff/flocco_core.toml flocco_core` checks the layout against the schematic in seconds. `make flow` runs the OpenROAD flow of the ready logic into `build/flow`, and `make datasheet` redraws the datasheet's curves and tables from the last `signoff run`. Longer runs outside CI are make targets: `crossings` (the benches at the crossings of the specification's ranges), `mismatch-long` (200 samples), `csource-sweep` (the source capacitance) and `design-decks` (the kit includes of the decks under `design/`, which run by hand from `build/design`).

## Documents

- `doc/datasheet.rst` is the datasheet: pins and their rules, operating conditions, the main curves, every row at every corner, the model's parameters and the layout.
- `doc/design.rst` describes the design: blocks, sizes and their reasons, pin rules, start-up and stop, budgets and the layout.
- `doc/design_review.rst` holds the review of the plan and of the first circuit, with the run that covers each case and its result.
- `doc/notes/` holds the design notes, one for each failure met on the way, with its cause and fix.
