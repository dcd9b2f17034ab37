* FLOCCO macro in its bench surroundings, on the rail {rail} at the control current {control}

.include ../ip/flocco.spice

* supplies
vvdd vdd 0 {rail}
vvss vss 0 0

* control current, an ideal sink behind the output impedance of a bias generator
.param csource = 1p
iictl ictl vss dc {control}
rsource ictl vss 10meg
csource ictl vss {csource}

* pd from a kit buffer on its own supply, so that its current stays out of vdd
* Each deck drives the buffer input pdin.
vpdsup pdsup vss {rail}
xpdbuf pdin vss vss pdsup pdsup pd sky130_fd_sc_hd__buf_2

xdut vdd vss ictl pd clk ready flocco
cclk clk vss 100f
cready ready vss 10f
