* Output stage waking, typical corner
.include corners/typical.spice
.include out_wake.inc
.end
