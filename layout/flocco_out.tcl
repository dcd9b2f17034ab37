# FLOCCO output stage layout, drawn from the kit's device generators
# Run by make in batch Magic from build/layout; writes flocco_out.gds there.

# drawing helpers, shared by every layout script
source [file join [file dirname [info script]] draw.tcl]

# metal1 riser from y to a channel's bus, with its via
# A wide bus takes a column of four via1 cuts, because the supply current of the row
# flows through these risers.
proc riser {x y net channel} {
    set ybus $::bus($channel,$net)
    set half [expr {$::width($channel,$net) / 2}]
    rect metal1 [expr {$x - 0.115}] [expr {min($y, $ybus - 0.2)}] [expr {$x + 0.115}] [expr {max($y, $ybus + 0.2)}]
    if {$half > 0.2} {
        rect metal1 [expr {$x - 0.16}] [expr {$ybus - 0.7}] [expr {$x + 0.16}] [expr {$ybus + 0.7}]
        via_array via1 $x $ybus 1 4
    } else {
        via1 $x $ybus
    }
    lappend ::reach($channel,$net) $x
}

# Channel of metal2 buses, one a net, from y0 going up. A net that is a port or meets more
# than one channel gets a metal3 spine at the left edge. Nets in wide get a bus of that
# width, the rest 0.4 um, all 0.5 um apart.
proc channel {name y0 nets {wide {}}} {
    set y [expr {$y0 - 0.2}]
    foreach net $nets {
        set w 0.4
        if {[dict exists $wide $net]} {
            set w [dict get $wide $net]
        }
        set ::width($name,$net) $w
        set ::bus($name,$net) [expr {$y + $w / 2}]
        lappend ::channels $name
        lappend ::members($name) $net
        set y [expr {$y + $w + 0.5}]
    }
    return [expr {$y - 0.7}]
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
# vss runs between pd and ck to shield pd from the ck edges. The vddl and vdd spines are
# 0.8 um wide and grow to the left, so the signal spines keep their places.
set spines {vddl vdd pd vss ck gck rdy rst_n ckbuf clk ready rst_b near far bias ckbuf_b clkb readyb}
array set spine_at {vddl 0.6 vdd 1.7}
proc spine {net} {
    if {[info exists ::spine_at($net)]} {
        return $::spine_at($net)
    }
    return [expr {1.0 + 0.8 * [lsearch -exact $::spines $net]}]
}
proc spine_half {net} {
    return [expr {[info exists ::spine_at($net)] ? 0.4 : 0.2}]
}
set x0 [expr {[spine [lindex $spines end]] + 1.5}]

# Decoupling row and channels, bottom to top
# The decoupling lies at the foot of the cell, right under the vddl strap that joins the
# header to the drivers, so its edge current does not cross the cell. The pfet row sits
# on the strap and the nfet row above it, which keeps the spines of ck, gck and rdy (ports
# that end on small gates) short enough for the metal3 antenna ratio.
set yrail 0.5
set ydecap [expr {$yrail + 1.6 + 0.1 - [lindex $extent(out_decap) 1]}]
set ygate [expr {$ydecap + [lindex $extent(out_decap) 3]}]
set ytop [channel psd [expr {$ygate + 0.5}] {vddl vdd bias near far aoip rst_n rst_b ckbuf_b ckbuf clkb clk readyb ready} {vddl 1.6 vdd 1.6}]
set ypfet [expr {$ytop + 6.5}]
set ytop [channel pgate [expr {$ypfet + 6.3}] {pd bias near far rst_b rst_n ck ckbuf_b gck clkb rdy readyb}]
set ytop [channel nsd [expr {$ytop + 1.5}] {vss vddl bias refon near senseon far aoin rst_n rst_b ckbuf_b ckbuf clkb clk readyb ready} {vss 1.6}]
set ynfet [expr {$ytop + 2.2}]
set ytop [channel ngate [expr {$ynfet + 2.0}] {pd vddl rst_b rst_n near far ck ckbuf_b gck clkb rdy readyb}]
set yedge [expr {$ytop + 1.0}]

# Decoupling row
# Three 60 um devices with a substrate tap beside each, their strips down to a vss rail and
# their gates up into the vddl strap.
set yhigh [expr {$yrail + 1.6}]
set ystrap $bus(psd,vddl)
set x [expr {$x0 + 0.5}]
rect metal1 [expr {[spine vss] - 0.2}] $yrail [expr {$x0 + 3 * 19.8 + 1.5}] $yhigh
foreach k {0 1 2} {
    set xt [expr {$x + 0.17}]
    contact_tap psc [expr {$xt - 0.17}] [expr {$ydecap - 6.0}] [expr {$xt + 0.17}] [expr {$ydecap + 4.0}]
    rect metal1 [expr {$xt - 0.22}] $yhigh [expr {$xt + 0.22}] [expr {$ydecap - 6.0}]
    set xc [expr {$x + 1.0 + 8.73}]
    place out_decap $xc $ydecap
    for {set f 0} {$f <= 4} {incr f} {
        set xs [expr {$xc + ($f - 2) * 4.29}]
        rect metal1 [expr {$xs - 0.115}] $yrail [expr {$xs + 0.115}] $ydecap
    }
    rect metal1 [expr {$xc - 1.5 * 4.29 - 0.145}] [expr {$ygate - 0.28}] [expr {$xc + 1.5 * 4.29 + 0.145}] [expr {$ygate - 0.05}]
    for {set f 0} {$f < 4} {incr f} {
        lappend decap_gates [expr {$xc + ($f - 1.5) * 4.29}]
    }
    set x [expr {$xc + 8.73 + 1.0}]
}
set xtail [expr {$x + 0.17}]
contact_tap psc [expr {$xtail - 0.17}] [expr {$ydecap - 6.0}] [expr {$xtail + 0.17}] [expr {$ydecap + 4.0}]
rect metal1 [expr {$xtail - 0.22}] $yhigh [expr {$xtail + 0.22}] [expr {$ydecap - 6.0}]

# rail to the vss spine, through a metal2 pad beside it
set yr [expr {$yrail + 0.8}]
rect metal2 [expr {[spine vss] - 0.2}] $yrail [expr {[spine vss] + 0.85}] $yhigh
via_array via2 [spine vss] $yr 1 4
via_array via1 [expr {[spine vss] + 0.6}] $yr 1 4
lappend tie_ys(vss) [expr {$yr - 0.6}] [expr {$yr + 0.6}]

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

# decoupling gates up into the strap
# A pad that would land beside a pfet's vddl riser takes that riser in, to keep metal1 spacing.
set risers $reach(psd,vddl)
foreach xg $decap_gates {
    set xa [expr {$xg - 0.32}]
    set xb [expr {$xg + 0.32}]
    foreach xr $risers {
        if {abs($xr - $xg) < 1.0} {
            set xa [expr {min($xa, $xr - 0.16)}]
            set xb [expr {max($xb, $xr + 0.16)}]
        }
    }
    rect metal1 $xa [expr {$ygate - 0.28}] $xb [expr {$ystrap + 0.7}]
    via_array via1 $xg $ystrap 2 4
    lappend reach(psd,vddl) $xg
}

# buses, each from its spine or its first strip to its last strip
# ck and rdy each end on a single small gate, so each bus climbs to metal3 just before
# its gate and comes back down onto a short stub, to keep the metal2 antenna off the gate.
set jumped {ck rdy}
foreach name [lsort -unique $channels] {
    foreach net $members($name) {
        if {![info exists reach($name,$net)]} {
            continue
        }
        set y $bus($name,$net)
        set half [expr {$width($name,$net) / 2}]
        set xs [lsort -real $reach($name,$net)]
        set xa [expr {[lindex $xs 0] - 0.2}]
        set xb [expr {[lindex $xs end] + 0.2 + ($half > 0.2 ? 0.3 : 0)}]
        if {$net in $spines} {
            set xa [expr {[spine $net] - [spine_half $net]}]
            if {$half > 0.2} {
                via_array via2 [spine $net] $y [expr {[spine_half $net] > 0.2 ? 2 : 1}] 4
                lappend tie_ys($net) [expr {$y - 0.6}] [expr {$y + 0.6}]
            } else {
                via2 [spine $net] $y
                lappend tie_ys($net) $y
            }
        }
        if {$name eq "ngate" && $net in $jumped} {
            set xg [lindex $xs end]
            set xb [expr {$xg - 0.6}]
            via2 [expr {$xg - 0.8}] $y
            rect metal3 [expr {$xg - 1.0}] [expr {$y - 0.2}] [expr {$xg + 0.8}] [expr {$y + 0.2}]
            via2 [expr {$xg + 0.6}] $y
            rect metal2 [expr {$xg - 0.2}] [expr {$y - 0.2}] [expr {$xg + 0.8}] [expr {$y + 0.2}]
        }
        rect metal2 $xa [expr {$y - $half}] $xb [expr {$y + $half}]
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
    set half [spine_half $net]
    rect metal3 [expr {$x - $half}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + $half}] [expr {$y2 + 0.2}]
}
foreach net $ports {
    set x [spine $net]
    set half [spine_half $net]
    pin $net metal3 [expr {$x - $half}] [expr {$yedge - 0.3}] [expr {$x + $half}] [expr {$yedge + 0.2}]
}

save flocco_out
gds write flocco_out.gds
quit -noprompt
