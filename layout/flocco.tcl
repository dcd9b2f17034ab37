# FLOCCO macro layout: the core, the output stage, the pd shaper and the routed ready logic, wired by hand
# Run by make in batch Magic from build/layout/macro, next to copies of the four leaf GDS files.

# Routed logic block, in its own coordinates as the flow draws it
# Its signal pins sit on the bottom edge and face the channel once the block is flipped
# upside down. A supply is a metal4 strap that the top level extends, given as net, x centre,
# width, y1, y2. Coordinates are taken from the die's lower left corner, ready_origin.
set ready_origin {0.0 0.0}
set ready_width 17.48
set ready_height 19.72
set ready_pins {ck 5.29 rst_n 7.59 gck 9.89 rdy 12.19}
set ready_supplies {
    vss  2.46  1.6 0.0 19.72
    vddl 15.02 1.6 0.0 19.72
}
array set ready_net {ck ckbuf gck gck rst_n rst_n rdy rdy vddl vddl vss vss}

# Leaf cells, as make builds them: origin offsets of their bounding boxes and port spines
set core_box {0.4 -105.12 85.0 4.7}
set out_box {0.2 0.5 77.0 86.57}
array set core_port {ck 0.6 pd 2.0 ictl 4.0 vdd 9.0 vss 10.0 track 11.0}
array set out_port {vddl 0.6 vdd 1.7 pd 2.6 vss 3.4 ck 4.2 gck 5.0 rdy 5.8 rst_n 6.6 ckbuf 7.4 clk 8.2 ready 9.0}
set pd_box {0.8 1.3 60.8 39.98}
array set pd_port {vss 1.0 vdd 1.8 pd 2.6 ck 3.4 ready 4.2 pds 5.0 track 5.8}

# drawing helpers, shared by every layout script
source [file join [file dirname [info script]] draw.tcl]

# metal3 riser of a net at x, from y up to its channel track
proc riser {net x y} {
    vline metal3 $x $y [expr {$::track($net) + 0.2}]
    via2 $x $::track($net)
    lappend ::taps($net) $x
}

# via3 column down from a ring side onto a metal3 wire
# Four cuts a feed, because each leaf's whole supply current crosses here.
proc ring_drop {x y1 y2} {
    via_array via3 $x [expr {($y1 + $y2) / 2}] 1 4
}

# read the leaves
# readonly keeps the flow's standard cells exactly as routed when the macro is written.
gds readonly true
foreach file {flocco_core.gds flocco_out.gds flocco_pd.gds flocco_ready.gds} {
    gds read $file
}

load flocco -silent
select top cell
edit

# Floorplan
# The core at the left, the output stage at the right, and the logic block over the output
# stage, right of its port spines, with the pd shaper beside it. The vss ring lies inside
# the vdd ring, and a channel of metal2 tracks runs above the cells under the top side of
# both rings.
set ring_width 2.0
set ring_gap 1.0
set outer 1.0
set inner [expr {$outer + $ring_width + $ring_gap}]
set margin [expr {$inner + $ring_width + 1.5}]
set gap 3.0

lassign $core_box left bottom right top
set core_x [expr {$margin - $left}]
set core_y [expr {$margin - $bottom}]
set core_top [expr {$core_y + $top}]
set core_right [expr {$core_x + $right}]

lassign $out_box left bottom right top
set out_x [expr {$core_right + $gap - $left}]
set out_y [expr {$margin - $bottom}]
set out_top [expr {$out_y + $top}]
set out_right [expr {$out_x + $right}]

# The block is flipped upside down, so its origin is its top left corner.
set ready_x [expr {$out_x + $out_port(ready) + 2.0}]
set ready_top [expr {$out_top + 1.5 + $ready_height}]
set ready_right [expr {$ready_x + $ready_width}]

lassign $pd_box left bottom right top
set pd_x [expr {$ready_right + $gap - $left}]
set pd_y [expr {$out_top + 1.5 - $bottom}]
set pd_top [expr {$pd_y + $top}]
set pd_right [expr {$pd_x + $right}]

place flocco_core $core_x $core_y
place flocco_out $out_x $out_y
place flocco_pd $pd_x $pd_y
lassign $ready_origin origin_x origin_y
place flocco_ready [expr {$ready_x - $origin_x}] [expr {$ready_top + $origin_y}] v

# Metal5 kept off the core
# The LEF abstract carries this as an obstruction, so that chip-level routing never runs
# over the ring nodes of the MIM array or the bias lines.
tech unlock obsm5
lassign $core_box left bottom right top
rect obsm5 [expr {$core_x + $left}] [expr {$core_y + $bottom}] [expr {$core_x + $right}] [expr {$core_y + $top}]

# Channel tracks, bottom to top
# The pin's pd lies on the top track, because its pin rises from the core's pd port, where
# the shaper's pds rises to its own track.
set channel [expr {max($core_top, $ready_top, $pd_top) + 1.5}]
set k 0
foreach net {ck pds track vddl ckbuf rst_n gck rdy ready pd} {
    set track($net) [expr {$channel + 1.0 * $k}]
    incr k
}
set channel_top [expr {$channel + 1.0 * ($k - 1)}]

# Outline
set inner_top [expr {$channel_top + 1.5}]
set height [expr {$inner_top + $ring_width + $ring_gap + $ring_width + $outer}]
set inner_right [expr {max($out_right, $ready_right, $pd_right) + 1.5}]
set width [expr {$inner_right + $ring_width + $ring_gap + $ring_width + $outer}]

# Rings, on metal4
foreach {net offset} [list vdd $outer vss $inner] {
    set x1 $offset
    set y1 $offset
    set x2 [expr {$width - $offset}]
    set y2 [expr {$height - $offset}]
    set ring_top($net) [list [expr {$y2 - $ring_width}] $y2]
    rect metal4 $x1 $y1 $x2 [expr {$y1 + $ring_width}]
    rect metal4 $x1 [expr {$y2 - $ring_width}] $x2 $y2
    rect metal4 $x1 $y1 [expr {$x1 + $ring_width}] $y2
    rect metal4 [expr {$x2 - $ring_width}] $y1 $x2 $y2
}

# Core, output stage and pd shaper nets
# The pd ports of the core and the output stage take the shaper's pds, and the core's track
# comes from the shaper too.
riser ck [expr {$core_x + $core_port(ck)}] $core_top
riser pds [expr {$core_x + $core_port(pd)}] $core_top
riser track [expr {$core_x + $core_port(track)}] $core_top
riser pds [expr {$out_x + $out_port(pd)}] $out_top
foreach net {ck vddl ckbuf rst_n gck rdy ready} {
    riser $net [expr {$out_x + $out_port($net)}] $out_top
}
foreach net {pd ck ready pds track} {
    riser $net [expr {$pd_x + $pd_port($net)}] $pd_top
}
# pin's pd onto its track
set x [expr {$core_x + $core_port(pd)}]
via2 $x $track(pd)
lappend taps(pd) $x

# Logic block signal pins
# Each pin rises on metal2 past the block edge and turns to metal3, because the channel's
# lower tracks are on metal2 too. The stub covers the whole 1 um pin.
foreach {pin x} $ready_pins {
    set xm [expr {$ready_x + $x}]
    set ystub [expr {$ready_top + 0.8}]
    vline metal2 $xm [expr {$ready_top - 1.0}] [expr {$ystub + 0.2}] 0.28
    rect metal2 [expr {$xm - 0.2}] [expr {$ystub - 0.2}] [expr {$xm + 0.2}] [expr {$ystub + 0.2}]
    via2 $xm $ystub
    riser $ready_net($pin) $xm [expr {$ystub - 0.2}]
}

# Logic block supplies
# vddl climbs on metal4 to its track, and vss on to the top of the vss ring.
foreach {pin x strap y1 y2} $ready_supplies {
    set net $ready_net($pin)
    set xm [expr {$ready_x + $x}]
    set top_end [expr {$ready_top - $y1}]
    set bottom_end [expr {$ready_top - $y2}]
    if {$net eq "vddl"} {
        vline metal4 $xm $bottom_end [expr {$track(vddl) + 0.3}] $strap
        rect metal3 [expr {$xm - 0.3}] [expr {$track(vddl) - 0.3}] [expr {$xm + 0.3}] [expr {$track(vddl) + 0.3}]
        via3 $xm $track(vddl)
        via2 $xm $track(vddl)
        lappend taps(vddl) $xm
    } else {
        vline metal4 $xm $bottom_end [lindex $ring_top(vss) 1] $strap
    }
}

# Tracks, each from its first riser to its last
foreach net [array names track] {
    set xs [lsort -real $taps($net)]
    hline metal2 $track($net) [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]
}

# Supply feeds, from the leaf ports up to the top side of their ring
foreach {net x y} [list \
    vdd [expr {$core_x + $core_port(vdd)}] $core_top \
    vss [expr {$core_x + $core_port(vss)}] $core_top \
    vdd [expr {$out_x + $out_port(vdd)}] $out_top \
    vss [expr {$out_x + $out_port(vss)}] $out_top \
    vdd [expr {$pd_x + $pd_port(vdd)}] $pd_top \
    vss [expr {$pd_x + $pd_port(vss)}] $pd_top] {
    lassign $ring_top($net) y1 y2
    vline metal3 $x $y $y2
    ring_drop $x $y1 $y2
}

# Pins on metal3 at the top edge
array set pin_kind {
    vdd {inout power} vss {inout ground} ictl {inout analog}
    pd {input signal} clk {output clock} ready {output signal}
}

proc edge_pin {net x1 x2} {
    pin $net metal3 $x1 [expr {$::height - 1.0}] $x2 $::height
    lassign $::pin_kind($net) class use
    port class $class
    port use $use
}

set x [expr {$outer + $ring_width / 2}]
lassign $ring_top(vdd) y1 y2
rect metal3 [expr {$x - 0.8}] $y1 [expr {$x + 0.8}] $height
foreach dx {-0.4 0.4} { ring_drop [expr {$x + $dx}] $y1 $y2 }
edge_pin vdd [expr {$x - 0.8}] [expr {$x + 0.8}]

set x [expr {$inner + $ring_width / 2}]
lassign $ring_top(vss) y1 y2
rect metal3 [expr {$x - 0.8}] $y1 [expr {$x + 0.8}] $height
foreach dx {-0.4 0.4} { ring_drop [expr {$x + $dx}] $y1 $y2 }
edge_pin vss [expr {$x - 0.8}] [expr {$x + 0.8}]

foreach {net x y} [list \
    ictl [expr {$core_x + $core_port(ictl)}] $core_top \
    pd [expr {$core_x + $core_port(pd)}] $track(pd) \
    clk [expr {$out_x + $out_port(clk)}] $out_top \
    ready [expr {$out_x + $out_port(ready)}] $out_top] {
    vline metal3 $x $y $height
    edge_pin $net [expr {$x - 0.2}] [expr {$x + 0.2}]
}

# Boundary
# FIXED_BBOX is read in units of 10 nm, not in the box's internal units.
property FIXED_BBOX [format "0 0 %d %d" [expr {round($width * 100)}] [expr {round($height * 100)}]]

save flocco
gds write flocco.gds
lef write flocco.lef -hide -pinonly
quit -noprompt
