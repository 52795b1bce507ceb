# The poly R and the MIM C did not cancel off the locked corners

**Seen.** Second review, case 3, run as benches/spread.py (each process at 1.8 V, 27 C, res
and cap each low, nominal and high): with Vb = R I_DAC and I_DAC from the bench's 10 uA, the
untrimmed cutoff at code 16 spread from 615 kHz (ss, res low, cap high) to 1352 kHz (ff, res
high, cap low); five of 27 dies could not be trimmed, worst margin -17.9 %.

**Cause.** fc goes as K R / C, and R and C vary apart; the locked corners only pair them.

**Fix.** The DAC's reference is now Vgs / RREF in `bias_sf` (a follower at the vcm stack's
current density leaves one diode's Vgs on RREF, the same poly as the cells' R), so R cancels
from Vb = R I_DAC and fc goes as K Vgs / C; a slow process also has the higher Vgs. spread
afterwards: 807 to 1134 kHz at code 16 (first run), every die trimmable with at least 7.7 %
margin. The row rc_spread keeps it. The reference later became part of that Vgs plus a PTAT
share over the same poly (doc/cells/bias_sf.md), and the row now also takes the reference's own
3 sigma at both signs.
