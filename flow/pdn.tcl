# Power grid of flocco_ready on the macro's gated rail
# The nets are named vddl and vss, never VDD, because ngspice reads names without case
# and a VDD label on this rail would merge with the macro's vdd.

# Global connections
add_global_connection -net {vddl} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {vddl} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {vss} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {vss} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

set_voltage_domain -name {CORE} -power {vddl} -ground {vss}

# Rails and straps
# Signals route on met1 to met3, so the grid stops at met4. One vertical strap of each
# net crosses the whole die, and the straps are the block's supply pins. The pitch is
# wider than the core, so there is exactly one pair.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met4}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.60} -offset {2.00} -spacing {10.96} \
    -pitch {40.00} -extend_to_boundary
add_pdn_connect -grid {grid} -layers {met1 met4}
