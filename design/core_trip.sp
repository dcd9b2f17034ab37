* FLOCCO trip point of the ring buffer's first inverter at both rail ends
.include ../build/design/corners/typical.spice
.include ../ip/flocco_stage.spice

vsup vdd 0 {vdd}
vnode n 0 0
vbias vbp 0 {vdd}

* source off and reset open, so the node is set by vnode alone
xstage vdd 0 vbp vbp 0 n out src flocco_stage

.control
set num_threads=1
foreach rail 1.71 1.89
  alter vsup dc = $rail
  alter vbias dc = $rail
  dc vnode 0 1.2 0.0005
  let half = $rail / 2
  meas dc vtrip when v(xstage.sense) = half fall=1
  echo "TRIP rail=$rail vtrip=$&vtrip"
end
.endc
.end
