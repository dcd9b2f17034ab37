# Two small cells for the antenna check's test: one minimum nfet whose gate carries a
# long metal2 wire (antenna_long) and one whose gate carries a short one (antenna_short)
source [file join $env(ROOT) layout draw.tcl]

device test_nfet sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0}
set top [lindex $::extent(test_nfet) 3]

foreach {cell length} {antenna_long 200.0 antenna_short 2.0} {
    load $cell -silent
    select top cell
    edit
    place test_nfet 0 0
    rect metal1 -0.2 [expr {$top - 0.25}] 0.2 [expr {$top + 0.5}]
    via1 0 [expr {$top + 0.3}]
    hline metal2 [expr {$top + 0.3}] -0.2 $length
    save $cell
    gds write $cell.gds
}
quit -noprompt
