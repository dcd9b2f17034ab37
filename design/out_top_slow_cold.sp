* Whole macro waking at 32 uA, slow_cold corner
.include ../build/design/corners/slow_cold.spice
.include out_top.inc
.end
