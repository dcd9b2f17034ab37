Two-finger device in the pd shaper
==================================

The first drawing of ``flocco_pd`` had the pds driver's pfet (4/0.15) as one
generator cell of two fingers. LVS found ``pds`` shorted to vdd. At a length
of 0.15 um the kit's generator has no room for two gate contacts side by
side, so it puts one finger's contact at the top and the other's at the
bottom. The row drawing joins gate contacts by a metal1 bar along the top
only, and the riser of the middle strip ran down past the bottom contact,
which tied that finger's gate to the middle strip and left the other finger
with its strips on vdd.

The pfet is now two devices of 2/0.15 side by side, each with its own gate
contact at the top, and LVS merges them into the 4/0.15 of the schematic.
Every other device in the cell has one finger, or a length of 2 um, where
both contacts sit at the top.
