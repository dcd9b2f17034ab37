Latch-up taps of the bias rows
==============================

The first drawing of the core had one well tap at the right end of each bias
row. Magic's full rules then reported LU.3 (P-diffusion more than 15 um from
an N-tap) on the replica device and LU.2 (N-diffusion more than 15 um from a
P-tap) on the series switch and the replica sink, because those devices sat
20 to 27 um from the only tap. The kit's KLayout deck does not check these
rules, so only Magic's half of the DRC saw them. In the same run KLayout
reported m1.4 (metal1 enclosure of mcon under 0.03 um) at the ends of the two
vertical tap strips, where the painted mcon area and its metal1 were the same
rectangle.

The pfet row now has a tap at each end and the nfet row three taps, so that
every diffusion lies within 15 um of one. Each tap strip gets 0.05 um of
metal1 around its mcon area. ``signoff run signoff/flocco_core.toml`` then
passed DRC.
