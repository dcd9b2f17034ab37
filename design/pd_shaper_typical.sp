* pd shaper timing, typical corner
.include ../build/design/corners/typical.spice
.include pd_shaper.inc
.end
