Core redraw for ring-node capacitance
=====================================

The first drawn core ran at 20.99 MHz at 32 uA and ``slow_cold``, only 5%
over the specification's 20 MHz. Its floorplan sent every ring node across
the core: the MIM array sat at the far right, the stage cells at the bottom
left, and each node reached its units through metal3 risers of 36 to 48 um
and metal4 straps of 34 to 40 um. The nodes also ran beside ``vbp`` and
``vbc`` over up to 25 um of bus past their last device, and the three nodes
saw unequal wiring.

In the redraw each stage cell sits at the foot of its own column of four MIM
units, and one metal4 strap a node runs from its bus through the column's
top plates down to the cell's node pin. The cascode row sits under the mirror
row at the same 3.4 um pitch, so each source strip drops straight to the
cascode of its own stage, and both rows keep their interdigitated order and
their dummies. The node buses are on metal3 and start and end at their
devices. A vdd bus runs between every pair of node buses and between the
nodes and the bias buses, so each ring node has the same quiet neighbours.

Two sizes changed with it. The MIM units are 7.2 um square instead of
7.35 um, and the replica diode that sets ``vbc`` is 4/1 instead of 7/1, which
lowers ``vbc`` and gives the stage main devices more headroom. The trip
pull-up is 0.42/0.5 instead of 0.42/1.

Extracted capacitance
---------------------

The figures below come from ``scripts/core_caps.py`` on the netlist that
``signoff run signoff/flocco_core.toml`` extracts (``--only lvs,pex`` is
enough), run as::

    python3 scripts/core_caps.py build/signoff/flocco_core/netlists/flocco_core.spice \
        --gds build/layout/flocco_core.gds

"Before" is the layout script of branch ``main`` (``git show
main:layout/flocco_core.tcl``) with its own schematic, and "after" is the
redraw without the wake-up charge path. Both are extracted layouts. The
totals are every extracted capacitor on the node, the MIM device itself
excluded.

================== ========== ==========
Figure (fF)        Before     After
================== ========== ==========
n1 total           58.60      43.43
n2 total           59.47      43.25
n3 total           51.79      42.64
n1 to n2           3.77       0.87
n1 to n3           0.74       0.37
n2 to n3           2.71       1.05
n1 to vbp          2.26       0.57
n2 to vbp          0.45       0.33
n3 to vbp          1.83       0.33
n1 to vbc          1.18       1.23
n2 to vbc          3.10       1.22
n3 to vbc          0.97       1.22
all nodes to vbp   4.54       1.24
all nodes to vbc   5.25       3.66
area (um2)         6809       7064
================== ========== ==========

The core grew from 88.4 by 77.0 um to 84.2 by 83.9 um.

Each total holds about 21 fF that does not exist. Magic, with the kit's
technology file, books a capacitor from top plate to bottom plate on every
MIM unit on top of the device, because the MIM layer comes last in its
extraction order. A lone unit extracted on its own gives 5.32 fF for a
7.35 um unit and 5.12 fF for a 7.2 um unit, which the device model already
covers with its area and fringe terms. We keep the sign-off extraction as it
runs, so every extracted figure carries this as margin. Without it the wiring
on each node fell from 30.5 to 38.2 fF to 22.2 to 23.0 fF.

Headroom and range
------------------

The tune bench prints the smallest margin over vdsat of stage 1's main device
and cascode through the timed ramp of n1, from shadow devices that copy the
terminal voltages of the real ones. All figures are from
``signoff sim signoff/flocco.toml tune --corner slow_cold -j 3`` on the
extracted core.

============================ ========== ============ ============
Figure at 32 uA, slow_cold   Before     Redraw, 5/1  Redraw, 4/1
============================ ========== ============ ============
f(32 uA) (MHz)               20.99      22.54        22.53
main device margin (mV)      42         96           124
cascode margin (mV)          660        608          581
linearity 4 to 32 uA (%)     1.95       1.54         1.54
============================ ========== ============ ============

The "before" column is the same bench on a copy of the project at the
layout of ``main``, with the shadow devices on the stage's internal source
net (``xstage1_src`` there, since the old stage has no ``src`` port). It
gives 20.99 MHz, as the first sign-off run did. The 22 MHz aim was met by the wiring and the smaller units
alone, and the 4/1 replica then brought the main device over 100 mV.

With the 4/1 replica the tune bench gives these figures at every corner
(``signoff sim signoff/flocco.toml tune --corner CORNER -j 3``, extracted
core, before the wake-up charge path was drawn).

=========================== ======= ========= ========
Figure                      typical slow_cold fast_hot
=========================== ======= ========= ========
f(1 uA) (MHz)               1.10    0.89      1.42
f(32 uA) (MHz)              28.00   22.53     36.04
linearity 4 to 32 uA (%)    1.36    1.54      1.24
main device margin (mV)     154     124       190
cascode margin (mV)         668     581       758
ictl pin at 32 uA (V)       0.64    0.45      0.87
=========================== ======= ========= ========

Wake-up charge path
-------------------

The wake-up charge path (``ip/flocco_wake.spice``) was drawn after the
redraw. Its helper diode, 120/1 in the schematic, is two halves of eight
7.5/1 fingers in the free area under the bias rows, and its other eighteen
devices take one row of pfets and nfets under the ring wiring. The series
switch and the replica feed switch now take their gates from ``join``.
The row under the ring wiring grows the core to 84.2 by 99.0 um (8337 um2).
``scripts/core_caps.py`` gives the same node figures as in the table above,
because nothing of the wake-up path runs near the ring nodes, and the core
bench still gives 22.53 MHz at 32 uA and ``slow_cold``
(``signoff run signoff/flocco_core.toml -j 3``, extracted core, which also
passes DRC and LVS with the wake-up path).
