# Signal pins of flocco_ready, fixed on the bottom edge
# The top level wires to these positions, so they must not move. Each sits on a met2 track.
foreach {name x} {ck 5.29 rst_n 7.59 gck 9.89 rdy 12.19} {
    place_pin -pin_name $name -layer met2 -location [list $x 0.5] -pin_size {0.28 1.00} \
        -force_to_die_boundary
}
