Period jitter of the simulator at 1 uA
======================================

The first cut of the tune bench ran ngspice at its default tolerance (``reltol=1e-3``), with a
maximum step of one three-hundredth of the period. At 1 uA the periods of ``ck`` then wandered
from cycle to cycle although the ring had settled. The last eight spread by 0.23%, half of the
0.5% agreement that the extractor asks for, every period from the second on spread by 0.72%,
which would have read as a settling error, and the median period came out 0.24% long. A finer
step helped little (0.28% over the periods from the second on at 1/1000 of the period, 0.22% at
1/3000), because the error comes from the tolerance on the slow 2 mV/ns ramp of the stage node
and not from the step. We saw this on a deck of ``flocco_core`` alone with the tune bench's
source and pd buffer, run by hand at the typical corner on the schematic.

Every bench now sets ``reltol=1e-4``. On the same deck, with the step kept at 1/300 of the
period, the last eight periods at 1 uA agree within 0.014% and the periods from the second on
within 0.017%. The run also got shorter, because fewer steps are rejected.
