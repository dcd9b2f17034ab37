* Output stage waking, slow_cold corner
.include corners/slow_cold.spice
.include out_wake.inc
.end
