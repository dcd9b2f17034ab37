# FLOCCO oscillator core layout, drawn from the kit's device generators
# Run by make in batch Magic from build/layout; writes flocco_core.gds there.

# drawing helpers, shared by every layout script
source [file join [file dirname [info script]] draw.tcl]

# Every net that leaves its block has a metal3 spine on the left of the core, and
# its metal2 buses run from the spine to their last device.
set spines {ck pd pd_b ictl diode vbc repfeed repdiode vdd vss join helpgate timer hold charge charge_b track}
proc spine {net} {
    switch -- $net {
        ck { return $::ck_spine }
        track { return $::track_spine }
    }
    return [expr {1.0 + [lsearch -exact $::spines $net]}]
}

# ck sits 1.4 um from pd, so that a vss shield fits between them
set ck_spine 0.6
set shield_spine 1.3

# track rises beside vss, clear of the top level's other risers. The join spine far below
# shares its x.
set track_spine 11.0

# A tie of four via2 cuts has a pad wider than a spine, so two such ties on neighbouring
# spines need 1.1 um between their buses.
proc tie {net y {cuts 1}} {
    if {$cuts == 4} {
        via_pad via2 [spine $net] $y 2 2
    } else {
        via2 [spine $net] $y
    }
    lappend ::spine_ys($net) $y
}

# Channel of buses, one a net, from y0 going down. Devices land on a bus through
# strip or drop, and finish draws each bus between its outermost landings. The buses
# named in heavy carry the mirror's or the bias current and get four cuts at their spine.
proc channel {name y0 nets {pitch 0.9} {layer metal2} {heavy {}}} {
    set k 0
    foreach net $nets {
        set ::busy($name,$net) [expr {$y0 - $pitch * $k}]
        set ::landings($name,$net) {}
        incr k
    }
    set ::buslayer($name) $layer
    set ::channels($name) $nets
    set ::heavy($name) $heavy
}

proc land {chan net x} {
    lappend ::landings($chan,$net) $x
    return $::busy($chan,$net)
}

proc finish {chan} {
    set layer $::buslayer($chan)
    foreach net $::channels($chan) {
        set xs [lsort -real $::landings($chan,$net)]
        if {![llength $xs]} continue
        set y $::busy($chan,$net)
        set x1 [expr {[lindex $xs 0] - 0.2}]
        set x2 [expr {[lindex $xs end] + 0.2}]
        set cuts [expr {$net in $::heavy($chan) ? 4 : 1}]
        if {$net in $::spines} {
            # metal3 buses turn to metal2 at their left end to pass the other spines
            if {$layer eq "metal3"} {
                if {$cuts == 4} {
                    via_pad via2 [lindex $xs 0] $y 2 2
                } else {
                    via2 [lindex $xs 0] $y
                }
                hline metal2 $y [expr {[spine $net] - 0.2}] $x1
            } else {
                set x1 [expr {[spine $net] - 0.2}]
            }
            tie $net $y $cuts
        }
        if {[info exists ::buswidth($chan,$net)]} {
            hline $layer $y $x1 $x2 $::buswidth($chan,$net)
        } else {
            hline $layer $y $x1 $x2
        }
    }
}

# metal1 source or drain strip to its metal2 bus, above or below the device
# A strip of a device that carries the mirror's or the bias current lands through four cuts.
proc strip {x y net chan {cuts 1}} {
    set ybus [land $chan $net $x]
    rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$ybus + ($ybus < $y ? -0.2 : 0.2)}]
    if {$cuts == 4} {
        via_pad via1 $x $ybus 2 2
    } else {
        via1 $x $ybus
    }
}

# metal2 drop from a strip past the gate pads to its metal3 bus, four cuts of each via
# The via1 cuts stand in one column on the strip, and the metal over them and the drop
# keep to the cuts' width, so that as little as possible lies over the gates (vbc).
proc drop {x y net chan} {
    set ybus [land $chan $net $x]
    set width [via_span via1 1]
    set half [expr {[via_span via1 4] / 2 + 0.06}]
    foreach metal {metal1 metal2} {
        vline $metal $x [expr {$y - $half}] [expr {$y + $half}] $width
    }
    via_array via1 $x $y 1 4
    vline metal2 $x $ybus $y $width
    via_pad via2 $x $ybus 2 2
}

# gate pads joined, then up to the gate bus
proc gates {xs top net chan} {
    set y1 [expr {$top - 0.25}]
    set y2 [expr {$top - 0.07}]
    rect metal1 [expr {[lindex $xs 0] - 0.115}] $y1 [expr {[lindex $xs end] + 0.115}] $y2
    if {$chan ne ""} {
        set x [lindex $xs 0]
        set ybus [land $chan $net $x]
        rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] [expr {$ybus + 0.2}]
        via1 $x $ybus
    }
}

# Place a generator cell at x y and wire it. nets lists the strips from left to right,
# and the gates of a multi-finger device are joined.
proc transistor {cell x y l nets gate lower upper {cuts 1}} {
    place $cell $x $y
    set pitch [expr {$l + 0.29}]
    set nf [expr {[llength $nets] - 1}]
    set k 0
    foreach net $nets {
        strip [expr {$x + ($k - $nf / 2.0) * $pitch}] $y $net $lower $cuts
        incr k
    }
    set xs {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend xs [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
    }
    gates $xs [expr {$y + $::top($cell)}] $gate $upper
}

proc ring_stage_cell {} {
    set width 8.0
    set height 9.8

    # devices
    device stg_reset sky130_fd_pr__nfet_01v8 {w 4 l 0.15 nf 1 guard 0 topc 0 botc 1}
    device stg_tripn sky130_fd_pr__nfet_01v8 {w 4 l 0.15 nf 1 guard 0 topc 1 botc 0}
    device stg_tripp sky130_fd_pr__pfet_01v8_lvt {w 0.42 l 0.5 nf 1 guard 0 topc 0 botc 1}
    device stg_outn sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1 guard 0 topc 1 botc 0}
    device stg_outp sky130_fd_pr__pfet_01v8 {w 2 l 0.2 nf 1 guard 0 topc 0 botc 1}

    load ring_stage -silent
    select top cell
    edit

    # The trip pull-down is drawn as two fingers of w 4 so that the nfet row
    # keeps one height. LVS merges them into the schematic's w 8.
    place stg_reset 1.2 3.445
    place stg_tripn 2.6 3.755
    place stg_tripn 3.9 3.755
    place stg_outn 5.6 2.255
    place stg_tripp 3.25 6.9
    place stg_outp 5.6 7.52

    # rails and taps
    rect metal1 0 0 $width 0.48
    tap psc 0.3 0.12 [expr {$width - 0.3}] 0.36
    rect nwell 0 6.3 $width $height
    rect metal1 0 [expr {$height - 0.48}] $width $height
    tap nsc 0.3 [expr {$height - 0.42}] [expr {$width - 0.3}] [expr {$height - 0.2}]

    # sources to vss
    rect metal1 0.6 1.6 1.095 1.9
    rect metal1 0.6 0.3 0.83 1.9
    rect metal1 2.265 0.3 2.495 1.6
    rect metal1 4.005 0.3 4.235 1.6
    rect metal1 5.265 0.3 5.495 1.6

    # sources to vdd
    rect metal1 2.74 7.29 2.97 [expr {$height - 0.2}]
    rect metal1 5.24 8.7 5.47 [expr {$height - 0.2}]

    # rst
    rect metal1 1.03 0.66 1.37 1.44
    boxvia1 1.03 0.66 1.37 1.0

    # n: reset drain, trip gates, pin
    rect metal1 1.305 5.6 1.535 5.99
    rect metal1 1.305 5.76 4.045 5.99
    rect metal1 3.0 5.99 3.5 6.435
    rect metal1 1.305 5.99 1.535 8.7
    via_pad via1 1.42 8.75 2 2

    # sense: trip drains to the output gates
    rect metal1 2.705 3.2 3.795 3.6
    boxvia1 3.08 3.23 3.42 3.57
    boxvia1 3.53 6.95 3.87 7.29
    rect metal2 3.08 3.23 3.42 7.29
    rect metal2 3.08 6.92 3.87 7.32
    rect metal2 3.08 4.5 5.77 4.84
    rect metal1 5.455 2.76 5.745 6.495
    boxvia1 5.43 4.5 5.77 4.84

    # out
    rect metal1 5.705 1.9 6.6 2.24
    boxvia1 6.26 1.9 6.6 2.24
    rect metal1 5.73 7.0 6.6 7.34
    boxvia1 6.26 7.0 6.6 7.34
    rect metal2 6.26 0.63 6.6 7.34

    # pins
    pin vss metal1 0 0 $width 0.48
    pin vdd metal1 0 [expr {$height - 0.48}] $width $height
    pin rst metal2 1.0 0 1.4 1.03
    pin out metal2 6.23 0 6.63 1.03
    pin n metal2 1.22 8.67 1.62 $height

    save ring_stage
}

# device cells
set pfet sky130_fd_pr__pfet_01v8
set nfet sky130_fd_pr__nfet_01v8
set plain {guard 0 topc 1 botc 0}
set flipped {guard 0 topc 0 botc 1}
foreach {cell kind sizes} [list \
    core_mirror $pfet {w 5 l 1 nf 2} \
    core_cascode $pfet [dict merge $flipped {w 2.5 l 0.5 nf 2}] \
    core_cascode_dummy $pfet [dict merge $flipped {w 2.5 l 0.5 nf 1}] \
    core_replica $pfet {w 2 l 1 nf 2} \
    core_pswitch $pfet {w 1 l 0.5 nf 1} \
    core_pclamp $pfet [dict merge $flipped {w 1 l 0.5 nf 1}] \
    core_park $pfet {w 2 l 1 nf 1} \
    core_pinv $pfet {w 2 l 0.5 nf 1} \
    core_series $nfet {w 5 l 0.5 nf 2} \
    core_cut $nfet {w 4 l 0.5 nf 1} \
    core_sinkdiode $nfet {w 4 l 1 nf 1} \
    core_sink $nfet {w 4 l 1 nf 4} \
    core_nswitch $nfet {w 1 l 0.5 nf 1} \
    core_ninv $nfet {w 1 l 0.15 nf 1} \
    wake_helper ${pfet}_hvt {w 7.5 l 1 nf 8} \
    wake_charge $pfet {w 0.42 l 3 nf 1} \
    wake_cap $pfet {w 2 l 2 nf 1} \
    wake_pweak $pfet {w 0.42 l 0.5 nf 1} \
    wake_pgate $pfet {w 2 l 0.5 nf 1} \
    wake_nlong $nfet {w 0.42 l 0.5 nf 1} \
    wake_nweak $nfet {w 0.42 l 0.15 nf 1} \
    wake_ngate $nfet {w 2 l 0.15 nf 1} \
    track_ngate $nfet [dict merge $flipped {w 2 l 0.15 nf 1}] \
    track_pgate $pfet [dict merge $flipped {w 2 l 0.5 nf 1}] \
    track_ninv $nfet {w 1 l 0.15 nf 1} \
    track_pinv $pfet {w 1 l 0.5 nf 1}] {
    device $cell $kind [dict merge $plain $sizes]
    select top cell
    set ::top($cell) [expr {[lindex [box values] 3] * 0.005}]
    set ::bottom($cell) [expr {[lindex [box values] 1] * 0.005}]
}
set unit 7.2
set half [expr {$unit / 2}]
device mim_unit sky130_fd_pr__cap_mim_m3_1 [list w $unit l $unit]
ring_stage_cell

load flocco_core -silent
select top cell
edit

# Mirror row
# Input device (I), stage sources (1 2 3) and replica feed (R), 10/1 pairs, interdigitated
# about the replica feed so that every device's centroid is the row's centre.
set pattern {I 1 2 3 3 2 1 I R I 1 2 3 3 2 1 I}
array set mirror_drain {I inmid 1 src1 2 src2 3 src3 R repfeed}
set x0 22.0
set pitch 3.4
set mirror_end [expr {$x0 + $pitch * 18}]
set buswidth(mid,vdd) 0.8
channel mid -3.6 {vdd repfeed inmid src1 src2 src3} 0.9 metal2 {vdd repfeed}
set k 1
foreach unit $pattern {
    set x [expr {$x0 + $pitch * $k}]
    transistor core_mirror $x 0 1 [list vdd $mirror_drain($unit) vdd] vbp mid "" 4
    incr k
}

# dummies, whole pairs at the unit pitch so that the end units see the same gap
foreach x [list $x0 $mirror_end] {
    place core_mirror $x 0
    foreach dx {-1.29 0 1.29} {
        strip [expr {$x + $dx}] 0 vdd mid 4
    }
    rect metal1 [expr {$x - 1.405}] 2.2 [expr {$x + 1.405}] 2.755
}

# gate strap
rect metal1 [expr {$x0 + $pitch - 1.125}] 2.525 [expr {$x0 + $pitch * 17 + 1.125}] 2.755
rect via1 [expr {$x0 + $pitch - 0.2}] 2.525 [expr {$x0 + $pitch + 0.2}] 2.925

# Track and hold switch
# vbp floats on the mirror's gates while track is low, so the switch sits by the strap,
# drawn upside down: its strips rise to the vbp link and the diode bus, and its gates face
# the track line and the track_b bus below, so that nothing switching comes near vbp but
# its own gates. The inverter that makes track_b hangs from the track line.
channel switch 2.725 {vbp diode} 0.8
channel inverter [expr {$::busy(mid,vdd) + 1.5}] {track_b vss} 0.7
set ytrack -0.5
set xpgate [expr {$x0 - 2.8}]
set xngate [expr {$xpgate - 1.45}]
set xptap [expr {$xngate - 1.1}]
set xninv [expr {$xptap - 1.1}]
set xpinv [expr {$xninv - 1.45}]
set xntap [expr {$xpinv - 1.2}]

# switch, the nfet's gate on the track line
set yswitch [expr {$ytrack - $::bottom(track_ngate) - 0.16}]
foreach {cell x l} [list track_ngate $xngate 0.15 track_pgate $xpgate 0.5] {
    place $cell $x $yswitch
    set dx [expr {($l + 0.29) / 2}]
    strip [expr {$x - $dx}] $yswitch diode switch
    strip [expr {$x + $dx}] $yswitch vbp switch
}
land switch vbp [expr {$x0 + $pitch}]
rect nwell [expr {$xpgate - 0.72}] [expr {$yswitch + $::bottom(track_pgate)}] [expr {$x0 - 1.8}] 4.3

# track_b up to the pfet's gate
set ybus [land inverter track_b $xpgate]
rect metal1 [expr {$xpgate - 0.115}] [expr {$ybus - 0.2}] [expr {$xpgate + 0.115}] [expr {$yswitch + $::bottom(track_pgate) + 0.25}]
via1 $xpgate $ybus

# inverter, gates on the track line
set yninv [expr {$ytrack - $::top(track_ninv) + 0.16}]
transistor track_ninv $xninv $yninv 0.15 {track_b vss} track inverter ""
set ypinv [expr {$ytrack - $::top(track_pinv) + 0.16}]
set dx [expr {(0.5 + 0.29) / 2}]
place track_pinv $xpinv $ypinv
strip [expr {$xpinv - $dx}] $ypinv vdd mid
strip [expr {$xpinv + $dx}] $ypinv track_b inverter
gates [list $xpinv] [expr {$ypinv + $::top(track_pinv)}] track ""

# track line from the spine
hline metal1 $ytrack [spine track] $xngate 0.23
via1 [spine track] $ytrack
tie track $ytrack

# taps, and the inverter pfet's own well
set ytap [expr {$ytrack - 0.85}]
foreach {kind x net chan} [list psc $xptap vss inverter nsc $xntap vdd mid] {
    tap $kind [expr {$x - 0.25}] [expr {$ytap - 0.4}] [expr {$x + 0.25}] [expr {$ytap + 0.4}]
    strip $x $ytap $net $chan
}
rect nwell [expr {$xntap - 0.55}] [expr {min($ypinv + $::bottom(track_pinv), $ytap - 0.6)}] \
    [expr {$xpinv + 0.72}] [expr {max($ypinv + $::top(track_pinv), $ytap + 0.6)}]
finish switch
finish inverter

# well tap to the vdd spine
tap nsc [expr {$x0 - 0.8}] 3.4 [expr {$mirror_end - 1.2}] 3.9
rect metal1 [expr {[spine vdd] - 0.2}] 3.4 [expr {$x0 - 0.8}] 3.9
via1 [spine vdd] 3.65
tie vdd 3.65

# Cascode row
# Input cascode (I) and stage cascodes (1 2 3), 5/0.5 pairs under their own mirror
# pairs, so that each source strip rises straight to the bus of the drain above it.
# The gates are contacted below the row, and the drains pass them on metal2 to the
# node channel.
# 0.1 um lower than the channel alone needs, for metal1 spacing under the joined pads of src3
set yc -10.1
set cascode_pattern {I 1 2 3 3 2 1 I - I 1 2 3 3 2 1 I}
array set cascode_source {I inmid 1 src1 2 src2 3 src3}
array set cascode_drain {I diode 1 n1 2 n2 3 n3}
set node_pitch 1.5
channel node -12.6 {vdd diode vdd2 n1 vdd3 n2 vdd4 n3 vdd5} $node_pitch metal3 {diode}
set k 1
foreach unit $cascode_pattern {
    set x [expr {$x0 + $pitch * $k}]
    incr k
    if {$unit eq "-"} {
        set xhole $x
        continue
    }
    place core_cascode $x $yc
    strip [expr {$x - 0.79}] $yc $cascode_source($unit) mid 4
    strip [expr {$x + 0.79}] $yc $cascode_source($unit) mid 4
    drop $x [expr {$yc - 0.35}] $cascode_drain($unit) node

    # The pads of both source strips and of the drain above lie closer than the metal
    # spacing on their common bus, so they are joined.
    set ysource $::busy(mid,$cascode_source($unit))
    foreach metal {metal1 metal2} {
        rect $metal [expr {$x - 1.13}] [expr {$ysource - 0.34}] [expr {$x + 1.13}] [expr {$ysource + 0.34}]
    }
}

# The gate bar breaks at the dummy in the replica's place and is bridged on metal2.
set ybar [expr {$yc - 1.39}]
set xbreak1 [expr {$xhole - 1.85}]
set xbreak2 [expr {$xhole + 1.85}]
rect metal1 [expr {$x0 + 1.4}] [expr {$ybar - 0.115}] [expr {$xbreak1 + 0.17}] [expr {$ybar + 0.115}]
rect metal1 [expr {$xbreak2 - 0.17}] [expr {$ybar - 0.115}] [expr {$x0 + $pitch * 17 + 0.625}] [expr {$ybar + 0.115}]
via1 $xbreak1 $ybar
via1 $xbreak2 $ybar
hline metal2 $ybar [expr {$xbreak1 - 0.2}] [expr {$xbreak2 + 0.2}]
via1 [expr {$x0 + 1.65}] $ybar
rect metal2 [expr {[spine vbc] - 0.2}] [expr {$ybar - 0.2}] [expr {$x0 + 1.85}] [expr {$ybar + 0.2}]
tie vbc $ybar

# dummy cascode in the replica's place, all of it on vdd through the replica feed's left strip
place core_cascode $xhole $yc
rect metal1 [expr {$xhole - 1.405}] [expr {$yc - 1.505}] [expr {$xhole + 1.02}] [expr {$yc + 1.43}]
rect metal1 [expr {$xhole - 1.405}] [expr {$yc + 1.43}] [expr {$xhole - 1.175}] [expr {$::busy(mid,vdd) - 0.2}]

# dummies, gates tied to their strips, which rise to vdd beside the mirror dummies
foreach x [list $x0 $mirror_end] {
    place core_cascode_dummy $x $yc
    rect metal1 [expr {$x - 0.51}] [expr {$yc - 1.505}] [expr {$x + 0.51}] [expr {$yc - 1.0}]
    rect metal1 [expr {$x - 0.76}] [expr {$yc + 1.0}] [expr {$x + 0.76}] [expr {$::busy(mid,vdd) + 0.2}]
}
rect nwell [expr {$x0 - 1.8}] [expr {$yc - 2.0}] [expr {$mirror_end + 1.8}] 4.3

# The node channel is on metal3 with vdd between every pair of buses, so that
# each ring node has the same quiet neighbours and none runs beside diode.
foreach net {vdd vdd2 vdd3 vdd4 vdd5} {
    set y $::busy(node,$net)
    hline metal3 $y [expr {$x0 - 0.6}] [expr {$mirror_end + 0.2}]
    via2 [expr {$x0 - 0.4}] $y
    hline metal2 $y [expr {[spine vdd] - 0.2}] [expr {$x0 - 0.2}]
    tie vdd $y
}
finish mid
finish node

# MIM array
# One column of four units a stage, under its node bus, with the stage cell at its
# foot. The columns are ordered n3 n2 n1 from the left, so that each column lies
# within the span of its own node bus. The bottom plates share one metal3 plane,
# and a vss metal4 strip runs beside every column's top plates.
set column_pitch 12.0
set xcolumn(n3) 50.6
set xcolumn(n2) [expr {$xcolumn(n3) + $column_pitch}]
set xcolumn(n1) [expr {$xcolumn(n3) + 2 * $column_pitch}]
set unit_pitch 8.8
set ytop_unit [expr {$::busy(node,vdd5) - 6.9}]
set units {}
for {set row 0} {$row < 4} {incr row} {
    lappend units [expr {$ytop_unit - $row * $unit_pitch}]
}
set yplane_top [expr {$ytop_unit + $half + 0.2}]
set yplane_bottom [expr {[lindex $units end] - $half - 0.2}]
set xplane_left [expr {$xcolumn(n3) - 5.6}]
set xplane_right [expr {$xcolumn(n1) + $half + 0.93}]
rect metal3 $xplane_left $yplane_bottom $xplane_right $yplane_top

foreach node {n3 n2 n1} {
    set xc $xcolumn($node)
    foreach y $units {
        place mim_unit $xc $y
    }
    rect metal4 [expr {$xc + $half + 0.43}] [expr {$yplane_bottom + 0.06}] [expr {$xc + $half + 0.91}] [expr {$yplane_top - 0.06}]
}
set xshield [expr {$xcolumn(n3) - 5.15}]
rect metal4 [expr {$xshield - 0.25}] [expr {$yplane_bottom + 0.06}] [expr {$xshield + 0.25}] [expr {$yplane_top - 0.06}]
foreach y $units {
    via3 $xshield $y
}

# Stage row
# Each stage cell sits at the foot of its column. One metal4 strap a node runs from
# its bus through the column's top plates down to the cell's node pin.
set ystage [expr {[lindex $units end] - 14.9}]
set xstage_left 43.6
set xstage_right [expr {$xcolumn(n1) + 4.0}]
foreach node {n1 n2 n3} stage {1 2 3} {
    set x [expr {$xcolumn($node) - 4.0}]
    place ring_stage $x $ystage
    set xn [expr {$x + 1.42}]

    # The reset pulse leaves the MIM plates through this stack, which keeps 1.4 um from
    # the bottom plates for capm.2b.
    set ypin [expr {$ystage + 9.35}]
    via_pad via2 $xn $ypin 2 2
    via_pad via3 $xn $ypin 2 2
    via_pad via3 $xn $::busy(node,$node) 2 2
    rect metal4 [expr {$xn - 0.3}] $ypin [expr {$xn + 0.3}] $::busy(node,$node)
    set npin($stage) $xn
    set rst($stage) [expr {$x + 1.2}]
    set out($stage) [expr {$x + 6.43}]
}

# ring wiring under the cells
foreach {net from to dy} [list b1 $out(1) $rst(2) 0.8 b2 $out(2) $rst(3) 1.7 ck $out(3) $rst(1) 2.6] {
    set y [expr {$ystage - $dy}]
    hline metal2 $y [expr {min($from, $to) - 0.2}] [expr {max($from, $to) + 0.2}]
    foreach x [list $from $to] {
        via2 $x [expr {$ystage + 0.3}]
        vline metal3 $x $y [expr {$ystage + 0.5}]
        via2 $x $y
    }
}
hline metal2 [expr {$ystage - 2.6}] [expr {[spine ck] - 0.2}] $out(3)
tie ck [expr {$ystage - 2.6}]

# Restart clamps in the gaps between the cells
# n1 is held low and n2 high in pd. Each clamp's drain reaches its node pin on
# metal2, and its gate drops on metal3 to a bus under the ring wiring.
set ypd [expr {$ystage - 4.4}]
set ypdb [expr {$ystage - 5.3}]
foreach {node stage cell gate ybus ydevice} [list \
    n1 1 core_nswitch pd $ypd [expr {$ystage + 2.5}] \
    n2 2 core_pclamp pd_b $ypdb [expr {$ystage + 7.6}]] {
    set x [expr {$npin($stage) - 3.4}]
    place $cell $x $ydevice
    set xsource [expr {$x - 0.395}]
    set xdrain [expr {$x + 0.395}]
    set ynode [expr {$ystage + 8.95}]
    via1 $xdrain $ydevice
    vline metal2 $xdrain $ydevice [expr {$ynode + 0.2}]
    hline metal2 $ynode $xdrain [expr {$npin($stage) + 0.2}]
    if {$node eq "n1"} {
        rect metal1 [expr {$xsource - 0.115}] [expr {$ystage + 0.3}] [expr {$xsource + 0.115}] $ydevice
        set ygate [expr {$ydevice + 0.62}]
    } else {
        rect metal1 [expr {$xsource - 0.115}] $ydevice [expr {$xsource + 0.115}] [expr {$ystage + 9.5}]
        set ygate [expr {$ydevice - 0.64}]
        rect nwell [expr {$xcolumn(n3) + 4.0}] [expr {$ystage + 6.3}] [expr {$xcolumn(n2) - 4.0}] [expr {$ystage + 9.8}]
    }
    set xgate [expr {$x - 1.1}]
    rect metal1 [expr {$xgate - 0.2}] [expr {$ygate - 0.115}] [expr {$x + 0.23}] [expr {$ygate + 0.115}]
    via1 $xgate $ygate
    via2 $xgate $ygate
    vline metal3 $xgate $ybus [expr {$ygate + 0.2}]
    via2 $xgate $ybus
    hline metal2 $ybus [expr {[spine $gate] - 0.2}] [expr {$xgate + 0.2}]
    tie $gate $ybus
}

# stage rails
rect metal1 $xstage_left $ystage $xstage_right [expr {$ystage + 0.48}]
rect metal1 $xstage_left [expr {$ystage + 9.32}] $xstage_right [expr {$ystage + 9.8}]

# vss stacks
# Every stage returns its reset pulse to the MIM plane through its own stack just left of
# its reset device, so that no pulse runs along the rail under another stage's trip
# inverter. The stack of stage 3 goes on down and takes the ring's current to the spine
# on a bus between the ck and pd buses, which shields them from each other.
set yrail [expr {$ystage + 0.24}]
set ytrunk [expr {$ystage - 3.5}]
foreach node {n1 n2 n3} {
    set xstack [expr {$xcolumn($node) - 4.7}]
    via_pad via1 $xstack $yrail 4 1
    via_pad via2 $xstack $yrail 4 1
    vline metal3 $xstack $yrail $yplane_bottom 1.2
}
vline metal3 $xstack $ytrunk $yrail 1.2
via_pad via2 $xstack $ytrunk 2 2
hline metal2 $ytrunk [expr {$shield_spine - 0.2}] $xstack 0.8
via2 $shield_spine $ytrunk
tie vss $ytrunk 4
lappend shield_ys $ytrunk

# vdd stack
set xvdd [expr {$xstage_left + 0.6}]
set ytop_rail [expr {$ystage + 9.56}]
set yvdd [expr {$ystage - 6.5}]
via_pad via1 $xvdd $ytop_rail 4 1
via_pad via2 $xvdd $ytop_rail 4 1
vline metal3 $xvdd $yvdd $ytop_rail
via_pad via2 $xvdd $yvdd 2 2
hline metal2 $yvdd [expr {[spine vdd] - 0.2}] $xvdd
tie vdd $yvdd 4

# Bias pfet row
set yshift [expr {$::busy(node,vdd5) + 20.6}]
set yp [expr {-31.0 + $yshift}]
set bias_end 43.0
channel pgate [expr {-25.0 + $yshift}] {vbc pd_b diode pd}
channel pbias [expr {$yp - 3.0}] {vdd vbc parktop diode pd_b} 0.9 metal2 {vdd vbc}
transistor core_replica 19.0 $yp 1 {vdd vbc vdd} vbc pbias pgate 4
transistor core_pswitch 23.0 $yp 0.5 {vdd vbc} pd_b pbias pgate
transistor core_pswitch 26.0 $yp 0.5 {vdd parktop} pd_b pbias pgate
transistor core_park 29.0 $yp 1 {parktop diode} diode pbias pgate
transistor core_pinv 32.0 $yp 0.5 {vdd pd_b} pd pbias pgate
# taps at both ends, for the 15 um latch-up rule
foreach x {16.0 35.0} {
    tap nsc [expr {$x - 0.25}] [expr {$yp - 1.0}] [expr {$x + 0.25}] [expr {$yp + 1.0}]
    strip $x $yp vdd pbias
}
rect nwell 15.0 [expr {$yp - 2.7}] 36.5 [expr {$yp + 2.5}]
finish pgate
finish pbias

# Bias nfet row
set yn [expr {-45.0 + $yshift}]
channel ngate [expr {-39.6 + $yshift}] {join repdiode pd}
# ictl and diode carry Ictl and have neighbouring spines, so their buses are not neighbours.
channel nbias [expr {$yn - 3.2}] {vss diode repfeed ictl repdiode vbc pd_b} 0.9 metal2 {vss diode repfeed ictl vbc}
transistor core_series 19.0 $yn 0.5 {ictl diode ictl} join nbias ngate 4
transistor core_cut 22.5 $yn 0.5 {repdiode repfeed} join nbias ngate 4
transistor core_sinkdiode 25.5 $yn 1 {vss repdiode} repdiode nbias ngate 4
transistor core_sink 30.5 $yn 1 {vss vbc vss vbc vss} repdiode nbias ngate 4
transistor core_cut 36.5 $yn 0.5 {vss ictl} pd nbias ngate
transistor core_nswitch 38.8 $yn 0.5 {vss repdiode} pd nbias ngate
transistor core_ninv 41.0 $yn 0.15 {vss pd_b} pd nbias ngate
foreach x {16.5 34.3 42.6} {
    tap psc [expr {$x - 0.25}] [expr {$yn - 1.0}] [expr {$x + 0.25}] [expr {$yn + 1.0}]
    strip $x $yn vss nbias
}
finish ngate
finish nbias
hline metal2 $::busy(nbias,vss) [expr {$shield_spine - 0.2}] [spine vss]
via2 $shield_spine $::busy(nbias,vss)
lappend shield_ys $::busy(nbias,vss)

# Wake-up charge path
# The helper diode is drawn as four 60/1 quarters, two under the bias rows and two
# under the timer row, each pair with well taps at both ends and between them. The
# hold timer, the charge window and the switches take a row of their own under the
# ring wiring.
proc helper_pair {y strips gates} {
    foreach x {22.65 35.0} {
        transistor wake_helper $x $y 1 {vdd ictl vdd ictl vdd ictl vdd ictl vdd} helpgate $strips $gates
    }
    foreach x {15.8 28.825 42.0} {
        tap nsc [expr {$x - 0.25}] [expr {$y - 2.0}] [expr {$x + 0.25}] [expr {$y + 2.0}]
        strip $x $y vdd $strips
    }
    rect nwell 15.0 [expr {$y + $::bottom(wake_helper) - 0.3}] 42.8 [expr {$y + $::top(wake_helper) + 0.3}]
}

set yw1 [expr {-59.6 - $::top(wake_helper)}]
channel wgate1 -58.6 {helpgate}
channel wstrip1 [expr {$yw1 + $::bottom(wake_helper) - 0.7}] {vdd ictl} 0.8
helper_pair $yw1 wstrip1 wgate1
finish wgate1
finish wstrip1

set top_w2 0.0
set bottom_w2 0.0
foreach cell {wake_charge wake_cap wake_pweak wake_pgate core_pswitch core_pinv wake_nlong wake_nweak wake_ngate core_ninv} {
    set top_w2 [expr {max($top_w2, $::top($cell))}]
    set bottom_w2 [expr {min($bottom_w2, $::bottom($cell))}]
}
# The timer node ramps slowly and sets the window, so its buses keep away from hold, its
# own inverter's output, which would slow it by Miller coupling: at the top edge of the
# gate channel beside pd, which is still by then, and between vdd and vss below the row.
channel wgate2 -80.2 {timer pd hold charge charge_b} 0.7
set yw2 [expr {-83.6 - $top_w2}]
channel wstrip2 [expr {$yw2 + $bottom_w2 - 0.7}] \
    {vdd timer vss hold join chargemid charge charge_b helpgate ictl diode} 0.7

# hold timer, charge window and switches: pfets, then nfets, each group with a tap at both ends
foreach {cell x l strips gate} {
    wake_charge 22.6 3 {vdd timer} pd
    wake_cap 28.0 2 {vdd vdd} timer
    wake_pweak 30.65 0.5 {vdd hold} timer
    core_pinv 32.55 0.5 {vdd join} hold
    core_pswitch 34.45 0.5 {vdd chargemid} pd
    core_pswitch 36.35 0.5 {chargemid charge} timer
    core_pswitch 38.25 0.5 {vdd charge_b} charge
    wake_pgate 40.15 0.5 {helpgate ictl} charge_b
    core_pswitch 42.05 0.5 {vdd helpgate} charge
    core_pswitch 43.95 0.5 {helpgate diode} charge_b
    wake_nlong 49.5 0.5 {vss timer} pd
    wake_nweak 51.1 0.15 {vss hold} timer
    core_ninv 52.6 0.15 {vss join} hold
    wake_nweak 54.1 0.15 {vss charge} timer
    wake_nweak 55.6 0.15 {vss charge} pd
    wake_nweak 57.1 0.15 {vss charge_b} charge
    wake_ngate 58.6 0.15 {helpgate ictl} charge
    core_ninv 60.1 0.15 {helpgate diode} charge
} {
    transistor $cell $x $yw2 $l $strips $gate wstrip2 wgate2
}
foreach {kind net x} {nsc vdd 17.8 nsc vdd 45.8 psc vss 48.0 psc vss 61.8} {
    tap $kind [expr {$x - 0.25}] [expr {$yw2 - 0.5}] [expr {$x + 0.25}] [expr {$yw2 + 0.5}]
    strip $x $yw2 $net wstrip2
}
rect nwell 17.0 [expr {$yw2 + $bottom_w2 - 0.3}] 46.6 [expr {$yw2 + $top_w2 + 0.3}]

# lower helper pair, gates up to the timer row's helpgate bus
set yw3 [expr {$::busy(wstrip2,diode) - 1.0 - $::top(wake_helper)}]
channel wstrip3 [expr {$yw3 + $::bottom(wake_helper) - 0.7}] {vdd ictl} 0.8
helper_pair $yw3 wstrip3 wstrip2
finish wgate2
finish wstrip2
finish wstrip3

# spines
# Each spine runs between its outermost ties, and a port's spine on to the top edge.
set ytop 4.5
foreach net $spines {
    set x [spine $net]
    set ys [lsort -real $spine_ys($net)]
    set y2 [lindex $ys end]
    if {$net in {vdd vss ictl pd track ck}} {
        set y2 $ytop
    }
    rect metal3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
}

# vss shield between the ck and pd spines, tied to the vss spine at both ends and between
set yshield [expr {$ytop - 0.2}]
hline metal2 $yshield [expr {$shield_spine - 0.2}] [expr {[spine vss] + 0.2}]
via2 $shield_spine $yshield
via2 [spine vss] $yshield
set ys [lsort -real $shield_ys]
vline metal3 $shield_spine [expr {[lindex $ys 0] - 0.2}] [expr {$yshield + 0.2}] 0.3

# ports
foreach net {vdd vss ictl pd track ck} {
    set x [spine $net]
    box [expr {$x - 0.2}]um [expr {$ytop - 0.5}]um [expr {$x + 0.2}]um ${ytop}um
    label $net c metal3
    port make
}

save flocco_core
gds write flocco_core.gds
quit -noprompt
