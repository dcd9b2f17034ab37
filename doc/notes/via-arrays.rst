Via arrays, mirror dummies and a ck shield in the core
======================================================

The first drawn core carried each of its DC currents through a single via
cut wherever a bus met its spine or a rail met its bus. The mirror row's
supply, 137 uA at 32 uA, entered one via2 onto a 0.4 um metal2 bus, and the
whole ring's return left the stage row's vss rail through one via1 and a
chain of single via2 cuts, with the 1.6 to 1.7 mA reset pulses of all three
stages running along the rail to that one stack. Against the kit's ratings
derated to 125 C, the mirror's via2 ran at 88% and the ring's via1 at 133%
(126 uA at ``fast_hot``).

The kit gives its average ratings at 90 C in its technology LEF: 0.29 mA a
via1 cut, 0.48 mA a via2 or via3 cut, 0.36 mA an mcon, and 2.8 mA/um on
metal1 and metal2 and 6.8 mA/um on metal3 and metal4. The datasheet promises
125 C, so we scale them by Black's law with an activation energy of 0.8 eV
and a current exponent of 2, which gives a factor of 0.325. That leaves
94 uA a via1 cut, 156 uA a via2 or via3 cut, 117 uA an mcon, 0.91 mA/um on
metal1 and metal2, and 2.21 mA/um on metal3 and metal4.

Fix
---

Every via on the path of the mirror's, the bias or the ring's current now
has at least four cuts, drawn by ``via_pad`` (a ``via_array`` with 0.05 um
of both metals around it). Each stage has a via stack of its own from its
vss rail up to the MIM plane, just left of its reset device, so that its
reset pulse closes on the bottom plates beside it and no longer runs along
the rail under another stage's trip inverter. The stack of stage 3 goes on
down to the ring's vss bus. Each node reaches its stage cell through four
cuts of via3, via2 and via1. Two buses were widened and the ring's riser
became a 1.2 um strap.

The currents are the worst of the three corners at 32 uA on the schematic
core (``make design-decks``, then ``ngspice -b
../../design/core_ties_CORNER.sp`` from ``build/design``). The average is
taken over twenty ring periods and the peak is the largest instantaneous
value. The use is the average against the derated rating of all the cuts.

============================================== ========== ======== ======== ============ ============ =========
Tie                                            Vias       Average  Peak     Cuts before  Cuts now     Use now
                                                          (uA)     (uA)
============================================== ========== ======== ======== ============ ============ =========
Mirror supply, vdd spine to the mirror's bus   via2       137      138      1            4            22%
Mirror source strip, each finger               via1       4        4        1            4            1%
Mirror drain strip, each pair                  via1       8        8        1            4            2%
Cascode source strip, each finger              via1       4        4        1            4            1%
Cascode drain to its node bus, each pair       via1, via2 8        8        1, 1         4, 4         2%, 1%
Node bus to its metal4 strap                   via3       32       32       1            4            5%
Node strap to the reset drain, each stage      via3, via2 32       1718     1, 1, 1      4, 4, 4      5%, 5%,
                                               via1                                                   9%
Stage vss rail to the MIM plane, each stage    via1, via2 42       1733     one stack    4, 4         11%, 7%
                                                                            for all
Ring return, trunk foot and vss spine tie      via2, via2 126      1792     1, 1         4, 4         20%
Stage vdd rail to the vdd spine                via1, via2 29       120      1, 1         4, 4         8%, 5%
Replica, vdd and vbc buses to their spines     via2       36       42       1            4            6%
Replica's vbc strip                            via1       36       42       1            4            9%
Replica sink's vbc strips, each                via1       18       18       1            4            5%
Sink and sink diode, vss bus to the spine      via2       45       45       1            4            7%
Ictl path, vbp and ictl buses to their spines  via2       32       33       1            4            5%
Series switch, vbp strip                       via1       32       33       1            4            9%
Replica feed, repfeed buses and cut's strips   via2, via1 9        9        1, 1         4, 4         1%, 2%
============================================== ========== ======== ======== ============ ============ =========

Before the fix the single via1 of the ring's return carried 126 uA (133%)
and its single via2 cuts 81%, and the mirror's via2 88%. The device
contacts are the generators' own, and the reset device's drain has eleven
mcons, so its 32 uA average uses 2.5% of them.

The clamps, the pd inverter and the wake-up rows keep single cuts, because
they conduct only in pd, at its edges or in the window after pd falls.
Their peak currents in that window were not simulated.

================================ ======== ============= ========== ======== ========
Wire                             Layer    Width before  Width now  Average  Use now
                                          (um)          (um)       (uA)
================================ ======== ============= ========== ======== ========
Mirror's vdd bus                 metal2   0.4           0.8        137      19%
Ring's vss bus to the spine      metal2   0.4           0.8        126      17%
Ring's riser and stage stacks    metal3   0.4           1.2        126      5%
Stage vss rail                   metal1   0.48          0.48       42       10%
Node straps                      metal4   0.6           0.6        32       2%
Node buses                       metal3   0.4           0.4        32       4%
inmid and src buses              metal2   0.4           0.4        32       9%
vbp, vbc and ictl buses          metal2   0.4           0.4        36       10%
vdd and vss spines               metal3   0.4           0.4        202      23%
Stage vdd riser and bus          metal3,  0.4           0.4        29       8%
                                 metal2
================================ ======== ============= ========== ======== ========

The stage rail used to carry the whole ring's 126 uA (29%) and now carries
one stage's. The reset pulses last about a nanosecond. Their RMS value is
167 uA a stage and 306 uA for the ring, far below the kit's RMS ratings
(6.1 mA/um on metal1, which gives 2.9 mA on the rail).

Two layout details came with the arrays. A via2 array's metal3 pad is
0.78 um wide, wider than a spine, so two ties of 2 by 2 cuts on neighbouring
spines need their buses 1.1 um apart. The bias nfet channel therefore lists
``repfeed`` between ``vbp`` and ``ictl``. In the cascode row the pads of a
pair's two source strips and of the mirror drain above them fall 0.11 um
apart on their common bus, so they are joined into one pad, and the row sits
0.1 um lower so that the joined pad on ``src3`` keeps metal1 spacing from the
cascode drains.

The four via1 cuts of each cascode drain stand in one column, with metal1
and metal2 only as wide as the cuts (0.26 um). A 2 by 2 array with its full
pads there laid metal over the cascode gates and raised the coupling of the
nodes onto ``vbc`` from 3.66 to 4.34 fF, and the column with full pads still
gave 3.89 fF.

Mirror ends and the ck spine
----------------------------

The mirror row ended in single 5/1 dummies 1.175 um from the end units,
where the units are 0.53 um apart, and the cascode row had a 4.93 um hole at
the replica's position next to two input cascodes. The ends are now whole
10/1 pairs at the unit pitch, and a whole cascode pair fills the hole. All
of them sit on vdd, so LVS drops them. The cascode gate bar is broken at the
new dummy and bridged on metal2.

The ck spine ran beside the pd spine for about 80 um, and the ck bus under
the ring beside the pd bus for about 50 um, 10.3 fF in all, so every ck edge
put charge on the pd pin. A vss spine now runs between the ck and pd spines,
tied to the vss spine at the top, at the bias nfet channel and at the ring's
vss bus, and the ring's vss bus runs between the ck and pd buses. The ck
spine moved from x = 1.0 to 0.6 um to make room, so the core is 0.4 um
wider and the top level's ``core_box`` and ``core_port`` follow it.

The figures below are from ``scripts/core_caps.py`` on the extracted core
of ``signoff run signoff/flocco_core.toml`` before and after the change.

================== ========== ==========
Figure (fF)        Before     After
================== ========== ==========
n1 total           43.43      44.56
n2 total           43.25      43.97
n3 total           42.64      42.96
n1 to n2           0.87       0.86
n1 to n3           0.37       0.29
n2 to n3           1.05       1.01
all nodes to vbp   1.24       1.07
all nodes to vbc   3.66       3.48
ck to pd           10.29      0.85
ck total           22.3       24.7
pd total           47.5       50.0
area (um2)         8337       8376
================== ========== ==========

Each node gained 0.3 to 1.1 fF from the larger via pads, and the nodes now
differ by 1.6 fF against the 0.8 fF before, well within 2% of their loads
with the MIM units. Both columns hold the capacitance that the extraction
books on the MIM units themselves (see "Core redraw for ring-node
capacitance", section Extracted capacitance).

Results
-------

``signoff run signoff/flocco_core.toml -j 1`` passes DRC, LVS, extraction,
its bench and its fault, and ``make build/antenna/flocco_core.txt`` is
clean. The core bench gives f(32 uA) of 27.93, 22.48 and 35.94 MHz at
typical, ``slow_cold`` and ``fast_hot``, against 27.99, 22.53 and 36.04 MHz
before (extracted core). ``make macro`` builds the macro at 178.8 by
125.92 um, and ``signoff run signoff/flocco_macro.toml --only drc,lvs,lef``
passes.

The table below compares the rows of ``signoff sim signoff/flocco.toml tune
wake --corner typical -j 1`` on the extracted leaves before and after the
change. The small loss of frequency is the extra capacitance on the nodes.

=========================================== ========== ==========
Row or figure at typical                    Before     After
=========================================== ========== ==========
f(1 uA) (MHz, ``range_low``)                1.094      1.093
f(32 uA) (MHz, ``range_high``)              27.80      27.74
Linearity 4 to 32 uA (%)                    1.417      1.423
Smallest step (%, ``monotonic``)            12.51      12.51
Start-up at 1 and 32 uA (periods)           0.720,     0.720,
                                            1.387      1.387
Settling at 16 uA (%)                       0.018      0.013
Settling with 5 pF (%)                      0.015      0.014
First clk periods, worst (%)                0.019      0.008
Masked ring cycles                          8          8
ck edges in the wake-up window              0          0
Power at 16 uA (uW)                         195.70     195.76
Main device margin at 32 uA (mV)            154        154
Cascode margin at 32 uA (mV)                665        668
=========================================== ========== ==========

At ``slow_cold`` the tune bench gives f(32 uA) of 22.35 MHz against
22.39 MHz in the last sign-off run, a linearity of 1.60%, and margins of
124 mV on the main device and 579 mV on the cascode. The model bench
(``signoff sim signoff/flocco.toml model --corner typical``) gives a worst
error of 0.364% on the new core, against 0.366% in the last sign-off run.
The tune bench at ``fast_hot``, the wake and model benches at the other
two corners, and the benches ``supply``, ``mismatch``, ``leak``, ``rewake``,
``controller``, ``macro_model`` and ``wake_1u`` were not run on the new
core, and neither was the macro's own bench ``macro``.
