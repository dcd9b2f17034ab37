# FLOCCO

FLOCCO is a current-controlled ring oscillator hard macro on SKY130 that clocks a duty-cycled buck converter. Its frequency is linear in a control current of 1 to 32 uA drawn out of the `ictl` pin and spans 4 to 20 MHz or more. While `pd` is high the macro draws only leakage, and when `pd` falls the ring restarts in a known phase. The `clk` output stays low for the first eight ring cycles after wake-up, and `ready` rises one ring period before the first `clk` edge.

The ring is a buffered current-load ring. Each of its three stages charges a MIM capacitor with a cascode copy of the control current until a two-inverter buffer trips and resets the next stage, so the frequency is about I/(3 C V_T), where V_T is the trip point of the buffer's first inverter.

```
 ictl --[pd switch]--[ input mirror, replica bias ]--vbp,vbc--> three stage sources
                                                                 |      |      |
 pd --+--> [ pd clamp ]                                   n1 -> buf1 -> n2 -> buf2 -> n3 -> buf3 --+--> ck
      |                                                    ^                                        |
      |                                                    +----------------------------------------+
      +--> [ header -> vddl, reset generator on vdd ] --rst_n--> [ ready logic on vddl ] --gck, rdy-->
                                                                  [ drivers on vddl ] --> clk (100 fF), ready
```

| Cell | Source | Contents |
|---|---|---|
| `flocco` | `ip/flocco.spice` | top level, instances only |
| `flocco_core` | `ip/flocco_core.spice`, `ip/flocco_bias.spice`, `ip/flocco_stage.spice` | pd switch, input mirror and replica bias, three ring stages, pd clamp |
| `flocco_ready` | `rtl/flocco_ready.sv`, synthesised by `make` to `build/flocco_ready.spice` | clock-ready counter and clock gate on `vddl` |
| `flocco_out` | `ip/flocco_out.spice` | `vddl` header, reset generator, pd pull-downs, `clk` and `ready` drivers |

| Pin | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | regulated rail of 1.71 to 1.89 V, and ground |
| `ictl` | current sink | control current, 1 to 32 uA drawn out of the pin |
| `pd` | input | high stops the oscillator to leakage. It must be high while `vdd` ramps and whenever the control current is below 1 uA |
| `clk` | output | gated clock for 100 fF, low in pd and for eight ring cycles after pd falls |
| `ready` | output | rises with the eighth ring edge, one ring period before the first `clk` edge |

## Results

All figures below come from the schematic, because the core is not drawn yet, and were made by `signoff run signoff/flocco.toml` at each corner (typical is tt, 1.8 V, 27 C; slow_cold is ss, 1.71 V, -40 C with high R and C; fast_hot is ff, 1.89 V, 125 C with low R and C). The limits are the specification's. Rows marked extracted in the specification are judged on the schematic until the layout exists, and `signoff/pending` says so.

| Row | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| Frequency at 1 uA (`range_low`) | at most 4 MHz | 1.21 | 0.96 | 1.62 |
| Frequency at 32 uA (`range_high`) | at least 20 MHz | 30.3 | 23.5 | 40.3 |
| Smallest step from 1 to 32 uA (`monotonic`) | at least 0% | 12.4 | 12.1 | 12.4 |
| Linearity over 4 to 32 uA (`linearity`) | at most 5% (stretch 2%) | 1.56 | 1.82 | 1.47 |
| Start-up at 1 uA (`startup_1u`) | at most 2 periods | 0.09 | 0.33 | 0.02 |
| Start-up at 32 uA (`startup_32u`) | at most 2 periods | 0.51 | 0.64 | 0.38 |
| Settling from the third period at 16 uA (`settle`) | at most 2% | 0.017 | 0.020 | 0.022 |
| Masked ring cycles at 16 uA (`function_tt`, `function`) | exactly 8 | 8 | 8 | 8 |
| Power at 16 uA (`power`) | at most 400 uW | 176 | | |
| Supply shift at 16 uA, worst of -40, 27 and 125 C (`supply`) | at most 10% | 1.01 | 0.72 | 1.16 |
| Frequency sigma over mean from mismatch, 40 samples (`mismatch`) | at most 0.02 | 0.0121 | | |
| Supply current in pd after a burst at 32 uA (`leakage`) | at most 0.5 uA | | | 0.0156 |
| Masked cycles after a 10 ns and a 1 us sleep at 32 uA (`rewake_short`, `rewake_long`) | exactly 8 | 8, 8 | 8, 8 | 8, 8 |
| Reset release before the first ring edge at 32 uA (`reset_release`) | at least 0 ns | 8.6 | 16.6 | 5.1 |
| `vddl` at the reset's release (`reset_rail`) | at least 1.5 V | 1.80 | 1.71 | 1.89 |

The last three rows are the project's own. They keep the counter's reset right after any sleep. The tune bench also prints the `ictl` pin voltage at 32 uA (0.63, 0.44 and 0.86 V, against a budget of 0.4 V at slow_cold), and the wake bench prints the delay from `ready` to the first `clk` edge (one ring period at every corner).

The Verilog-A model and its agreement row (`model`), the logic bench (`logic`) and the OpenROAD flow of the ready logic (`route`, `setup_slack`, `hold_slack`) are not built yet, so those rows stand open in `signoff/pending` with the layout, the planted faults and the datasheet. `signoff run` therefore ends `SIGNOFF OPEN`.

## Running it

The project needs the `signoff` command (the project's sign-off tool), ngspice, Yosys and the SKY130 PDK under `$PDK_ROOT`, as this kind of machine carries them. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every miss stands in `signoff/pending`.

On a fresh machine, this command does all the set-up (a Python environment with numpy, scipy, pytest and matplotlib, and the synthesised logic netlist) and runs the main job, the wake bench of the whole macro at the typical corner, which prints the clock figures:

    make wake

This command does the same set-up and passes the tests: the extractor's tests, then `signoff run` on every configuration in `signoff/`, then the pending list. CI runs it through `.ci/run`.

    make check

While designing, one bench runs at one corner with `signoff sim signoff/flocco.toml BENCH --corner typical` (the corners are `typical`, `slow_cold` and `fast_hot`). The decks under `design/` are design-time runs of single blocks, run by hand with ngspice from a folder under `build/`.

## Documents

- `doc/design_review.rst` holds the review of the plan, with the run that covers each case and its result.
- `doc/notes/` holds the design notes, one for each failure met on the way, with its cause and fix.
