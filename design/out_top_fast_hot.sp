* Whole macro waking at 32 uA, fast_hot corner
.include ../build/design/corners/fast_hot.spice
.include out_top.inc
.end
