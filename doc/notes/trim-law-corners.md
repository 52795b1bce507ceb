# The trim law's steps and spans pull apart over the corners

**Seen.** trimscan over the four corners: the largest code step at ss_cold and the upward
span at ff_hot (or ss_hot) cannot both be met with the shifter diode MD alone; MD's width
sets the pedestal, and the relative span at ss_cold (cold: the highest mobility, so the
strongest compression of gm against Vb at high codes, and the lowest pedestal) is about 1.2
times that at the hot corners.

Recorded attempts (trimscan, filter level; attempts 1 to 4 with the DAC stand-in of the time):

| attempt | MD W (L=4) | R1 | ss_cold step max | ff_hot span up | other corners |
|---|---|---|---|---|---|
| 1 | 13 | 38 um | 2.07 % | 24.9 % | tt, ss_hot met |
| 2 | 8 | 30 um, Vgs/RREF reference | 2.01 % | 24.3 % | tt met |
| 3 | 9 | 30 um | 2.09 % | 25.8 % | tt, ss_hot met |
| 4 | 16 | 30 um, long-channel bias, DAC stand-in | 1.999 % | 28.2 % | all met |
| 5 | 16 | as 4, the final trim_dac (run R1 of the first cut) | 2.013 % | 28.2 % | all met |
| 6 | 14 | as 5 | 1.92 % | 26.5 % | all met, ff_hot span down 26.6 % |

**Cause.** The pedestal that the shifter diode adds is Vgs(MD, I_f) minus ME's extrapolated
threshold, and it moves with temperature; gm against Vb compresses more at cold.

**Fix so far.** Attempt 6 meets all four corners (trimscan at each corner, then run R2 at commit
87a81f9): the margins are thin on both sides (step 1.92 % at ss_cold, span 26.5 % at
ff_hot). A pedestal that tracks ME's threshold over temperature (MD biased at ME's own
current density from a replica) would widen them; it belongs to the corner campaign.

**Later, with the dual cell.** The drawn dual-cell core had a steeper law than the schematic,
because the controlled pair drawn in W=1.2 units sits at a higher threshold
(doc/notes/me-narrow-units.md): with the pedestal at 40 the largest step reached 1.98 % at
ss_hot and 2.012 % at mean + 3 sigma over the 20 seeds at tt (run R7), while the spans grew
to 27 % or more. The pedestal went to 42 units: 1.91 % at ss_hot and 1.909 % under mismatch,
spans 26.5 % or more (run R9; doc/cells/trim_dac.md, note 7).

