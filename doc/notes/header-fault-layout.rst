Header fault on the drawn stage
===============================

The fault ``tests/faults/header_short_channel.patch`` made the ``vddl``
header a standard-threshold pfet at L = 0.15 um in the schematic only. Once
``signoff/flocco.toml`` listed the layout of ``flocco_out``, the leakage row
simulated the extracted stage, which that patch leaves as it was. In a
patched copy of the tree the leak bench read 0.0217 uA at ``fast_hot``,
exactly as without the fault, so the row could no longer catch it
(``signoff sim signoff/flocco.toml leak --corner fast_hot -j 1``).

The patch now changes the layout too, where the faulty header is drawn as
six standard pfets of W = 10 um and L = 0.15 um, and the fault entry
rebuilds the layout with ``make layout``. The patched layout passes DRC and
LVS against the patched schematic, and the same bench reads 7.38 uA.
