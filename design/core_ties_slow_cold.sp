* FLOCCO core tie currents at 32 uA, slow_cold corner
.include ../build/design/corners/slow_cold.spice
.include core_ties.inc
.end
