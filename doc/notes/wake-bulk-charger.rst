Wake-up charge: nfet stack as a bulk charger
============================================

To charge a 10 pF source faster within a short hold, a stack of three 10 um
``nfet_01v8`` devices (a switch on ``pd_b``, a diode, and a switch on the
hold) was tried from vdd to the pin beside the helper diode. A stack of two
gate-source drops stops below the pin's running voltage at every corner, so
it cannot overcharge a small source.

It did not help where it was needed. At ``fast_hot``, 16 uA and 10 pF the pin
reached 0.333 V at the end of a 10 ns hold with the stack against 0.345 V
without it, and ring period 9 stayed 13.6% short. With the sources at up to
1 V the body effect leaves the two nfets almost no overdrive. The schematic
figures come from the wake bench deck that
``signoff sim signoff/flocco.toml wake --schematic`` writes, edited by hand.

Fix. The stack was left out. The wake block carries only the helper diode.
