# FLOCCO pd shaper layout, drawn from the kit's device generators
# Run by make in batch Magic from build/layout/pd; writes flocco_pd.gds there.

source [file join [file dirname [info script]] draw.tcl]

# device cells
set nfet sky130_fd_pr__nfet_01v8
set hvt sky130_fd_pr__pfet_01v8_hvt
set plain {guard 0 topc 1 botc 0}
foreach {cell kind sizes} [list \
    pd_n42l15 $nfet {w 0.42 l 0.15 nf 1} \
    pd_n84l15 $nfet {w 0.84 l 0.15 nf 1} \
    pd_n200l15 $nfet {w 2 l 0.15 nf 1} \
    pd_n42l50 $nfet {w 0.42 l 0.5 nf 1} \
    pd_n42l400 $nfet {w 0.42 l 4 nf 1} \
    pd_n100l100 $nfet {w 1 l 1 nf 1} \
    pd_n450l200 $nfet {w 4.5 l 2 nf 2} \
    pd_h42l15 $hvt {w 0.42 l 0.15 nf 1} \
    pd_h84l15 $hvt {w 0.84 l 0.15 nf 1} \
    pd_h100l15 $hvt {w 1 l 0.15 nf 1} \
    pd_h200l15 $hvt {w 2 l 0.15 nf 1} \
    pd_h84l50 $hvt {w 0.84 l 0.5 nf 1} \
    pd_h42l600 $hvt {w 0.42 l 6 nf 1} \
    pd_h200l200 $hvt {w 2 l 2 nf 1}] {
    device $cell $kind [dict merge $plain $sizes]
    set length($cell) [dict get $sizes l]
}

load flocco_pd -silent
select top cell
edit

# Rows, left to right, with the series stacks in order
# An entry is {tap TYPE NET} or {CELL GATE NETS}, with NETS the strips from the left.
set nrow {
    {tap psc vss}
    {pd_n42l400 pd {a vss}}
    {pd_n100l100 a {vss vss}}
    {pd_n42l15 a {pdf vss}}
    {pd_n42l15 ck {nck vss}}
    {pd_n42l400 nck {ckd vss}}
    {pd_n450l200 ckd {vss vss vss}}
    {tap psc vss}
    {pd_n84l15 ckd {vss set1m2}}
    {pd_n84l15 nck {set1m2 set1m1}}
    {pd_n84l15 pdf {set1m1 set1_b}}
    {pd_n42l15 ready {readyb vss}}
    {pd_n84l15 readyb {vss set2m}}
    {pd_n84l15 pdf {set2m set2_b}}
    {pd_n84l15 accb {vss accm2}}
    {pd_n84l15 set2_b {accm2 accm1}}
    {pd_n84l15 set1_b {accm1 acc}}
    {tap psc vss}
    {pd_n84l15 reset_b {vss accbm}}
    {pd_n84l15 acc {accbm accb}}
    {pd_n84l15 done {vss resetm}}
    {pd_n84l15 a {resetm reset_b}}
    {pd_n42l15 accb {tmr vss}}
    {pd_n42l15 tmr {done_b vss}}
    {pd_n42l50 done_b {done vss}}
    {pd_n200l15 accb {pds vss}}
    {pd_n42l15 accb {vss trackm}}
    {pd_n42l15 pdf {trackm track}}
    {tap psc vss}
}
set prow {
    {tap nsc vdd}
    {pd_h200l15 pd {vdd a}}
    {pd_h84l15 a {pdf vdd}}
    {pd_h84l15 ck {vdd nck}}
    {pd_h84l15 nck {ckd vdd}}
    {pd_h42l15 pdf {vdd set1_b}}
    {pd_h42l15 nck {set1_b vdd}}
    {pd_h42l15 ckd {vdd set1_b}}
    {pd_h84l15 ready {readyb vdd}}
    {pd_h42l15 pdf {vdd set2_b}}
    {pd_h42l15 readyb {set2_b vdd}}
    {pd_h42l15 pdf {vdd track}}
    {pd_h42l15 accb {track vdd}}
    {tap nsc vdd}
    {pd_h84l15 set1_b {vdd acc}}
    {pd_h84l15 set2_b {acc vdd}}
    {pd_h84l15 accb {vdd acc}}
    {pd_h100l15 acc {accb vdd}}
    {pd_h100l15 reset_b {vdd accb}}
    {pd_h42l15 a {reset_b vdd}}
    {pd_h42l15 done {vdd reset_b}}
    {pd_h42l600 accb {tmr vdd}}
    {pd_h200l200 tmr {vdd vdd}}
    {pd_h84l50 tmr {done_b vdd}}
    {pd_h84l15 done_b {vdd done}}
    {pd_h200l15 accb {pds vdd}}
    {pd_h200l15 accb {vdd pds}}
    {tap nsc vdd}
}

# Ports on metal3 spines at the left edge, the other nets that meet two channels on metal3
# jumpers beside their devices
set ports {vss vdd pd ck ready pds track}
proc spine {net} {
    return [expr {1.0 + 0.8 * [lsearch -exact $::ports $net]}]
}
set x0 [expr {[spine [lindex $ports end]] + 1.2}]

# Plan a row: device x, strip and gate x, and the channel of each, without drawing
proc plan {entries x0 below above} {
    set x $x0
    set plan {}
    foreach entry $entries {
        lassign $entry cell gate nets
        if {$cell eq "tap"} {
            set xc [expr {$x + 0.17}]
            lappend plan [list tap $gate $xc]
            lappend ::reach($below,$nets) $xc
            set x [expr {$x + 1.2}]
            continue
        }
        lassign $::extent($cell) left bottom right top
        set xc [expr {$x - $left}]
        set pitch [expr {$::length($cell) + 0.29}]
        set nf [expr {[llength $nets] - 1}]
        set k 0
        foreach net $nets {
            lappend ::reach($below,$net) [expr {$xc + ($k - $nf / 2.0) * $pitch}]
            incr k
        }
        set xs {}
        for {set k 0} {$k < $nf} {incr k} {
            lappend xs [expr {$xc + ($k + 0.5 - $nf / 2.0) * $pitch}]
        }
        lappend ::reach($above,$gate) [lindex $xs 0]
        lappend plan [list $cell $xc $xs]
        set x [expr {$xc + $right + 0.6}]
    }
    return [list $plan $x]
}

lassign [plan $nrow $x0 nsd ngate] nplan nend
lassign [plan $prow $x0 psd pgate] pplan pend
set xend [expr {max($nend, $pend)}]
set channels {nsd ngate psd pgate}

# Jumpers, one a net, on a 0.8 um grid next to the middle of the net's strips and gates
set taken {}
foreach key [lsort [array names reach]] {
    lassign [split $key ,] channel net
    lappend meets($net) $channel
    lappend where($net) {*}$reach($key)
}
foreach net [lsort [array names meets]] {
    if {$net in $ports} {
        set jump($net) [spine $net]
        continue
    }
    if {[llength $meets($net)] < 2} {
        continue
    }
    set xs $where($net)
    set mid [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]
    set slot [expr {round(($mid - $x0) / 0.8)}]
    for {set step 0} {1} {incr step} {
        set found 0
        foreach candidate [list [expr {$slot + $step}] [expr {$slot - $step}]] {
            if {$candidate >= 0 && $candidate ni $taken} {
                set slot $candidate
                set found 1
                break
            }
        }
        if {$found} {
            break
        }
    }
    lappend taken $slot
    set jump($net) [expr {$x0 + 0.4 + 0.8 * $slot}]
}

# Tracks of each channel, packed
foreach channel $channels {
    set spans {}
    foreach key [array names reach $channel,*] {
        set net [lindex [split $key ,] 1]
        set xs $reach($key)
        if {[info exists jump($net)]} {
            lappend xs $jump($net)
        }
        dict set spans $net [list [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]]
    }
    set track($channel) [pack_tracks $spans]
    set span($channel) $spans
    set count($channel) [expr {[tcl::mathfunc::max -1 {*}[dict values $track($channel)]] + 1}]
}

# Heights, bottom to top
proc row_extent {plan} {
    set low 0
    set high 0
    foreach item $plan {
        lassign $item cell
        if {$cell eq "tap"} {
            set low [expr {min($low, -0.75)}]
            set high [expr {max($high, 0.75)}]
            continue
        }
        lassign $::extent($cell) left bottom right top
        set low [expr {min($low, $bottom)}]
        set high [expr {max($high, $top)}]
    }
    return [list $low $high]
}
lassign [row_extent $nplan] nlow nhigh
lassign [row_extent $pplan] plow phigh
set base(nsd) 1.5
set ynfet [expr {$base(nsd) + 0.9 * ($count(nsd) - 1) + 0.8 - $nlow}]
set base(ngate) [expr {$ynfet + $nhigh + 0.8}]
set base(psd) [expr {$base(ngate) + 0.9 * $count(ngate) + 0.6}]
set ypfet [expr {$base(psd) + 0.9 * ($count(psd) - 1) + 1.2 - $plow}]
set base(pgate) [expr {$ypfet + $phigh + 0.8}]
set yedge [expr {$base(pgate) + 0.9 * ($count(pgate) - 1) + 1.0}]
proc bus_y {channel net} {
    return [expr {$::base($channel) + 0.9 * [dict get $::track($channel) $net]}]
}

# metal1 riser from y to the net's track, with its via
proc riser {x y net channel} {
    set ybus [bus_y $channel $net]
    rect metal1 [expr {$x - 0.115}] [expr {min($y, $ybus - 0.2)}] [expr {$x + 0.115}] [expr {max($y, $ybus + 0.2)}]
    via1 $x $ybus
}

# Draw a row
proc draw {plan entries y below above} {
    foreach item $plan entry $entries {
        lassign $entry cell gate nets
        if {$cell eq "tap"} {
            set xc [lindex $item 2]
            contact_tap $gate [expr {$xc - 0.17}] [expr {$y - 0.75}] [expr {$xc + 0.17}] [expr {$y + 0.75}]
            riser $xc [expr {$y - 0.75}] $nets $below
            continue
        }
        lassign $item cell xc xs
        lassign $::extent($cell) left bottom right top
        place $cell $xc $y
        set pitch [expr {$::length($cell) + 0.29}]
        set nf [llength $xs]
        set k 0
        foreach net $nets {
            riser [expr {$xc + ($k - $nf / 2.0) * $pitch}] $y $net $below
            incr k
        }

        # gate pads joined, then up to the gate track
        set ytop [expr {$y + $top}]
        rect metal1 [expr {[lindex $xs 0] - 0.145}] [expr {$ytop - 0.28}] [expr {[lindex $xs end] + 0.145}] [expr {$ytop - 0.05}]
        riser [lindex $xs 0] [expr {$ytop - 0.16}] $gate $above
    }
}
draw $nplan $nrow $ynfet nsd ngate
draw $pplan $prow $ypfet psd pgate
rect nwell [expr {$x0 - 0.6}] [expr {$ypfet + $plow - 0.4}] [expr {$pend - 0.1}] [expr {$ypfet + $phigh + 0.4}]

# Buses, and a via2 where a jumper or spine meets one
foreach channel $channels {
    dict for {net range} $span($channel) {
        set y [bus_y $channel $net]
        lassign $range x1 x2
        rect metal2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        if {[info exists jump($net)]} {
            via2 $jump($net) $y
            lappend level($net) $y
        }
    }
}

# Jumpers and spines, the spines up to the ports at the top edge
foreach net [array names jump] {
    set ys [lsort -real $level($net)]
    set y2 [lindex $ys end]
    if {$net in $ports} {
        set y2 $yedge
    }
    vline metal3 $jump($net) [expr {[lindex $ys 0] - 0.2}] [expr {$y2 + 0.2}]
}
foreach net $ports {
    set x [spine $net]
    pin $net metal3 [expr {$x - 0.2}] [expr {$yedge - 0.3}] [expr {$x + 0.2}] [expr {$yedge + 0.2}]
}

puts "flocco_pd: [format %.2f $xend] by [format %.2f [expr {$yedge + 0.2}]] um"
save flocco_pd
gds write flocco_pd.gds
quit -noprompt
