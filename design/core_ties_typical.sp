* FLOCCO core tie currents at 32 uA, typical corner
.include ../build/design/corners/typical.spice
.include core_ties.inc
.end
