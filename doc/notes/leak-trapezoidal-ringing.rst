Trapezoidal ringing in the leakage current
==========================================

With the default trapezoidal integration, the vdd current of the leak bench rang from step to
step by about 7.7 uA either side of its mean for the whole window after pd rose, while the mean
itself was about 15 nA. The trapezoidal average over the window cancels most of it, but an odd
number of steps leaves up to half a step's worth of the swing, about 4 nA over 2 us, which is a
quarter of the figure. We saw this in the leak bench at the ``fast_hot`` corner on the schematic
(``idd_ua`` read 0.0155 uA).

The leak bench now integrates with Gear's method, and the same run gives a smooth current that
falls from 16 nA 1.5 us after pd rises to 14.7 nA 10 us after it, and ``idd_ua`` reads
0.0147 uA over a window from 8 to 10 us. The window was then moved to open 2 us after pd rises,
where the current is within 5% of its value at 10 us and still falling, so the figure reads a
little high rather than low.
