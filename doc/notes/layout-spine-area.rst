Metal3 area of a one-tie spine
==============================

Every net that leaves its row runs on a metal3 spine at the left of the core,
and each spine is drawn between its outermost vias. The net ``parktop``,
which joins two devices of the pfet bias row only, had a spine with a single
via, so the spine shrank to the via's 0.4 um square. Both DRC decks reported
metal3 minimum area (0.24 um2). A net of one row now keeps to its row's
metal2 bus and gets no spine.
