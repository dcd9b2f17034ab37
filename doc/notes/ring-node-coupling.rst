Ring nodes coupled in the drawn core
====================================

The first extraction of the drawn core put 4 to 6 fF between each pair of
ring nodes (n1 to n2 6.0 fF, n2 to n3 5.1 fF, n1 to n3 4.3 fF), against
nothing in the schematic. At 1 uA and ``fast_hot`` the tune bench then failed
to settle, because ``ck`` crossed vdd/2 twice on every rising edge. When n3
crosses V_T, ``ck`` rises and resets n1, and n1 falls by about 1.1 V. Through
the n1 to n3 coupling that step pulled n3 back down by about 4 mV. At 1 uA n3
ramps at only 2 mV/ns, and the slow buffer had not yet left its high-gain
region, so ``ck`` fell from 1.0 V back to 0.8 V before it rose again. Every
stage has the same hazard, because each node resets the next one just as it
crosses its own trip point.

We found the couplings in two places.

- The three node risers, metal3 lines 0.8 um apart over about 35 um, gave
  most of the n1 to n2 and n2 to n3 coupling. They are now 3 um apart.
- In the MIM array the outer columns alternated n1 and n3 units, so the
  trunk of each node ran beside units of the other. Each outer column now
  holds two n1 units and two n3 units in pairs (rows A A C C and C C A A,
  still point-symmetric about the array's centre), every trunk runs beside
  units of its own node only, and the right-hand trunks leave the array at
  its top and bottom edges.

After both changes the couplings are 3.8 fF (n1 to n2), 2.7 fF (n2 to n3) and
0.7 fF (n1 to n3), from ``signoff extract signoff/flocco_core.toml
flocco_core``. A deck that reran the tune bench's 1 uA case at ``fast_hot``
on the extracted core (outside CI, from the tune bench's run folder) showed a
204 mV drop of ``ck`` on every rising edge before and none after, and the
period at 32 uA moved from 28.78 ns to 28.65 ns.

We also tried hysteresis in the stage buffer on the extracted core. A small
``pfet_01v8`` from vdd to the node, gated by the trip inverter's output,
cured the bounce, but it shifted the frequency at 1 uA by 3 to 13% depending
on its size and slowed 32 uA by up to 1.5%, so it was not kept. A node that
is coupled less is the cheaper fix, and the layout now keeps the three node
routes apart.
