Design review
=============

The plan was read before any design work by reviewers who had no part in
it, with only the specification and the plan in hand. They worked concrete
cases through it by hand and reported faults they could show. A second
reading of the plan, again by hand and with nothing simulated, added the
cases S1 to S3. Once the first circuit was built, its schematic, benches and
waveforms were read again, which added the cases V1 to V6. Each case below
names the test or run that covers it and what that run shows now. Row
figures are from ``signoff run signoff/flocco.toml``, in which the core is
the extracted netlist of its layout and the output stage and the logic are
their schematics. The other figures come from the design decks named beside
them, on the schematic.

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
     - Met. f(32 uA) is 20.99 MHz at ``slow_cold`` and f(1 uA) is 1.43 MHz at ``fast_hot``, extracted.
   * - R2
     - A resistor self-biased cascode leaves the ``ictl`` pin near 0.28 V at 32 uA at ``slow_cold``, and a stacked-diode cascode needs two 1.26 V drops from 1.71 V.
     - serious
     - Low-voltage cascode with ``vbp`` at the pin, 40/1 main devices, ``vbc`` from a replica branch at no less than Ictl, lvt cascodes only if ``vbc`` falls under 0.15 V.
     - ``vpin_32u_v`` at every corner against the 0.4 V budget
     - Met. The pin sits at 0.449 V at ``slow_cold``, 0.641 V at typical and 0.871 V at ``fast_hot``, extracted. ``vbc`` is 0.238 V at ``slow_cold`` (``design/core_bias.sp``), so the cascodes stay ``pfet_01v8``.
   * - R3
     - A weak ``pfet_01v8`` pull-up in the first buffer inverter has about 0.19 V of overdrive at the trip point, so V_T and the frequency follow the supply by 8 to 15%.
     - serious
     - Weak ``pfet_01v8_lvt`` pull-up, with a current-source pull-up in reserve. DC sweep of the trip point first.
     - ``supply`` row at every corner at -40, 27 and 125 C, and the trip sweep note
     - Met. V_T moves 2.8 to 3.6% over the rail (``design/core_trip.sp``). The supply shift is at most 1.02%, at ``fast_hot`` and 125 C, extracted. The reserve pull-up is not needed.
   * - R4
     - With 0.55 pF per stage, f(32 uA) at ``slow_cold`` comes to 19.8 to 21 MHz, on or under the 20 MHz limit.
     - serious
     - About 0.45 pF of MIM per stage. Linearity budget of 3%.
     - ``range_high`` at ``slow_cold``, ``linearity`` at every corner
     - Met, but short of the budget. f(32 uA) is 20.99 MHz at ``slow_cold`` on the extracted core, against 23 MHz budgeted, because the layout adds about 40 fF to each node. The worst linearity error is 1.95%, within the 2% stretch.
   * - R5
     - At ``fast_hot`` the standard cells and a wide driver PMOS on the main rail leak several times their 150 nA share.
     - serious
     - Logic and driver on ``vddl`` behind a long ``pfet_01v8_hvt`` header, NMOS pull-downs on the outputs in pd, counter reset made on the always-on rail.
     - ``leakage`` row at ``fast_hot`` and the leakage share of each block
     - Met. The macro draws 0.0215 uA with pd high after a burst at 32 uA, extracted. The core takes about 16 nA, the output stage 0.46 nA and the gated logic almost nothing (``design/core_leak.sp``, ``design/out_leak_fast_hot.sp``, ``design/ready_leak_fast_hot.sp``). Ungated, the logic drew 20.6 nA in the kit's models.
   * - R6
     - Figures printed as positive values let a falling step or a negative slack pass a one-sided row.
     - serious
     - Every figure keeps its true sign. Only errors, spreads and currents into vdd are positive by definition.
     - An extractor test with a falling step, and the flow's slack printed signed
     - The falling-step test gives a negative ``min_step_pct`` and passes. The flow is not built yet.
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
     - Met, at 0.68 periods at most (32 uA, ``slow_cold``, extracted). The first edge comes earlier than two ramps, because the bench source's 1 pF, held at 0 V by the pin clamp in pd, pulls ``vbp`` down at the release and the stages run at several times Ictl for a few tens of ns.
   * - R9
     - ``ready`` rises on the eighth ``ck`` edge and ``clk`` on the ninth, so ``ready`` leads ``clk`` by a ring period, not as the pin table said.
     - minor
     - Pin table and datasheet say that ``ready`` rises one ring period before the first ``clk`` edge.
     - The wake bench's delay from ``ready`` to the first ``clk`` edge
     - One ring period at every corner (69.4 ns at typical for a 69.4 ns period, extracted). The logic bench is not built yet.
   * - R10
     - Three macros in one supply run cost about 90 core-minutes, and the fault on the model row reruns the model bench at three corners.
     - minor
     - One macro at three supplies in a ``.control`` loop. CI budgets 40 core-minutes for faults.
     - The CI run time
     - Recorded with each landing. Two faults are planted, one on the leakage row (one run) and one on LVS of the drawn core.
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
     - Met. Eight cycles are masked at each of three wakes at 32 uA. The reset is released at a ``vddl`` of 1.71 V or more and 6.9 ns before the first ring edge at worst (``fast_hot``, extracted).
   * - S2
     - After a burst, raising pd leaves ``vbp`` floating near its running value, so the replica copy keeps drawing about 32 uA for milliseconds. A leak bench that starts with pd high never sees it.
     - serious
     - ``vbp`` is pulled to its zero-current value through a switched diode in pd, and the replica feed is cut. The leak bench runs at 32 uA before it raises pd.
     - ``leakage`` row at ``fast_hot``
     - Met. 0.0215 uA, measured 2 us after pd rises following 400 ns at 32 uA, extracted.
   * - S3
     - The rows that the specification marks extracted are judged on the schematic, so an extra 0.13 pF of layout capacitance per ring node could take f(32 uA) at ``slow_cold`` to 19.6 MHz unseen.
     - serious
     - Once the core is drawn, every row marked extracted runs on the extracted core at its corners, and only leakage and mismatch stay on the schematic.
     - The analog configuration of the drawn core, and the ``layout`` key of the core in ``signoff/flocco.toml``
     - Closed. The core is drawn, DRC and LVS clean, and every row of ``signoff/flocco.toml`` runs on its extracted netlist, leakage and mismatch included. The extraction added about 40 fF to each ring node and took f(32 uA) at ``slow_cold`` from 23.5 MHz (schematic with estimated loads) to 20.99 MHz.
   * - V1
     - The bench source's capacitance is charged through the input device at every wake, because the pin is held at vss in pd. With 1 pF the wake bench settled, but with 3 pF or more the first periods were far too short and no document gave a limit.
     - serious
     - The source capacitance is a bench parameter (``csource``), swept at 1, 2, 5 and 10 pF at each corner, and the pin table allows at most 2 pF.
     - Row ``settle_csource`` (wake bench at 2 pF, every corner), and ``make csource-sweep`` recorded in the note on the source capacitance
     - Met. The worst settling error at 2 pF is 0.51% at ``fast_hot``, extracted. At 5 pF typical and ``fast_hot`` miss the settle row.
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
     - Met. Eight masked cycles at every corner. The logic clock rises in 0.21 to 0.25 ns and falls in under 0.1 ns, while the core's own ``ck`` rises in 3.4 to 5.4 ns, extracted.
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
