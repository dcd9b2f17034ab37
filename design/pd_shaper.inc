* pd shaper alone on an ideal ck of 36 ns with a 12 ns high phase, driving 0.4 pF
.include ../ip/flocco_pd.spice

vsup vdd 0 {vdd}
vck ck 0 pulse(0 {vdd} 10n 0.3n 0.3n 12n 36n)
vready ready 0 {vdd}
xdut vdd 0 pd ck ready pds track flocco_pd
cload pds 0 0.4p

* pulses on pd
* ck falls at 22.3 ns plus whole periods. A 0.6 ns pulse inside the window at 23.4 ns, a
* 1.5 ns pulse inside the window at 59.4 ns, a 3 ns pulse in the high phase at 300.1 ns, a
* 3 ns pulse late in the window at 350.1 ns, and a 200 ns sleep from 600.1 ns.
vpd pd 0 pwl(0 0 23.3n 0 23.4n {vdd} 24.0n {vdd} 24.1n 0 59.3n 0 59.4n {vdd} 60.9n {vdd} 61.0n 0
+ 300n 0 300.1n {vdd} 303n {vdd} 303.1n 0 350n 0 350.1n {vdd} 353n {vdd} 353.1n 0
+ 600n 0 600.1n {vdd} 800n {vdd} 800.1n 0)

.control
set num_threads=1
tran 0.02n 1000n
let half = vdd / 2
meas tran window_end when v(xdut.ckd) = half fall=1
let window_ns = (window_end - 22.3e-9) * 1e9
meas tran pds_rise when v(pds) = half rise=1
meas tran pds_fall when v(pds) = half fall=1
let sleep_ns = (pds_fall - pds_rise) * 1e9
meas tran pds_wake when v(pds) = half fall=3
let wake_ns = (pds_wake - 800.05e-9) * 1e9
meas tran a_short min v(xdut.a) from=23n to=26n
echo "window_ns = $&window_ns"
echo "shortest_sleep_ns = $&sleep_ns"
echo "wake_ns = $&wake_ns"
echo "filter_low_v = $&a_short"
.endc
