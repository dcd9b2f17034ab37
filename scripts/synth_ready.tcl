# Synthesis of flocco_ready to sky130_fd_sc_hd cells
yosys -import

if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/ready

# Special cells that must never stand in for plain logic
set avoid {*lpflow* *probe* *dlygate* *dlymetal* *clkdlybuf* *fill* *tap* *decap* *diode* *macro*}
set dont_use {}
foreach pattern $avoid {
    lappend dont_use -dont_use $pattern
}

# slang checks the source, then read_verilog builds the design. read_slang turns the
# reset of the gate latch into a term of the latch enable, and read_verilog keeps it as
# a reset, so the latch maps onto one dlrtn cell with ck on its gate.
read_slang rtl/flocco_ready.sv
design -reset
logger -nowarn "Latch inferred for signal .*enable"
read_verilog -sv rtl/flocco_ready.sv
hierarchy -check -top flocco_ready
synth -top flocco_ready -flatten

dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge

# Every cell must now be a kit cell, with four reset flops and one reset latch
select -assert-none {t:$*}
select -assert-count 4 t:sky130_fd_sc_hd__dfrtp_1
select -assert-count 1 t:sky130_fd_sc_hd__dlrtn_1
stat -liberty $liberty

write_verilog -noattr $out/flocco_ready.v
write_json $out/flocco_ready.json
