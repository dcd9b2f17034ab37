* Output stage waking, typical corner
.include ../build/design/corners/typical.spice
.include out_wake.inc
.end
