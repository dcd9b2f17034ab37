Ring nodes shorted under the stage cells
========================================

Two LVS failures of the drawn core came from the node buses, the metal2 buses
that join each ring node's cascode drain, stage cell and MIM units.

In the first merge, the node buses of the cascode row ran from the end of the
row to their risers, so they never reached the cascode drains, which lie
further left. LVS reported the three nodes as unmatched nets. The buses now
start at the row's first device.

Once the node buses were spread to a 1.5 um pitch to cut the coupling between
nodes, the lowest one ran 0.4 um into the stage cells, whose node pins reach
the cells' top edge on metal2. That bus shorted n1, n2 and n3 together, and
LVS reported one net with all three nodes' devices on it. The stage row was
moved down by 1.5 um so that the lowest node bus stays 0.9 um above the cells.
``signoff extract signoff/flocco_core.toml flocco_core`` then matched.
