Wake-up hold: parked charge on the mirror gate
===============================================

The first version of the wake-up charge path held the series switch open for
about 10 ns after pd fell while a 40/1 helper diode charged the pin from vdd,
and then closed the switch. ``vbp`` stayed parked at its zero-current value
through the hold, as it is in pd. The first ring edge at 32 uA came late:

========== ========= =================== ==========================
csource    Corner    First edge          Pin, highest and settled
========== ========= =================== ==========================
1 pF       fast_hot  1.61 periods        1.016 V, 0.857 V
2 pF       typical   1.43 periods        0.752 V, 0.628 V
========== ========= =================== ==========================

These are schematic figures from the wake bench deck that
``signoff sim signoff/flocco.toml wake --schematic`` writes, with the wake
block's sizes edited by hand and ``control`` and ``csource`` set in the deck.

Cause. When the switch closed, the charge parked on ``vbp`` (the gates of the
input device and the three stage sources, parked at 1.48 V at ``fast_hot``
against 0.89 V running) flowed onto the pin and lifted it above its running
voltage. The input device then carried nothing until Ictl had taken that
charge back out, about 20 ns at 32 uA, and ``vbc`` rose again meanwhile
because the replica had no feed.

Fix. During the hold ``vbp`` is tied to the helper's gate, so the parked
charge goes into the pin while the cascodes are still off, and the replica
feed stays cut until the switch closes (``xrepcut`` is driven by ``join``).
With that the first edge at 32 uA and 1 pF came at 1.01 periods at
``fast_hot`` and 0.91 at typical with 2 pF, in the same kind of run.
