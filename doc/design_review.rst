Design review
=============

The plan was read before any design work by reviewers who had no part in
it, with only the specification and the plan in hand. They worked concrete
cases through it by hand and reported faults they could show. A second
reading of the plan, again by hand and with nothing simulated, added the
cases S1 to S3. Once the first circuit was built, its schematic, benches and
waveforms were read again, which added the cases V1 to V6. A review of the
first drawn core, from its CI run, its waveforms and a piecewise extraction,
added W1 to W4, L1 to L3, I1 and I2, and a review of the plan for their
repair and for the whole drawn macro, from short schematic decks and the
flow platform's power grid, added P1 to P5. A review of the landed macro,
from its CI run and from cases that no row covered (pd pulses while running
among them), added G1 and G2, and a reading of the drawn layouts with
Magic's antenna check, the kit's via ratings and small decks of the
decoupling added Y1 to Y5. Each case below names the test or run that
covers it and what that run shows now.

Row figures are from ``signoff run signoff/flocco.toml`` as ``make check``
ran it in a clean clone of these sources, in which the core, the output
stage and the routed ready logic are the extracted netlists of their
layouts. They are the figures of the datasheet's Results. Figures marked
schematic come from the design decks or make targets named beside them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 17 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - R1
     - The pd series switch on ``ictl`` was a PMOS with its gate at vss. The node behind it sits only 0.45 to 0.65 V above ground, so the switch would pass nanoamps and starve the ring.
     - serious
     - ``nfet_01v8`` series switch on pd_b, L = 0.5 um.
     - ``range_high`` and ``range_low`` at every corner, ``vpin_32u_v`` from the tune bench
     - Met. f(32 uA) is 22.39 MHz at ``slow_cold`` and f(1 uA) is 1.42 MHz at ``fast_hot``, extracted.
   * - R2
     - A resistor self-biased cascode leaves the ``ictl`` pin near 0.28 V at 32 uA at ``slow_cold``, and a stacked-diode cascode needs two 1.26 V drops from 1.71 V.
     - serious
     - Low-voltage cascode with ``vbp`` at the pin, 40/1 main devices, ``vbc`` from a replica branch at no less than Ictl, lvt cascodes only if ``vbc`` falls under 0.15 V.
     - ``vpin_32u_v`` at every corner against the 0.4 V budget
     - Met. The pin sits at 0.451 V at ``slow_cold``, 0.643 V at typical and 0.872 V at ``fast_hot``, extracted. With the 4/1 replica diode of W4, ``vbc`` is 0.145 V at 32 uA and ``slow_cold`` (``design/core_bias.sp``, schematic), just under the 0.15 V at which the plan would have turned to lvt cascodes. They stay ``pfet_01v8``, because the stage main device keeps 124 mV and its cascode 580 mV over vdsat there (tune bench, extracted).
   * - R3
     - A weak ``pfet_01v8`` pull-up in the first buffer inverter has about 0.19 V of overdrive at the trip point, so V_T and the frequency follow the supply by 8 to 15%.
     - serious
     - Weak ``pfet_01v8_lvt`` pull-up, with a current-source pull-up in reserve. DC sweep of the trip point first.
     - ``supply`` row at every corner at -40, 27 and 125 C, and the trip sweep note
     - Met. V_T moves 2.8 to 3.6% over the rail (``design/core_trip.sp``, with the earlier 0.42/1 pull-up). The supply shift is at most 1.34%, at ``fast_hot``, extracted. The reserve pull-up is not needed.
   * - R4
     - With 0.55 pF per stage, f(32 uA) at ``slow_cold`` comes to 19.8 to 21 MHz, on or under the 20 MHz limit.
     - serious
     - About 0.45 pF of MIM per stage. Linearity budget of 3%.
     - ``range_high`` at ``slow_cold``, ``linearity`` at every corner
     - Met, short of the budget. f(32 uA) is 22.39 MHz at ``slow_cold``, extracted, against 23 MHz budgeted, because the redrawn layout still adds about 43 fF to each node, half of it the capacitance that the extraction books on the MIM units (L1, L2). The worst linearity error is 1.59%, within the 2% stretch.
   * - R5
     - At ``fast_hot`` the standard cells and a wide driver PMOS on the main rail leak several times their 150 nA share.
     - serious
     - Logic and driver on ``vddl`` behind a long ``pfet_01v8_hvt`` header, NMOS pull-downs on the outputs in pd, counter reset made on the always-on rail.
     - ``leakage`` row at ``fast_hot`` and the leakage share of each block
     - Met. The macro draws 0.096 uA with pd high after a burst at 32 uA, extracted, within the 300 nA budget. An operating point of the leak bench at ``fast_hot`` on the schematic puts 86 nA of it in the lvt pull-up of stage 2's trip inverter, off but not cut while pd holds n2 high, which is 0.42/0.5 since the redraw. With the earlier 0.42/1 pull-up the macro drew 0.0215 uA. Ungated, the logic drew 20.6 nA in the kit's models (``design/ready_leak_fast_hot.sp``).
   * - R6
     - Figures printed as positive values let a falling step or a negative slack pass a one-sided row.
     - serious
     - Every figure keeps its true sign. Only errors, spreads and currents into vdd are positive by definition.
     - An extractor test with a falling step, and the flow's slack printed signed
     - The falling-step test gives a negative ``min_step_pct`` and passes. The flow prints its slacks signed (4.61 ns of setup and 0.24 ns of hold slack).
   * - R7
     - Power-up with pd low, or a long loss of Ictl, starts all three nodes from ground together, and the ring may run in its in-phase mode with an unknown counter.
     - serious
     - Pin rule: pd high while vdd ramps and whenever Ictl is below 1 uA. Two runs outside CI.
     - ``design/core_powerup.sp`` at every corner and ``design/core_dropout.sp`` at ``fast_hot``
     - On a supply ramp with pd low the in-phase mode occurs for one or two cycles and then breaks into the normal order. A 50 us loss of Ictl through the bench source does not stop the ring. The pin rule stays.
   * - R8
     - The first ``ck`` edge comes two ramps after pd falls, and Ictl must also remove the charge parked on the bias lines, which can push the start-up past 2 periods.
     - serious
     - Start-up budget of 2/3 of a period plus the parked charge over Ictl. ``vbp`` parked near its zero-current value.
     - ``startup_1u`` and ``startup_32u`` at every corner, and the time from pd to the first n1 crossing
     - Met, at 1.52 periods at most (32 uA, ``fast_hot``, extracted). The wake-up window of W1 holds the ring, and ``vbc`` must then fall from vdd before the stages run, which takes most of the start-up. Before the window was added the first edge came at 0.68 periods at most, early because the pin's charge ran the stages at several times Ictl.
   * - R9
     - ``ready`` rises on the eighth ``ck`` edge and ``clk`` on the ninth, so ``ready`` leads ``clk`` by a ring period, not as the pin table said.
     - minor
     - Pin table and datasheet say that ``ready`` rises one ring period before the first ``clk`` edge.
     - The wake bench's delay from ``ready`` to the first ``clk`` edge
     - One ring period at every corner (67.3 ns at typical for a 67.3 ns period, extracted). The logic bench checks that ``rdy`` rises between the eighth and ninth ``ck`` edges.
   * - R10
     - Three macros in one supply run cost about 90 core-minutes, and the fault on the model row reruns the model bench at three corners.
     - minor
     - One macro at three supplies in a ``.control`` loop. CI budgets 40 core-minutes for faults.
     - The CI run time
     - Recorded with each landing. Six faults are planted: on the leakage, model and logic rows of the macro, one on the LVS of each drawn leaf cell, and one on the LVS of the whole drawn macro.
   * - R11
     - The replica branch that sets ``vbc`` is fed through the input cascode, whose gate is ``vbc``. With ``vbc`` parked at vdd no current reaches the replica and the mirror can rest at zero current.
     - serious
     - The replica is fed from an uncascoded copy on ``vbp``, which conducts hardest in that state.
     - ``startup_1u`` and ``startup_32u`` at every corner, each from ``vbc`` parked at vdd
     - Met. The bias starts at 1 and 32 uA at every corner.
   * - S1
     - The counter's reset, made from pd by a gate on ``vddl``, rises with the rail after a long sleep, so the flops never see an asserted reset at a working supply and may wake at the terminal count.
     - serious
     - ``rst_n`` is made on the always-on rail from pd and a sense of ``vddl``, and released only once ``vddl`` is up. ``vddl`` is clamped to vss in pd.
     - Rows ``rewake_short``, ``rewake_long``, ``reset_release`` and ``reset_rail`` of the rewake bench, at every corner
     - Met. Eight cycles are masked at every wake at 32 uA, after sleeps of 10 ns, 100 ns and 1 us, with both sources. The reset is released at a ``vddl`` of 1.700 V or more and 32.4 ns or more before the first ring edge (``slow_cold`` and ``fast_hot``, extracted).
   * - S2
     - After a burst, raising pd leaves ``vbp`` floating near its running value, so the replica copy keeps drawing about 32 uA for milliseconds. A leak bench that starts with pd high never sees it.
     - serious
     - ``vbp`` is pulled to its zero-current value through a switched diode in pd, and the replica feed is cut. The leak bench runs at 32 uA before it raises pd.
     - ``leakage`` row at ``fast_hot``
     - Met. 0.096 uA, measured 2 us after pd rises following 400 ns at 32 uA, extracted, and flat from the operating point on.
   * - S3
     - The rows that the specification marks extracted are judged on the schematic, so an extra 0.13 pF of layout capacitance per ring node could take f(32 uA) at ``slow_cold`` to 19.6 MHz unseen.
     - serious
     - Once the core is drawn, every row marked extracted runs on the extracted core at its corners, and only leakage and mismatch stay on the schematic.
     - The analog configuration of the drawn core, and the ``layout`` key of the core in ``signoff/flocco.toml``
     - Closed. The core and the output stage are drawn, DRC and LVS clean, and every row of ``signoff/flocco.toml`` runs on their extracted netlists, leakage and mismatch included. The first drawn core took f(32 uA) at ``slow_cold`` from 23.5 MHz (schematic with estimated loads) to 20.99 MHz, and the redrawn one gives 22.39 MHz (L1).
   * - V1
     - The bench source's capacitance is charged through the input device at every wake, because the pin is held at vss in pd. With 1 pF the wake bench settled, but with 3 pF or more the first periods were far too short and no document gave a limit.
     - serious
     - The source capacitance is a bench parameter (``csource``), swept at 1, 2, 5 and 10 pF at each corner, and the pin table allowed at most 2 pF, 10 pF since the charge path of W1.
     - Rows ``settle_csource`` (wake bench at 5 pF, every corner) and ``first_clk`` (2 and 10 pF), and ``make csource-sweep`` recorded in the note on the source capacitance
     - Met. Periods from the third on at 16 uA settle within 0.82% with 5 and 10 pF and the first two ``clk`` periods within 0.070% with 2 and 10 pF, at ``fast_hot``, extracted. With 10 pF at 32 uA the masked periods run long (33.4 ns against 28.1 ns settled at ``fast_hot``, extracted), which the mask hides.
   * - V2
     - Raising pd while ``clk`` is high cuts the ``clk`` pulse short, so a converter that sleeps on a rising ``clk`` edge sees a runt at every sleep.
     - serious
     - Pin rule that pd rises only while ``clk`` is low. The rewake bench raises pd from a kit flop on the falling edge of ``clk`` and counts partial or short ``clk`` pulses.
     - Row ``clean_sleep`` (rewake bench, every corner), and ``design/sleep_high_phase.sp`` for a pd edge in the high phase
     - Met. No bad pulse at any corner, extracted. With pd raised in the high phase the pulse ends about 1 ns later, which left a 1.69 ns pulse or a 0.94 V runt at typical (schematic).
   * - V3
     - At 1 uA the core's ``ck`` rises in 2.8 to 4.5 ns, beyond the 1.5 ns to which the kit's flops are characterised, and the count at 1 uA depended on the simulator's step.
     - serious
     - A two-inverter clock buffer on ``vddl`` in the output stage feeds the logic. The wake sequence at 1 uA runs with a 0.2 ns step.
     - Rows ``function_1u``, ``clock_rise_1u`` and ``clock_fall_1u`` (bench ``wake_1u``, every corner)
     - Met. Eight masked cycles at every corner. The logic clock rises in 0.50 to 0.55 ns and falls in under 0.35 ns through the drawn output stage, while the core's own ``ck`` rises in 4.5 to 5.6 ns, extracted.
   * - V4
     - The design notes cited a plan that is not part of the project.
     - minor
     - ``doc/design.rst`` describes the design, and the notes cite it.
     - Reading
     - Done. No note cites another document.
   * - V5
     - The design decks included the kit by an absolute path of this machine.
     - minor
     - ``make design-decks`` writes the kit includes from ``$PDK_ROOT`` into ``build/design``, and the decks include them from there.
     - ``git grep`` of the tree for the kit's path
     - Done. No tracked file holds a path of this machine.
   * - V6
     - ``scripts/ready_spice.py`` named every unconnected cell pin an open output, so an input left open by synthesis would float unseen.
     - minor
     - The script reads each pin's direction from the kit's Liberty and fails on an unconnected input.
     - ``tests/test_ready_spice.py``
     - Met. An open output passes and an open input fails.
   * - W1
     - The first periods after a wake were far shorter than settled, because the pin and the source's capacitance were recharged through the input device and every copy followed. With 2 pF at 16 uA and ``fast_hot`` periods 1 and 2 were 60.5% and 11.6% short, at 32 uA the first period was 15.5 ns against 28.6 ns settled, and the ready logic counted periods faster than its flow timed it for. No row saw it.
     - serious
     - A wake-up charge path (``ip/flocco_wake.spice``): a timer keeps the series switch open for a short window after pd falls, while three diode-connected helpers of the input device's size charge the pin from vdd through transmission gates and ``vbp`` is tied to their gate. Rows on the first two ``clk`` periods against settled at 16 and 32 uA with 2 and 10 pF, the wake latency printed at 1, 16 and 32 uA, and the flow timed at a 16 ns ``ck`` period with a 5.6 ns high phase, under the shortest that any wake run shows.
     - Rows ``first_clk``, ``settle_csource`` (5 pF), ``startup_32u`` and ``hold_edges``, the flow's ``setup_slack`` and ``hold_slack``, ``make wake-1u-csource``
     - Met. The first two ``clk`` periods are within 0.070% of settled at every corner, current and source, the worst at ``fast_hot``, and periods from the third on at 16 uA within 0.82% with 5 and 10 pF. The window holds the ring, and the first ring edge at 32 uA comes at 1.55, 1.42 and 1.71 periods (typical, ``slow_cold``, ``fast_hot``). The drawn timer first doubled the window and left 1.98 periods at ``fast_hot``, until its pfet was made stronger (the note on the wake-up window). At 1 uA with 5 and 10 pF the first ``clk`` periods are within 0.23% at every corner with the ideal source and at typical and ``fast_hot`` with the sink (``make wake-1u-csource``); with the sink at ``slow_cold`` the bench records 20 us, and the first periods are within 0.0025% (5 pF) and 0.0043% (10 pF). The shortest ``ck`` period of any wake run is 27.8 ns with a 9.8 ns high phase, and the flow meets timing at 16 ns with 4.40 ns of setup and 0.25 ns of hold slack. All figures extracted unless marked.
   * - W2
     - The bench source was ideal behind 10 Mohm and 1 pF, so it recovered at once after a sleep. A real cascoded NMOS sink loses its own bias in a sleep, and its recovery would add to W1 unseen.
     - serious
     - A sink of kit transistors in ``benches/macro.inc`` (a cascoded NMOS mirror with its own references and 1 pF on each bias line), chosen by the bench parameter ``tsource``. The rewake rows at 32 uA run with it and with the ideal source. The pin table states how long the source may take to recover.
     - Rows ``rewake_short``, ``rewake_long``, ``rewake_mid``, ``reset_release``, ``reset_rail``, ``droop_32u`` and ``clean_sleep`` at ``tsource`` = 0 and 1, and ``make source-recovery``
     - Met. Every rewake row holds with both sources at every corner, extracted. The sink's current is within 2% 9 to 75 ns after pd falls at 16 and 32 uA, and at 1 uA its mean over a ring period is within 2% from the first period on (``make source-recovery``, extracted), inside the eight masked periods. At 1 uA and ``slow_cold`` that run gives no figure, because the bench's record is too short for the sink, a listed miss of the make target. The sink delivers 12 to 19% less than its set current, which is the sink's own fault and is noted.
   * - W3
     - ``vddl`` drooped by 86 to 139 mV at every ``clk`` edge, on the flops' clock edge, because the logic's clock tree and the ``clk`` driver drew their edge current from the rail through the header alone.
     - serious for margin
     - NMOS decoupling of 180/4 on ``vddl`` and a 60/0.5 header, with the reset released by a comparator on ``vddl`` (P3). Own rows on the droop at 1 and 32 uA.
     - Rows ``droop_1u`` and ``droop_32u`` (at ``tsource`` = 0 and 1), at every corner
     - Met. The deepest dip is 36.1, 30.1 and 43.3 mV at 1 uA and 36.2, 30.2 and 42.1 mV at 32 uA (typical, ``slow_cold``, ``fast_hot``), against 50 mV, extracted. It rose by 3 to 6 mV when the routed block's clock tree, hold buffer and decaps replaced the synthesised netlist, after the clock tree was held to ``clkbuf_1`` and ``clkbuf_2`` (with ``clkbuf_4`` it read 45.6 mV at 1 uA and ``fast_hot``).
   * - W4
     - The stage main device had only 54 mV over vdsat through the timed ramp at 32 uA and ``slow_cold``, and the nodes swing to about twice V_T, so the main device and cascode left saturation at the top of each swing.
     - margin
     - The replica diode that sets ``vbc`` went from 7/1 to 4/1, which lowers ``vbc`` and gives the main devices more headroom. The tune bench prints both margins from shadow devices that copy the terminal voltages of stage 1.
     - ``main_margin_32u_mv`` and ``casc_margin_32u_mv`` of the tune bench, and the ``linearity`` row
     - Met. At 32 uA the main device keeps 154, 124 and 190 mV and the cascode 671, 580 and 757 mV (typical, ``slow_cold``, ``fast_hot``), extracted. The linearity error is at most 1.59%. Node clamps were not needed.
   * - L1
     - f(32 uA) at ``slow_cold`` was 20.99 MHz, 5% over the limit against a mismatch sigma of 1.5%, because the floorplan sent every ring node across the core and put 21 to 27 fF of routing on each.
     - serious for margin
     - The core redrawn: each stage cell at the foot of its own column of MIM units, the cascode row under the mirror row at the same pitch, node buses that start and end at their devices. The MIM units went from 7.35 to 7.2 um square.
     - ``range_high`` at ``slow_cold``, and ``scripts/core_caps.py`` on the extracted core
     - Met. f(32 uA) is 22.39 MHz at ``slow_cold`` in the whole macro and 22.53 MHz on the extracted core alone (``signoff run signoff/flocco_core.toml``). The extracted ring nodes fell from 58.6, 59.5 and 51.8 fF to 43.4, 43.3 and 42.6 fF (the note on the core redraw).
   * - L2
     - Magic, with the kit's technology file, books about 5.3 fF from top plate to bottom plate on every MIM unit on top of the device model, and a design note said that no drawing of the array could avoid it.
     - minor (tool)
     - The sign-off extraction stays as it runs and counts as margin. The notes say that the capacitance comes from the extraction order, not from the drawing.
     - Reading
     - Done. The notes on the extracted range and on the core redraw say so, and a lone unit extracted alone gives 5.12 fF for a 7.2 um unit.
   * - L3
     - The ring nodes ran beside ``vbp`` and ``vbc`` over up to 25 um of dead bus, with 4.5 fF of coupling onto ``vbp`` and 5.3 fF onto ``vbc``, and the three nodes saw unequal wiring.
     - minor
     - A vdd bus between every pair of node buses and between the nodes and the bias buses, node buses that end at their last device, and the same neighbours for the three nodes.
     - ``scripts/core_caps.py`` on the extracted core
     - Met. The couplings of all three nodes fell to 1.24 fF onto ``vbp`` and 3.66 fF onto ``vbc``, and the three node totals lie within 0.8 fF of each other.
   * - I1
     - Only the core was drawn. The macro had no GDS or LEF, no boundary and no pins for ``clk`` and ``ready``, the routed logic used metal4 and metal5 straps where the core has its MIM array, and the results table labelled every extracted row "on the schematic".
     - serious
     - The output stage is drawn, the routed block of the ready logic gets its own grid and fixed pins (P5) and its ``layout`` key, and ``layout/flocco.tcl`` places the three leaves, wires them by written coordinates, rings vdd and vss on metal4, puts the six pins on metal3 at the top edge, draws the boundary and writes the GDS and LEF. ``signoff/flocco_macro.toml`` judges the whole macro as one drawn cell, with a planted fault that exchanges the ``clk`` and ``ready`` pins.
     - ``signoff run signoff/flocco_macro.toml`` (DRC, LVS, LEF, row ``function``) and its fault ``top_pins_exchanged``
     - Met. The macro is 178.4 by 125.92 um (22464 um2). DRC is clean, LVS matches against the top level with the flow's final netlist, the LEF check passes, the extracted macro masks 8, 8 and 8 cycles at 16 uA, and LVS catches the fault. Every leaf of ``signoff/flocco.toml`` has its layout, but signoff still labels the transistor rows "on the schematic", because the benches' own kit cells have no layout.
   * - I2
     - An integrator had no model of the whole macro, no pin table of electrical figures and no example of a controller that drives pd and ``ictl``.
     - serious
     - ``flocco_behav`` in ``model/flocco_macro.spice``, the ring model with the ready logic in XSPICE and the output drivers, fitted at each corner. A pin table per corner in the datasheet from named runs (the pin bench for pd, the wake and tune benches for the rest). A controller example of kit cells (a flop on each edge of ``clk`` and asynchronous wake) with the sink of kit transistors.
     - Rows ``macro_model``, ``controller_wakes`` and ``controller_pulses`` (16 and 32 uA), at every corner, ``make pins`` and ``make controller-1u``
     - Met. The model's delay from pd to the first ``clk`` edge is within 1.88, 2.28 and 2.39% of the transistors' at 1, 16 and 32 uA (typical, ``slow_cold``, ``fast_hot``). Every wake of the controller's sequence masks eight cycles, with no partial or short ``clk`` pulse, at 16 and 32 uA at every corner, extracted, and at 1 uA outside CI. The pin table gives pd levels of 0.32 to 0.85 V and about 0.3 pF.
   * - P1
     - Holding the ring after pd falls by a park on ``vbc`` does not hold: the replica sink overpowers the park and the park throttles the pin's own charge path, which passes the input cascode. An n1 clamp sized for pd lets a ``ck`` pulse through inside the hold.
     - serious
     - No long hold for the bias to settle. The ring still cannot run during the short wake-up window: the series switch and the replica feed are open, so ``vbc`` stays where pd parked it, at vdd, and the stage cascodes are off. No sink current flows against that park, and the pin's charge path passes the helpers and not the input cascode, so neither fault of the review applies. It departs from the review's rule that a hold be made by n1 alone. A row counts ``ck`` edges inside the window.
     - Rows ``hold_edges`` (16 and 32 uA, 1, 2 and 10 pF) and ``hold_edges_1u``, at every corner
     - Met. No ``ck`` edge comes inside the window at any corner, current or source, extracted. The window lasts 18.4, 24.8 and 13.9 ns at 16 uA (typical, ``slow_cold``, ``fast_hot``).
   * - P2
     - No fixed hold and no bias-level sense both keeps ``startup_32u`` within 2 periods at ``fast_hot`` and brings periods 1 and 2 within 2% at 1 uA with 10 pF.
     - serious
     - The surge is cut at its source by the charge path of W1, and the rows judge what the converter sees, the first ``clk`` periods against settled, at 2 and 10 pF.
     - Rows ``first_clk`` and ``startup_32u``, ``make wake-1u-csource`` at 1 uA with 5 and 10 pF
     - Met, as under W1. At 1 uA with 10 pF the first ``clk`` periods are within 0.23% at every corner with the ideal source and at typical and ``fast_hot`` with the sink, extracted (``make wake-1u-csource``). With the sink at ``slow_cold`` the record is 20 us and the first ``clk`` periods are within 0.0025% (5 pF) and 0.0043% (10 pF), extracted (``signoff sim signoff/flocco.toml wake_1u --corner slow_cold --at csource=5p,10p --at tsource=1``).
   * - P3
     - Decoupling on ``vddl`` slows the rail against the reset generator: with 5 pF the reset was released at 1.35 V at ``slow_cold``, and after a 100 ns sleep the clamp had emptied the rail only to 0.7 to 0.9 V when pd fell.
     - serious
     - The reset is made on vdd from pd and a comparator on ``vddl``, so it is released only once ``vddl`` is near vdd, whatever charge the rail holds at the wake. The rewake bench gains a wake after a 100 ns sleep.
     - Rows ``reset_rail``, ``reset_release`` and ``rewake_mid``, at ``tsource`` = 0 and 1
     - Met. The reset is released at a ``vddl`` of at least 1.786, 1.699 and 1.869 V, and 38.8, 45.4 and 32.4 ns before the first ring edge (typical, ``slow_cold``, ``fast_hot``), and eight cycles are masked after the 100 ns sleep, extracted.
   * - P4
     - The new rows would take CI to 35 to 45 minutes.
     - serious
     - The 1 uA runs hold about 12 periods after the wake, the 1 uA variants with 10 pF and the transistor sink are make targets outside CI, and ``make signoff`` runs the three configurations side by side.
     - The CI time
     - Recorded in the closing note of each landing, not here, since a commit cannot name the time of its own CI run. With the routed block extracted every transistor bench ran about twice as long, so the benches use ngspice's KLU solver (about a quarter faster), the wake record scales with the current, the model bench keeps the core alone extracted, and the three drawn cells' configurations run one after another on one core beside the main one. In the clean-clone run of these sources the main configuration took 1916 s for its rows and 689 s for its faults on 8 cores. The controller example at 1 uA is a make target.
   * - P5
     - The stock platform's power grid put the logic block's supply pins on metal5 and its straps on metal4 and metal5, and routed up to metal5, so the top level could not reach the block's supply under its layer plan, and its ``VDD`` net would merge with ``vdd`` in ngspice, which reads names without case.
     - serious
     - A power grid of the project's own in the stock flow (``flow/pdn.tcl``): metal1 rails and one metal4 strap each of ``vddl`` and ``vss``, which are the block's supply pins at its edge, signal routing capped at metal3, the four signal pins fixed on metal2 at the bottom edge, and a die of 17.48 by 19.72 um.
     - The macro's DRC and LVS, and the ``route``, ``setup_slack`` and ``hold_slack`` rows
     - Met. The macro's DRC and LVS pass with ``vddl`` apart from ``vdd``, the routed block has 0 violations, and the worst slacks are 4.40 ns (setup) and 0.248 ns (hold).
   * - G1
     - A pd pulse of about 2 ns while running at 32 uA clamped the ring but did not reset the counter, so a ``clk`` period 8 to 17% short, with a high phase up to a third short, reached the converter unmasked. A 1 ns pulse still moved a ``clk`` period by up to 4.8%, and a rise of pd in the high phase of ``clk`` cut the ``clk`` pulse.
     - serious
     - The pd shaper ``flocco_pd`` between the pin and both blocks. An input filter, a window of about 10 ns after each fall of the ring's ``ck`` in which a pulse is taken (at once while ``ready`` is low), and a latch held for a shortest sleep, so the core's clamp and the counter's reset always see the same event. The rule that pd rise only while ``clk`` is low is dropped.
     - Row ``pd_pulses`` (bench ``pulse``: 0.3, 1, 3, 8 and 15 ns at four phases, two in the high phase, 32 uA), at every corner, and the rows of the wake, rewake and leakage benches
     - Met on the extracted macro in the runs of ``signoff sim signoff/flocco.toml pulse`` with all four phases in one run: 0 events at every corner, with 6, 3 and 6 of the 20 pulses taken as a full masked restart and the others ignored with ``clk`` untouched (typical, ``slow_cold``, ``fast_hot``), and the same at typical with the bench in its two halves. The shortest internal sleep is 28.7, 43.0 and 20.8 ns, and the shaper adds 0.85, 1.05 and 0.80 ns to the wake latency (design deck, schematic). The same sweep on the macro before the shaper gave 3 partial ``clk`` pulses at typical. The window closes gradually, so a pulse that ends within picoseconds of its close could set the latch part way; no run met that case.
   * - G2
     - The leakage at ``fast_hot`` rose from 0.0215 to 0.096 uA with the shorter trip pull-up of stage 2, which is off but not cut in pd.
     - note
     - No repair. Each block's share stays printed, so that the margin is watched as blocks are added.
     - Row ``leakage`` and its printed shares
     - Met. 0.101 uA at ``fast_hot`` with the pd shaper and the mirror's hold gate (leak bench, extracted), against 0.096 uA before the shaper. The shaper alone draws about 5 nA in pd at ``fast_hot`` with hvt pfets (its operating point, schematic), where plain pfets drew 0.85 uA.
   * - Y1
     - The core's DC currents each passed through a single via cut: the mirror's 137 uA through one via2 (88% of the kit's rating derated to 125 C) and the ring's return through one via1 (133%) and single via2 cuts.
     - serious
     - At least four cuts at every tie that carries the mirror's, the bias or the ring's current, a via stack from each stage's rail to the MIM plane, the mirror's vdd bus and the ring's vss bus 0.8 um wide, and four via3 cuts at every supply feed of the top level.
     - The table of ``doc/notes/via-arrays.rst``, from the ``core_ties`` design decks on the schematic at 32 uA
     - Met. The busiest tie uses 22% of its derated rating (the mirror's via2), against 133% before.
   * - Y2
     - Magic's antenna check flagged the output stage's ``ck`` and ``rdy`` metal2 buses (ratios 440 and 512 against 400), and signoff's drawn checks leave antennas aside.
     - serious
     - Each bus climbs to metal3 beside its gate. ``make layout`` and ``make macro`` run Magic's antenna check on every drawn cell and fail on a violation, with a test that a long wire on a gate fails it, and the pending list carries the check that signoff does not make as a 'tool:' row.
     - Magic's antenna check on ``flocco_core``, ``flocco_out``, ``flocco_pd``, ``flocco_ready`` and ``flocco``
     - Met. Every drawn cell is clean. The two buses have ratios of 16 on metal2, and the metal3 spines 347 (``ck``) and 315 (``rdy``).
   * - Y3
     - The ``vddl`` decoupling reached the header and the drivers through about 35 ohm of narrow wiring and single via2 cuts, which deepened the droop at the ``clk`` edges by 4 to 6 mV in a reduced deck.
     - minor
     - The output stage restacked with the decoupling under a 1.6 um ``vddl`` strap that the header and the driver well sit on, with via arrays at every tie.
     - Rows ``droop_1u`` and ``droop_32u``, and ``make droop-rc``, which runs them with the output stage's resistance extracted
     - Met. With capacitance alone, as the rows extract, the redraw moved them by under 0.1 mV (36.07 and 36.11 mV at typical, 43.28 and 42.06 mV at ``fast_hot``, 30.16 and 30.24 mV at ``slow_cold``, at 1 and 32 uA, before the pd shaper). With the output stage's resistance extracted, ``droop_32u`` at typical fell from 40.40 to 35.70 mV and ``droop_1u`` from 40.25 to 35.67 mV (the rows of ``make droop-rc``, run at typical before the pd shaper).
   * - Y4
     - The mirror's ends were not replicated: single dummies 1.175 um from the end units and a 4.93 um hole in the cascode row at the replica position.
     - minor
     - Whole two-finger dummies at the unit gap at both ends of the mirror row and a whole cascode pair in the hole, all tied to vdd.
     - Row ``mismatch`` and the layout
     - Drawn. The mismatch row is met. Its sigma over mean of 40 samples at typical went from 0.0126 to 0.0194 with this redraw and the pd shaper, to 0.0123 with the mirror's hold gate, to 0.0143 with the stronger wake-up helpers and to 0.0128 with the high-threshold helpers, against a limit of 0.02. No single change was run alone against the mismatch bench, so these moves are not explained.
   * - Y5
     - The ``ck`` spine ran beside ``pd`` for about 80 um in the core (10.3 fF) and in the output stage (4.0 fF).
     - minor
     - A vss line between the ``ck`` and ``pd`` spines in the core and the output stage.
     - The extraction's coupling capacitance
     - Met. ``ck`` to ``pd`` is 0.85 fF in the core and 0.088 fF in the output stage (extracted).
   * - C1
     - pd raised as a 16 uA source without resistive path is cut: the ring stalled before the shaper's window, unslept and unmasked.
     - serious
     - The core holds its mirror's gates until the sleep is taken.
     - Rows ``cut_sleep``, ``cut_sleep_long``
     - Met.
   * - C2
     - With 10 pF at ``fast_hot`` and 16 uA the third ring period after a wake ran 10.8% short: the window closed before the pin was charged.
     - serious
     - Stronger helpers.
     - Row ``settle_csource`` at 5 and 10 pF
     - Met.
   * - C3
     - Start-up at 32 uA took up to 2.12 periods at ff, 1.71 V, 125 C with 2 to 7 pF: the helpers rested far above the pin's running voltage.
     - minor
     - High-threshold helpers, 240/1.
     - Row ``startup_csource``
     - Met.
