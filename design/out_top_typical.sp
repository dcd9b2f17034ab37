* Whole macro waking at 32 uA, typical corner
.include corners/typical.spice
.include out_top.inc
.end
