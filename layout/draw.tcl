# FLOCCO drawing helpers, sourced by every layout script
# Coordinates are in um. Each script keeps only the helpers that are its own (its channels,
# spines and rows); what draws a shape, a via, a device, a tap or a pin lives here.

# Generator cell of the kit: drawn into its own cell, its extent kept in ::extent
proc device {name kind params} {
    load $name -silent
    box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
    save $name
    select top cell
    set ::extent($name) [lmap value [box values] {expr {$value * 0.005}}]
}

proc place {name x y {orient 0}} {
    box position ${x}um ${y}um
    getcell $name $orient child 0 0
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc hline {layer y x1 x2 {width 0.4}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc vline {layer x y1 y2 {width 0.4}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

# One via cut with its metals, centred at x y
proc via1 {x y} {
    rect via1 [expr {$x - 0.17}] [expr {$y - 0.2}] [expr {$x + 0.17}] [expr {$y + 0.2}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# via1 inside a box, with 0.03 um of both metals around it
proc boxvia1 {x1 y1 x2 y2} {
    rect metal1 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    rect metal2 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    rect via1 $x1 $y1 $x2 $y2
}

# Substrate or well tap: contact, its diffusion and local interconnect, and metal1
proc tap {kind x1 y1 x2 y2} {
    rect [dict get {psc psd nsc nsd} $kind] [expr {$x1 - 0.12}] $y1 [expr {$x2 + 0.12}] $y2
    rect locali [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $y2
    rect $kind $x1 $y1 $x2 $y2
    rect mcon $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

# Narrow tap: the contact alone, which Magic grows into its diffusion, with metal1
proc contact_tap {kind x1 y1 x2 y2} {
    rect $kind $x1 $y1 $x2 $y2
    rect mcon $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

# Port: the shape, its label and the port
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Via arrays
# Magic cuts a via area into squares on its own grid, so an area of the size below holds
# exactly nx by ny cuts wherever it lies: border, cut and space of via1, via2 and via3.
array set via_grid {via1 {0.055 0.15 0.17} via2 {0.04 0.2 0.2} via3 {0.06 0.2 0.2}}

proc via_span {layer n} {
    lassign $::via_grid($layer) border cut space
    return [expr {2 * $border + $n * $cut + ($n - 1) * $space}]
}

# nx by ny cuts centred at x y, with both metals over the area
proc via_array {layer x y nx ny} {
    set dx [expr {[via_span $layer $nx] / 2}]
    set dy [expr {[via_span $layer $ny] / 2}]
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# Via array with both of its metals 0.05 um around it, which meets the kit's enclosure
# rules of via1, via2 and via3 in every direction
proc via_pad {layer x y nx ny} {
    lassign [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $layer] lower upper
    set dx [expr {[via_span $layer $nx] / 2 + 0.05}]
    set dy [expr {[via_span $layer $ny] / 2 + 0.05}]
    foreach metal [list $lower $upper] {
        rect $metal [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
    via_array $layer $x $y $nx $ny
}

# Packed tracks
# Nets whose spans keep gap apart share a track. spans is a dict of net to {x1 x2}, and the
# result a dict of net to track number, from 0.
proc pack_tracks {spans {gap 1.0}} {
    set items {}
    dict for {net span} $spans {
        lappend items [list $net {*}$span]
    }
    set ends {}
    set tracks {}
    foreach item [lsort -real -index 1 $items] {
        lassign $item net x1 x2
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] + $gap > $x1} {
            incr k
        }
        if {$k == [llength $ends]} {
            lappend ends $x2
        } else {
            lset ends $k $x2
        }
        dict set tracks $net $k
    }
    return $tracks
}
