# FLOCCO output stage layout, drawn from the kit's device generators
# Run by make in batch Magic from build/layout; writes flocco_out.gds there.

# drawing helpers, shared by every layout script
source [file join [file dirname [info script]] draw.tcl]

# metal1 riser from y to a channel's bus, with its via
proc riser {x y net channel} {
    set ybus $::bus($channel,$net)
    rect metal1 [expr {$x - 0.115}] [expr {min($y, $ybus - 0.2)}] [expr {$x + 0.115}] [expr {max($y, $ybus + 0.2)}]
    via1 $x $ybus
    lappend ::reach($channel,$net) $x
}

# Channel of metal2 buses, one a net, from y0 going up. A net that is a port or meets more
# than one channel gets a metal3 spine at the left edge.
proc channel {name y0 nets} {
    set k 0
    foreach net $nets {
        set ::bus($name,$net) [expr {$y0 + 0.9 * $k}]
        lappend ::channels $name
        lappend ::members($name) $net
        incr k
    }
    return [expr {$y0 + 0.9 * ($k - 1)}]
}

# Row of devices at height y, left to right from x0. An entry is either
# {tap TYPE NET} or {CELL GATE NETS}, with NETS the source and drain strips from the left.
# Strips go to channel below, gates to channel above, taps to channel below.
proc row {entries x0 y below above} {
    set x $x0
    foreach entry $entries {
        lassign $entry cell gate nets
        if {$cell eq "tap"} {
            set type $gate
            set xc [expr {$x + 0.17}]
            contact_tap $type [expr {$xc - 0.17}] [expr {$y - 0.75}] [expr {$xc + 0.17}] [expr {$y + 0.75}]
            riser $xc [expr {$y - 0.75}] $nets $below
            set x [expr {$x + 1.2}]
            continue
        }
        lassign $::extent($cell) left bottom right top
        set xc [expr {$x - $left}]
        place $cell $xc $y
        set l $::length($cell)
        set pitch [expr {$l + 0.29}]
        set nf [expr {[llength $nets] - 1}]
        set k 0
        foreach net $nets {
            riser [expr {$xc + ($k - $nf / 2.0) * $pitch}] $y $net $below
            incr k
        }

        # gate pads joined, then up to the gate bus
        set xs {}
        for {set k 0} {$k < $nf} {incr k} {
            lappend xs [expr {$xc + ($k + 0.5 - $nf / 2.0) * $pitch}]
        }
        set ytop [expr {$y + $top}]
        rect metal1 [expr {[lindex $xs 0] - 0.145}] [expr {$ytop - 0.28}] [expr {[lindex $xs end] + 0.145}] [expr {$ytop - 0.05}]
        riser [lindex $xs 0] [expr {$ytop - 0.16}] $gate $above
        set x [expr {$xc + $right + 0.6}]
    }
    return $x
}

# device cells
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set hvt sky130_fd_pr__pfet_01v8_hvt
set plain {guard 0 topc 1 botc 0}
foreach {cell kind sizes} [list \
    out_decap $nfet {w 15 l 4 nf 4} \
    out_n42l15 $nfet {w 0.42 l 0.15 nf 1} \
    out_n42l50 $nfet {w 0.42 l 0.5 nf 1} \
    out_n42l100 $nfet {w 0.42 l 1 nf 1} \
    out_n168l50 $nfet {w 1.68 l 0.5 nf 1} \
    out_n168l200 $nfet {w 1.68 l 2 nf 1} \
    out_n84l50 $nfet {w 0.84 l 0.5 nf 1} \
    out_n84l200 $nfet {w 0.84 l 2 nf 1} \
    out_n50l15 $nfet {w 0.5 l 0.15 nf 1} \
    out_n100l15 $nfet {w 1 l 0.15 nf 1} \
    out_n150l15 $nfet {w 1.5 l 0.15 nf 1} \
    out_head $hvt {w 10 l 0.5 nf 6} \
    out_h84l50 $hvt {w 0.84 l 0.5 nf 1} \
    out_h84l15 $hvt {w 0.84 l 0.15 nf 1} \
    out_h168l50 $hvt {w 1.68 l 0.5 nf 1} \
    out_h200l50 $hvt {w 2 l 0.5 nf 1} \
    out_h800l50 $hvt {w 2 l 0.5 nf 4} \
    out_p84l15 $pfet {w 0.84 l 0.15 nf 1} \
    out_p100l15 $pfet {w 1 l 0.15 nf 1} \
    out_p200l15 $pfet {w 2 l 0.15 nf 1} \
    out_p300l15 $pfet {w 3 l 0.15 nf 1}] {
    device $cell $kind [dict merge $plain $sizes]
    set length($cell) [dict get $sizes l]
}

load flocco_out -silent
select top cell
edit

# spines, left to right
set spines {vss vdd vddl pd ck gck rdy rst_n ckbuf clk ready rst_b near far bias ckbuf_b clkb readyb}
proc spine {net} {
    return [expr {1.0 + 0.8 * [lsearch -exact $::spines $net]}]
}
set x0 [expr {[spine [lindex $spines end]] + 1.5}]

# Channels, bottom to top
# vddl lies lowest in the nfet channel, where the decoupling gates rise to it from below.
set ydecap 9.0
set ytop [channel nsd 18.0 {vddl vss bias refon near senseon far aoin rst_n rst_b ckbuf_b ckbuf clkb clk readyb ready}]
set ynfet [expr {$ytop + 2.2}]
set ytop [channel ngate [expr {$ynfet + 2.0}] {pd vddl rst_b rst_n near far ck ckbuf_b gck clkb rdy readyb}]
set ytop [channel psd [expr {$ytop + 1.5}] {vdd vddl bias near far aoip rst_n rst_b ckbuf_b ckbuf clkb clk readyb ready}]
set ypfet [expr {$ytop + 6.5}]
set ytop [channel pgate [expr {$ypfet + 6.3}] {pd bias near far rst_b rst_n ck ckbuf_b gck clkb rdy readyb}]
set yedge [expr {$ytop + 1.0}]

# Decoupling row
# Three 60 um devices with a substrate tap beside each, their strips down to a vss rail.
set x [expr {$x0 + 0.5}]
rect metal1 [spine vss] 0.5 [expr {$x0 + 3 * 19.8 + 1.5}] 1.2
foreach k {0 1 2} {
    set xt [expr {$x + 0.17}]
    contact_tap psc [expr {$xt - 0.17}] 3.0 [expr {$xt + 0.17}] 13.0
    rect metal1 [expr {$xt - 0.22}] 0.5 [expr {$xt + 0.22}] 3.0
    set xc [expr {$x + 1.0 + 8.73}]
    place out_decap $xc $ydecap
    for {set f 0} {$f <= 4} {incr f} {
        set xs [expr {$xc + ($f - 2) * 4.29}]
        rect metal1 [expr {$xs - 0.115}] 0.5 [expr {$xs + 0.115}] $ydecap
    }
    set ygate [expr {$ydecap + [lindex $extent(out_decap) 3]}]
    rect metal1 [expr {$xc - 1.5 * 4.29 - 0.145}] [expr {$ygate - 0.28}] [expr {$xc + 1.5 * 4.29 + 0.145}] [expr {$ygate - 0.05}]
    riser [expr {$xc - 1.5 * 4.29}] [expr {$ygate - 0.16}] vddl nsd
    riser [expr {$xc + 1.5 * 4.29}] [expr {$ygate - 0.16}] vddl nsd
    set x [expr {$xc + 8.73 + 1.0}]
}
set xtail [expr {$x + 0.17}]
contact_tap psc [expr {$xtail - 0.17}] 3.0 [expr {$xtail + 0.17}] 13.0
rect metal1 [expr {$xtail - 0.22}] 0.5 [expr {$xtail + 0.22}] 3.0
via1 [spine vss] 0.85
via2 [spine vss] 0.85
lappend tie_ys(vss) 0.85

# nfet row: rail clamp, comparator, reset logic, clock buffer, drivers, pull-downs
set nrow [list \
    {tap psc vss} \
    {out_n42l100 pd {vddl vss}} \
    {out_n42l15 pd {near vss}} \
    {out_n42l15 rst_n {near vss}} \
    {out_n168l200 vddl {bias refon}} \
    {out_n168l50 rst_b {refon vss}} \
    {out_n84l200 vddl {near senseon}} \
    {out_n84l50 rst_b {senseon vss}} \
    {out_n42l50 near {far vss}} \
    {tap psc vss} \
    {out_n42l50 pd {rst_n vss}} \
    {out_n42l50 far {rst_n aoin}} \
    {out_n42l50 rst_b {aoin vss}} \
    {out_n42l50 rst_n {rst_b vss}} \
    {out_n42l15 ck {ckbuf_b vss}} \
    {out_n100l15 ckbuf_b {ckbuf vss}} \
    {tap psc vss} \
    {out_n50l15 gck {clkb vss}} \
    {out_n150l15 clkb {clk vss}} \
    {out_n100l15 rst_b {clk vss}} \
    {out_n42l15 rdy {readyb vss}} \
    {out_n100l15 readyb {ready vss}} \
    {out_n100l15 rst_b {ready vss}} \
    {tap psc vss}]
set xend [row $nrow $x0 $ynfet nsd ngate]

# pfet row
# The hvt devices on vdd share one well and one hvt implant, the drivers on vddl have
# their own well to the right.
set prow_vdd [list \
    {tap nsc vdd} \
    {out_head pd {vdd vddl vdd vddl vdd vddl vdd}} \
    {out_h200l50 bias {vdd bias}} \
    {out_h800l50 bias {vddl near vddl near vddl}} \
    {out_h84l50 near {vdd far}} \
    {out_h168l50 pd {vdd aoip}} \
    {out_h168l50 far {aoip rst_n}} \
    {out_h168l50 rst_b {rst_n aoip}} \
    {out_h84l15 rst_n {vdd rst_b}} \
    {tap nsc vdd}]
set prow_vddl [list \
    {tap nsc vddl} \
    {out_p84l15 ck {vddl ckbuf_b}} \
    {out_p200l15 ckbuf_b {ckbuf vddl}} \
    {out_p100l15 gck {clkb vddl}} \
    {out_p300l15 clkb {clk vddl}} \
    {out_p84l15 rdy {vddl readyb}} \
    {out_p200l15 readyb {ready vddl}} \
    {tap nsc vddl}]
set xsplit [row $prow_vdd $x0 $ypfet psd pgate]
rect nwell [expr {$x0 - 0.6}] [expr {$ypfet - 6.0}] [expr {$xsplit - 0.1}] [expr {$ypfet + 5.8}]
set xwell [expr {$xsplit + 1.6}]
set xright [row $prow_vddl [expr {$xwell + 0.6}] $ypfet psd pgate]
rect nwell $xwell [expr {$ypfet - 2.0}] [expr {$xright - 0.1}] [expr {$ypfet + 2.0}]

# buses, each from its spine or its first strip to its last strip
foreach name [lsort -unique $channels] {
    foreach net $members($name) {
        if {![info exists reach($name,$net)]} {
            continue
        }
        set y $bus($name,$net)
        set xs [lsort -real $reach($name,$net)]
        set xa [expr {[lindex $xs 0] - 0.2}]
        if {$net in $spines} {
            set xa [expr {[spine $net] - 0.2}]
            via2 [spine $net] $y
            lappend tie_ys($net) $y
        }
        rect metal2 $xa [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.2}]
    }
}

# spines, and the ports at the top edge
set ports {vdd vss pd ck gck rdy vddl rst_n ckbuf clk ready}
foreach net $spines {
    set x [spine $net]
    set ys [lsort -real $tie_ys($net)]
    set y2 [lindex $ys end]
    if {$net in $ports} {
        set y2 $yedge
    }
    rect metal3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
}
foreach net $ports {
    set x [spine $net]
    pin $net metal3 [expr {$x - 0.2}] [expr {$yedge - 0.3}] [expr {$x + 0.2}] [expr {$yedge + 0.2}]
}

save flocco_out
gds write flocco_out.gds
quit -noprompt
