Core share of the power-down current
====================================

With pd high every branch of the core is cut. The series switch and the
replica feed switch are open, the cascode gates sit at vdd, the replica sink
gate is grounded and ``vbp`` rests near its zero-current value through a
small diode-connected PMOS. The control current applied at the pin flows from
vss through the pin clamp and not from vdd.

The figures come from ``design/core_leak.sp`` at ``fast_hot`` on the
schematic. The deck starts from the operating point with pd high, releases pd
and runs the ring at 32 uA for 0.6 us, then raises pd again with 32 uA still
applied. It integrates with Gear's method, because trapezoidal steps ring
in the supply current.

=============================================== ===========
Interval                                        vdd current
=============================================== ===========
operating point, pd high                        14.8 nA
0.02 to 0.1 us after pd rises                   217 nA
0.1 to 0.3 us after pd rises                    24 nA
1.0 to 3.0 us after pd rises (2 us average)     15.8 nA
18 to 20 us after pd rises                      14.8 nA
=============================================== ===========

The core therefore takes about 16 nA of the 500 nA allowed for the macro by
the specification, well inside its 200 nA budget (the design description, section
Budgets). The leak bench on the whole macro read 0.0156 uA at ``fast_hot``
on the schematic, so the core is nearly all of it. Most of the core's share
is the ``pfet_01v8_lvt`` pull-up of stage 2, which is off with its gate at
vdd (about 9 nA), and the reset and clamp devices of that stage.

The short burst right after pd rises is mostly the park diode charging
``vbp`` back up. The replica feed carries no current during it because its
switch is already open.

Shorter trip pull-up
--------------------

The core redraw shortened the trip pull-up from 0.42/1 to 0.42/0.5. The leak
bench on the whole macro then read 0.096 uA at ``fast_hot``, extracted
(``make signoff``), and 0.0904 uA on the schematic (``signoff sim
signoff/flocco.toml leak --corner fast_hot --schematic``), against 0.0215 and
0.0156 uA before. The current is flat from the operating point with pd high
to the end of the record, so it is a leakage and not a slow discharge. An
operating point of the same deck with every device current saved puts 86 nA
in stage 2's trip inverter: its lvt pull-up, off with n2 held at vdd, leaks
through its shorter channel into the inverter's nfet, which is on. Apart
from the pin clamp, which carries the applied 32 uA from vss, no other
device carries more than 2 nA.

The macro stays within the 300 nA leakage budget and the specification's
500 nA. The shorter pull-up was kept for its smaller stage delay at 32 uA. If
the margin is needed back, the pull-up of stage 2 alone can be lengthened, or
pd can park n2 low and n3 high instead, at the cost of a new start-up state.
