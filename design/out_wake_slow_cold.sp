* Output stage waking, slow_cold corner
.include ../build/design/corners/slow_cold.spice
.include out_wake.inc
.end
