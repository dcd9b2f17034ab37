Narrow-cascode fault no longer caught
=====================================

The planted fault ``tests/faults/stage_cascode_narrow.patch`` narrows the
three stage cascodes in the schematic and the layout together, and the model
row must miss on it. After the core redraw it first kept its old size,
1.68/0.5 as two pairs of 0.42 um fingers a stage. With the 5/1 replica the
model error at ``slow_cold`` was 3.04%, just over the 3% limit, and with the
4/1 replica it fell to 2.13%, so the fault passed unnoticed. The smaller
replica lowers ``vbc``, which leaves the stage main devices more headroom
against the cascode's growing gate drive.

We tried a single pair of 0.42 um fingers a stage (0.84/0.5). That ring ran
so slowly at one of the model bench's currents that the record held only 9
periods, and the bench stopped with a measurement error instead of a figure.
One pair of 0.6 um fingers a stage (1.2/0.5) gives a model error of 4.14% at
``slow_cold``, a clear miss, and is the fault's size now. All three runs were
``signoff sim signoff/flocco.toml model --corner slow_cold -j 3`` on a patched
copy of the project, extracted core. The other corners were not run.
