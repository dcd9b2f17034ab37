* pd shaper timing, slow_cold corner
.include ../build/design/corners/slow_cold.spice
.include pd_shaper.inc
.end
