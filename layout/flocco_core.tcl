# FLOCCO oscillator core layout, drawn from the kit's device generators
# Run by make in batch Magic from build/layout; writes flocco_core.gds there.

# drawing helpers
proc device {name kind params} {
    load $name -silent
    box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
    save $name
}

proc place {name x y {orient 0}} {
    box position ${x}um ${y}um
    getcell $name $orient child 0 0
}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.17}] [expr {$y - 0.2}] [expr {$x + 0.17}] [expr {$y + 0.2}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Every net that leaves its row has a metal3 spine on the left of the core, and each
# row's metal2 buses run from their spine to the row's far end.
set spines {ck pd pd_b ictl vbp vbc inmid src1 src2 src3 repfeed repdiode vdd vss}
proc spine {net} {
    return [expr {1.0 + [lsearch -exact $::spines $net]}]
}

proc tie {net y} {
    via2 [spine $net] $y
    lappend ::spine_ys($net) $y
}

proc bus {net y xend} {
    set x [spine $net]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] $xend [expr {$y + 0.2}]
    tie $net $y
}

# channel of buses, one a net, from y0 going down
# The ring nodes n1 n2 n3 have no spines. Their buses run from the row's start
# to risers at the right of the bias rows instead, and a net of one row only
# (parktop) keeps to its row.
set riser {n1 49.0 n2 52.0 n3 55.0}
proc channel {name y0 nets xend {pitch 0.9}} {
    set k 0
    foreach net $nets {
        set y [expr {$y0 - $pitch * $k}]
        set ::busy($name,$net) $y
        if {[dict exists $::riser $net]} {
            set x [dict get $::riser $net]
            rect metal2 21.0 [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            via2 $x $y
            lappend ::riser_ys($net) $y
        } elseif {$net in $::spines} {
            bus $net $y $xend
        } else {
            rect metal2 21.0 [expr {$y - 0.2}] $xend [expr {$y + 0.2}]
        }
        incr k
    }
}

# source or drain strip down to its bus
proc strip {x y net chan} {
    set ybus $::busy($chan,$net)
    rect metal1 [expr {$x - 0.115}] [expr {$ybus - 0.2}] [expr {$x + 0.115}] $y
    via1 $x $ybus
}

# gate pads joined, then up to the gate bus
proc gates {xs top net chan} {
    set y1 [expr {$top - 0.25}]
    set y2 [expr {$top - 0.07}]
    rect metal1 [expr {[lindex $xs 0] - 0.115}] $y1 [expr {[lindex $xs end] + 0.115}] $y2
    if {$chan ne ""} {
        set x [lindex $xs 0]
        set ybus $::busy($chan,$net)
        rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] [expr {$ybus + 0.2}]
        via1 $x $ybus
    }
}

# Place a generator cell at x y and wire it. nets lists the strips from left to right,
# and the gates of a multi-finger device are joined.
proc transistor {cell x y l nets gate lower upper} {
    place $cell $x $y
    set pitch [expr {$l + 0.29}]
    set nf [expr {[llength $nets] - 1}]
    set k 0
    foreach net $nets {
        strip [expr {$x + ($k - $nf / 2.0) * $pitch}] $y $net $lower
        incr k
    }
    set xs {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend xs [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
    }
    gates $xs [expr {$y + $::top($cell)}] $gate $upper
}

# tap strips
proc tap {type x1 y1 x2 y2} {
    rect $type $x1 $y1 $x2 $y2
    rect mcon $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}


proc ring_pin {name layer x1 y1 x2 y2} {
  rect $layer $x1 $y1 $x2 $y2
  label $name c $layer
  port make
}

proc ring_via1 {x1 y1 x2 y2} {
  rect metal1 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
  rect metal2 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
  rect via1 $x1 $y1 $x2 $y2
}

proc ring_tap {kind x1 y1 x2 y2} {
  rect [dict get {psc psd nsc nsd} $kind] [expr {$x1 - 0.12}] $y1 [expr {$x2 + 0.12}] $y2
  rect locali [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $y2
  rect $kind $x1 $y1 $x2 $y2
  rect mcon $x1 $y1 $x2 $y2
}

proc ring_stage_cell {} {
  set width 8.0
  set height 9.8

  # devices
  device stg_reset sky130_fd_pr__nfet_01v8 {w 4 l 0.15 nf 1 guard 0 topc 0 botc 1}
  device stg_tripn sky130_fd_pr__nfet_01v8 {w 4 l 0.15 nf 1 guard 0 topc 1 botc 0}
  device stg_tripp sky130_fd_pr__pfet_01v8_lvt {w 0.42 l 1 nf 1 guard 0 topc 0 botc 1}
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
  ring_tap psc 0.3 0.12 [expr {$width - 0.3}] 0.36
  rect nwell 0 6.3 $width $height
  rect metal1 0 [expr {$height - 0.48}] $width $height
  ring_tap nsc 0.3 [expr {$height - 0.42}] [expr {$width - 0.3}] [expr {$height - 0.2}]

  # sources to vss
  rect metal1 0.6 1.6 1.095 1.9
  rect metal1 0.6 0.3 0.83 1.9
  rect metal1 2.265 0.3 2.495 1.6
  rect metal1 4.005 0.3 4.235 1.6
  rect metal1 5.265 0.3 5.495 1.6

  # sources to vdd
  rect metal1 2.49 7.29 2.72 [expr {$height - 0.2}]
  rect metal1 5.24 8.7 5.47 [expr {$height - 0.2}]

  # rst
  rect metal1 1.03 0.66 1.37 1.44
  ring_via1 1.03 0.66 1.37 1.0

  # n: reset drain, trip gates, pin
  rect metal1 1.305 5.6 1.535 5.99
  rect metal1 1.305 5.76 4.045 5.99
  rect metal1 3.0 5.99 3.5 6.435
  rect metal1 1.305 5.99 1.535 8.7
  ring_via1 1.25 8.7 1.59 9.04

  # sense: trip drains to the output gates
  rect metal1 2.705 3.2 3.795 3.6
  ring_via1 3.08 3.23 3.42 3.57
  ring_via1 3.78 6.95 4.12 7.29
  rect metal2 3.08 3.23 3.42 7.29
  rect metal2 3.08 6.95 4.12 7.29
  rect metal2 3.08 4.5 5.77 4.84
  rect metal1 5.455 2.76 5.745 6.495
  ring_via1 5.43 4.5 5.77 4.84

  # out
  rect metal1 5.705 1.9 6.6 2.24
  ring_via1 6.26 1.9 6.6 2.24
  rect metal1 5.73 7.0 6.6 7.34
  ring_via1 6.26 7.0 6.6 7.34
  rect metal2 6.26 0.63 6.6 7.34

  # pins
  ring_pin vss metal1 0 0 $width 0.48
  ring_pin vdd metal1 0 [expr {$height - 0.48}] $width $height
  ring_pin rst metal2 1.0 0 1.4 1.03
  ring_pin out metal2 6.23 0 6.63 1.03
  ring_pin n metal2 1.22 8.67 1.62 $height

  save ring_stage
}

proc ring_mrect {layer x1 y1 x2 y2} {
  # array coordinates are taken from the centre of the bottom left unit
  rect $layer [expr {$x1 + 4.515}] [expr {$y1 + 7.5}] [expr {$x2 + 4.515}] [expr {$y2 + 7.5}]
}

proc mim_array_cell {} {
  set pitch_x 10.9
  set pitch_y 9.2
  device mim_unit sky130_fd_pr__cap_mim_m3_1 {w 7.35 l 7.35}

  load ring_mim -silent
  select top cell
  edit

  # trunks, with a vss shield in each inner gap
  set left -4.515
  set right [expr {2 * $pitch_x + 4.515}]
  set track_b [expr {$pitch_x - 4.515}]
  set track_c2 [expr {2 * $pitch_x + 4.115}]
  set shields [list [expr {$pitch_x - 5.2}] [expr {$pitch_x + 5.2}]]

  # Each unit is turned so that its bottom plate contact (vss on metal4) lies
  # along its top edge, which leaves the columns' sides free for the top plate
  # trunks. The bottom plates of one column overlap on metal3.
  # Each outer column holds two units of n1 and two of n3 in pairs, so that a
  # trunk only ever runs beside units of its own node. Alternating them put
  # 3.8 fF between n1 and n3, enough to make ck bounce at 1 uA.
  set pattern {{1 2 3} {1 2 3} {3 2 1} {3 2 1}}
  for {set row 0} {$row < 4} {incr row} {
    for {set column 0} {$column < 3} {incr column} {
      set x [expr {$column * $pitch_x}]
      set y [expr {$row * $pitch_y}]
      place mim_unit [expr {$x + 4.515}] [expr {$y + 7.5}] 270
      set net [lindex $pattern $row $column]

      # top plate to its trunk
      set bottom [expr {$y - 2}]
      set top [expr {$y + 2}]
      switch $column {
        0 { ring_mrect metal4 $left $bottom -3.3 $top }
        1 { ring_mrect metal4 $track_b $bottom [expr {$x - 3.3}] $top }
        2 { ring_mrect metal4 [expr {$x + 3.3}] $bottom $right $top }
      }
    }
  }

  # n1 and n3 trunks
  # The right-hand ones leave the array at its top (n1) and bottom (n3) edges,
  # where the core joins them to the left-hand ones.
  ring_mrect metal4 $left -2 [expr {$left + 0.4}] 11.2
  ring_mrect metal4 $left 16.4 [expr {$left + 0.4}] 29.6
  ring_mrect metal4 $track_c2 -9.0 $right 11.2
  ring_mrect metal4 $track_c2 16.4 $right 34.5

  # n2 trunk
  ring_mrect metal4 $track_b -2 [expr {$track_b + 0.4}] 33.085
  ring_mrect metal4 $left 32.485 [expr {$track_b + 0.4}] 33.085

  # shields, tied to the bottom plate bridges
  foreach middle $shields {
    ring_mrect metal4 [expr {$middle - 0.25}] -4.2 [expr {$middle + 0.25}] 32.0
    ring_mrect via3 [expr {$middle - 0.2}] -3.805 [expr {$middle + 0.2}] -3.405
  }

  # bottom plates across the columns, and down to metal1
  ring_mrect metal3 3.8 -4.605 [expr {$pitch_x - 3.8}] -2.605
  ring_mrect metal3 [expr {$pitch_x + 3.8}] -4.605 [expr {2 * $pitch_x - 3.8}] -2.605
  ring_mrect metal3 -3.875 -7.5 -1.875 -4.5
  ring_mrect metal2 -3.8 -7.5 -1.875 -6.8
  ring_mrect via2 -3.7 -7.4 -3.3 -7.0
  ring_mrect metal1 -2.6 -7.5 -1.875 -6.8
  ring_mrect via1 -2.5 -7.37 -2.16 -7.03

  # pins
  foreach {name layer x1 y1 x2 y2} {
    n1 metal4 -4.515 3.0 -4.115 7.0
    n2 metal4 -4.515 32.485 -4.115 33.085
    n3 metal4 -4.515 21.0 -4.115 25.0
    vss metal1 -2.6 -7.5 -1.875 -6.8
  } {
    ring_mrect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
  }

  save ring_mim
}

# device cells
set pfet sky130_fd_pr__pfet_01v8
set nfet sky130_fd_pr__nfet_01v8
set plain {guard 0 topc 1 botc 0}
foreach {cell kind sizes} [list \
    core_mirror $pfet {w 5 l 1 nf 2} \
    core_mirror_dummy $pfet {w 5 l 1 nf 1} \
    core_cascode $pfet {w 5 l 0.5 nf 2} \
    core_cascode_dummy $pfet {w 5 l 0.5 nf 1} \
    core_replica $pfet {w 3.5 l 1 nf 2} \
    core_pswitch $pfet {w 1 l 0.5 nf 1} \
    core_park $pfet {w 2 l 1 nf 1} \
    core_pinv $pfet {w 2 l 0.5 nf 1} \
    core_series $nfet {w 5 l 0.5 nf 2} \
    core_cut $nfet {w 4 l 0.5 nf 1} \
    core_sinkdiode $nfet {w 4 l 1 nf 1} \
    core_sink $nfet {w 4 l 1 nf 4} \
    core_nswitch $nfet {w 1 l 0.5 nf 1} \
    core_ninv $nfet {w 1 l 0.15 nf 1}] {
    device $cell $kind [dict merge $plain $sizes]
    select top cell
    set ::top($cell) [expr {[lindex [box values] 3] * 0.005}]
}

ring_stage_cell
mim_array_cell

load flocco_core -silent
select top cell
edit

# Mirror row
# Input device (I), stage sources (1 2 3) and replica feed (R), 10/1 pairs, interdigitated
# about the replica feed so that every device's centroid is the row's centre.
set pattern {I 1 2 3 3 2 1 I R I 1 2 3 3 2 1 I}
array set mirror_drain {I inmid 1 src1 2 src2 3 src3 R repfeed}
set x0 22.0
set mirror_end [expr {$x0 + 3.4 * 18 + 2.0}]
channel mirror -3.6 {vdd inmid src1 src2 src3 repfeed} $mirror_end
set k 1
foreach unit $pattern {
    set x [expr {$x0 + 3.4 * $k}]
    transistor core_mirror $x 0 1 [list vdd $mirror_drain($unit) vdd] vbp mirror ""
    incr k
}
foreach x [list $x0 [expr {$x0 + 3.4 * 18}]] {
    place core_mirror_dummy $x 0
    strip [expr {$x - 0.645}] 0 vdd mirror
    strip [expr {$x + 0.645}] 0 vdd mirror
    rect metal1 [expr {$x - 0.76}] 2.2 [expr {$x + 0.76}] 2.755
}
# gate strap to the vbp spine
rect metal1 [expr {$x0 + 3.4 - 1.125}] 2.525 [expr {$x0 + 3.4 * 17 + 1.125}] 2.755
rect via1 [expr {$x0 + 3.4 - 0.2}] 2.525 [expr {$x0 + 3.4 + 0.2}] 2.925
rect metal2 [expr {[spine vbp] - 0.2}] 2.525 [expr {$x0 + 3.4 + 0.2}] 2.925
tie vbp 2.725
# well tap to the vdd spine
tap nsc [expr {$x0 - 0.8}] 3.4 [expr {$mirror_end - 1.2}] 3.9
rect metal1 [expr {[spine vdd] - 0.2}] 3.4 [expr {$x0 - 0.8}] 3.9
via1 [spine vdd] 3.65
tie vdd 3.65

# Cascode row
# input cascode (I) and stage cascodes (1 2 3), 10/0.5 pairs
set yc -13.0
set pattern {I 1 2 3 3 2 1 I}
array set cascode_source {I inmid 1 src1 2 src2 3 src3}
array set cascode_drain {I vbp 1 n1 2 n2 3 n3}
set cascode_end [expr {$x0 + 2.6 * 9 + 2.0}]
# The node buses sit between quiet ones.
channel cascode [expr {$yc - 3.6}] {vdd inmid src1 n1 src2 n2 src3 n3 vbp} $cascode_end
set k 1
foreach unit $pattern {
    set x [expr {$x0 + 2.6 * $k}]
    set source $cascode_source($unit)
    transistor core_cascode $x $yc 0.5 [list $source $cascode_drain($unit) $source] vbc cascode ""
    incr k
}
foreach x [list $x0 [expr {$x0 + 2.6 * 9}]] {
    place core_cascode_dummy $x $yc
    strip [expr {$x - 0.395}] $yc vdd cascode
    strip [expr {$x + 0.395}] $yc vdd cascode
    rect metal1 [expr {$x - 0.51}] [expr {$yc + 2.2}] [expr {$x + 0.51}] [expr {$yc + 2.755}]
}
rect metal1 [expr {$x0 + 2.6 - 0.625}] [expr {$yc + 2.525}] [expr {$x0 + 2.6 * 8 + 0.625}] [expr {$yc + 2.755}]
rect via1 [expr {$x0 + 2.6 - 0.2}] [expr {$yc + 2.525}] [expr {$x0 + 2.6 + 0.2}] [expr {$yc + 2.925}]
rect metal2 [expr {[spine vbc] - 0.2}] [expr {$yc + 2.525}] [expr {$x0 + 2.6 + 0.2}] [expr {$yc + 2.925}]
tie vbc [expr {$yc + 2.725}]
tap nsc [expr {$x0 - 0.8}] [expr {$yc + 3.4}] [expr {$cascode_end - 1.2}] [expr {$yc + 3.9}]
rect metal1 [expr {[spine vdd] - 0.2}] [expr {$yc + 3.4}] [expr {$x0 - 0.8}] [expr {$yc + 3.9}]
via1 [spine vdd] [expr {$yc + 3.65}]
tie vdd [expr {$yc + 3.65}]
rect nwell [expr {$x0 - 1.8}] [expr {$yc - 3.2}] [expr {$mirror_end - 0.2}] 4.3

# Bias pfet row
set yp -31.0
set bias_end 54.0
channel pgate -25.0 {vbc pd_b vbp pd} $bias_end
channel pbias [expr {$yp - 3.0}] {vdd n2 vbc parktop vbp pd_b} $bias_end
transistor core_replica 24.0 $yp 1 {vdd vbc vdd} vbc pbias pgate
transistor core_pswitch 28.0 $yp 0.5 {vdd vbc} pd_b pbias pgate
transistor core_pswitch 31.0 $yp 0.5 {vdd parktop} pd_b pbias pgate
transistor core_park 34.0 $yp 1 {parktop vbp} vbp pbias pgate
transistor core_pinv 37.0 $yp 0.5 {vdd pd_b} pd pbias pgate
transistor core_pswitch 40.0 $yp 0.5 {vdd n2} pd_b pbias pgate
# taps at both ends, for the 15 um latch-up rule
foreach x {21.0 44.0} {
    tap nsc [expr {$x - 0.25}] [expr {$yp - 1.0}] [expr {$x + 0.25}] [expr {$yp + 1.0}]
    strip $x $yp vdd pbias
}
rect nwell 20.0 [expr {$yp - 2.7}] 45.5 [expr {$yp + 2.5}]

# Bias nfet row
set yn -45.0
channel ngate -39.6 {pd_b repdiode pd} $bias_end
channel nbias [expr {$yn - 3.2}] {vss n1 vbp ictl repfeed repdiode vbc pd_b} $bias_end
transistor core_series 24.0 $yn 0.5 {ictl vbp ictl} pd_b nbias ngate
transistor core_cut 27.5 $yn 0.5 {repdiode repfeed} pd_b nbias ngate
transistor core_sinkdiode 30.5 $yn 1 {vss repdiode} repdiode nbias ngate
transistor core_sink 35.5 $yn 1 {vss vbc vss vbc vss} repdiode nbias ngate
transistor core_cut 40.5 $yn 0.5 {vss ictl} pd nbias ngate
transistor core_nswitch 43.0 $yn 0.5 {vss repdiode} pd nbias ngate
transistor core_nswitch 45.5 $yn 0.5 {vss n1} pd nbias ngate
transistor core_ninv 48.0 $yn 0.15 {vss pd_b} pd nbias ngate
foreach x {21.5 39.1 51.0} {
    tap psc [expr {$x - 0.25}] [expr {$yn - 1.0}] [expr {$x + 0.25}] [expr {$yn + 1.0}]
    strip $x $yn vss nbias
}

# Stage row
# Three identical stage cells side by side, with the node buses above them and
# the ring wiring below. Each node joins its bus through a metal3 riser.
set ystage -69.5
channel node -55.6 {n1 n2 n3} 57.0 1.5
foreach k {1 2 3} {
    set x [expr {22.0 + 8.0 * ($k - 1)}]
    place ring_stage $x $ystage
    set xn [expr {$x + 1.42}]
    set ytop [expr {$ystage + 9.8}]
    via2 $xn [expr {$ytop - 0.3}]
    rect metal3 [expr {$xn - 0.2}] [expr {$ytop - 0.5}] [expr {$xn + 0.2}] [expr {$::busy(node,n$k) + 0.2}]
    via2 $xn $::busy(node,n$k)
    set rst($k) [expr {$x + 1.2}]
    set out($k) [expr {$x + 6.43}]
}
foreach {net from to dy} [list b1 $out(1) $rst(2) 0.8 b2 $out(2) $rst(3) 1.7 ck $rst(1) $out(3) 2.6] {
    set y [expr {$ystage - $dy}]
    rect metal2 [expr {$from - 0.2}] [expr {$y - 0.2}] [expr {$to + 0.2}] [expr {$y + 0.2}]
    foreach x [list $from $to] {
        via2 $x [expr {$ystage + 0.3}]
        rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$ystage + 0.5}]
        via2 $x $y
    }
}
bus ck [expr {$ystage - 2.6}] $rst(1)

# stage rails
foreach {net y1 y2} [list vss $ystage [expr {$ystage + 0.48}] vdd [expr {$ystage + 9.32}] [expr {$ystage + 9.8}]] {
    rect metal1 [expr {[spine $net] - 0.2}] $y1 22.0 $y2
    via1 [spine $net] [expr {($y1 + $y2) / 2}]
    tie $net [expr {($y1 + $y2) / 2}]
}

# MIM array
# Its top plates face the node buses through metal3 risers and short metal4
# straps, and its vss pad lands on the stage rail.
set xmim 58.4
place ring_mim $xmim $ystage
rect metal1 46.0 $ystage [expr {$xmim + 2.64}] [expr {$ystage + 0.48}]
foreach {net y1 y2} {n1 10.5 14.5 n2 39.985 40.585 n3 28.5 32.5} {
    set x [dict get $riser $net]
    set ypin [expr {$ystage + ($y1 + $y2) / 2}]
    rect via3 [expr {$x - 0.2}] [expr {$ypin - 0.2}] [expr {$x + 0.2}] [expr {$ypin + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$ypin - 0.2}] [expr {$xmim + 0.4}] [expr {$ypin + 0.2}]
    lappend riser_ys($net) $ypin
}
foreach {net y} {n1 -27.7 n3 -71.1} {
    set x [dict get $riser $net]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$xmim + 30.83}] [expr {$y + 0.3}]
    lappend riser_ys($net) $y
}
foreach {net x} $riser {
    set ys [lsort -real $riser_ys($net)]
    rect metal3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
}

# spines
# Each spine runs between its outermost ties, and a port's spine on to the top edge.
set ytop 4.5
foreach net $spines {
    set x [spine $net]
    set ys [lsort -real $spine_ys($net)]
    set y2 [lindex $ys end]
    if {$net in {vdd vss ictl pd ck}} {
        set y2 $ytop
    }
    rect metal3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
}

# ports
foreach net {vdd vss ictl pd ck} {
    set x [spine $net]
    box [expr {$x - 0.2}]um [expr {$ytop - 0.5}]um [expr {$x + 0.2}]um ${ytop}um
    label $net c metal3
    port make
}

save flocco_core
gds write flocco_core.gds
quit -noprompt
