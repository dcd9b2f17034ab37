* Output stage waking, fast_hot corner
.include ../build/design/corners/fast_hot.spice
.include out_wake.inc
.end
