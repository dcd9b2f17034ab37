* Whole macro waking at 32 uA, typical corner
.include ../build/design/corners/typical.spice
.include out_top.inc
.end
