* FLOCCO core tie currents at 32 uA, fast_hot corner
.include ../build/design/corners/fast_hot.spice
.include core_ties.inc
.end
