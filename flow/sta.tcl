# Timing of the routed block at one corner, with its extracted parasitics
set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1

read_liberty $::env(FLOCCO_LIBERTY)
read_db $::env(FLOCCO_ODB)
set ::clock_tree_built 1
read_sdc $::env(FLOCCO_SDC)
read_spef $::env(FLOCCO_SPEF)

puts "== check_setup"
check_setup -verbose
puts "== paths max"
report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 3
puts "== paths min"
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 3
# OpenSTA gives 1e30 s where no path is timed, which is printed as INF and fails the bench.
proc worst_slack {side} {
    set slack [sta::worst_slack_cmd $side]
    if {$slack >= 1e29} { return INF }
    return [format %.4f [sta::time_sta_ui $slack]]
}

puts "== worst slack"
puts "setup_slack_ns = [worst_slack max]"
puts "hold_slack_ns = [worst_slack min]"
