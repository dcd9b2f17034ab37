* pd shaper timing, fast_hot corner
.include ../build/design/corners/fast_hot.spice
.include pd_shaper.inc
.end
