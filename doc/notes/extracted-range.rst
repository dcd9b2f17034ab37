Range margin of the drawn core
==============================

On the schematic with its estimated wire loads (10 fF on each ring node)
the ring ran at 23.5 MHz at 32 uA and ``slow_cold``, just over the 23 MHz
that the design description budgets there. The extracted core runs at
20.99 MHz (``signoff run signoff/flocco.toml``, tune bench, ``slow_cold``),
still over the specification's 20 MHz but short of the budget.

The extraction puts 37 to 39 fF from each ring node to vss and 3 to 7 fF to
the other nodes and to the stage's own cascode. About 21 fF a node of the
ground share is not wiring at all. Magic, with the kit's technology file,
books about 5.3 fF from top plate to bottom plate on every MIM unit on top of
the area and fringe capacitance that the device model already holds, because
the MIM layer comes last in its extraction order. That capacitance does not
exist in silicon. It comes from the extraction and not from the way the array
is drawn. We
keep the sign-off extraction as it runs, so the extracted figures carry it as
margin. The rest is the node buses, risers and the stage cell. Together
that is about 40 fF more than the estimate, or 9% of the 450 fF of each
stage, which accounts for most of the drop. The redrawn core is described
in the note on the core redraw. At typical the ring runs at 26.6 MHz, and
the linearity error stays within 1.95% at every corner.

We kept the capacitor at four 7.35 um units a stage. Smaller units would
bring back the margin, but they would also move every figure of the tuning
curve and the stretch linearity, which sits at 1.95% at ``slow_cold``. The
figure is recorded here so that any later change that adds capacitance to
the ring nodes is weighed against it.
