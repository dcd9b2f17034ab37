* Whole macro waking at 32 uA, slow_cold corner
.include corners/slow_cold.spice
.include out_top.inc
.end
