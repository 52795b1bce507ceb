# Output offset 18 mV at 3 sigma

**Seen.** offset bench, 50 seeds at tt, code 16: mean + 3 sigma = 20.2 mV (run R2 at commit
87a81f9), against the specification's 12 mV. With the present sizes, `signoff sim
signoff/semlina.toml offset --corner tt` on the schematic (a copy of the tree at commit
40df59d with the present xschem sizes) gives mean 0.45 mV, sigma 5.87 mV, mean + 3 sigma =
18.1 mV and mean - 3 sigma = -17.2 mV. The row stays open.

**Cause.** The split by device group is in docs/cells/gm_obccp.md (`python3
benches/cells/gm_obccp_char.py --offset`). The PMOS loads ML1, ML2 carry 45 % of the
variance at the old sizes, then the controlled pair, the shifter sources MS1P, MS2P and the
followers at 15 % each. The loads' current error is I0 (gm/Id of the load) times their
threshold mismatch (pfet_01v8_lvt, 10.9 mV um), referred to the input through 2G. Three
things bound it:

- Area costs CMFB phase margin. The loads' gates and the CMFB diode set the loop's second
  pole at vcmc. With the diode following, cmloop at ff_hot gave 60 deg at 2/3, 52 deg at 3/4,
  47 deg at 2.4/5 and 39 deg at 3/6.
- Lower gm/Id needs a lower vcmc. At 2/3 (W/L 0.67) the loads cannot source I0 at code 31
  and ss_cold: vcmc sits at 0.59 V with the CMFB pair in triode, the integrators 68 mV under
  vcm, and trimscan's upward span reads -99 %.
- Lower I0 at the same G means ME in weaker inversion, which costs HD3 at ff_hot
  (docs/notes/hd3-hot.md).

The other leaders are bound as well. ME's gate area sets a pole on g1 (about 58 kOhm), and
3.6/8 gave -5.4 deg of excess phase at 1 MHz with the untrimmed cutoff out of the trim's
reach. MS1P and MS2P are 1:1 copies of the DAC's vshp diode (8/8), and a 14/14 copy drifted
from it at ss_cold. Followers at 16/4 make the flipped-follower loop ring (fa swings 0.77 Vpp
in a transient with the inputs at rest), which also spoiled the first hd3 attempts.

**Attempts** (offset bench, 50 seeds at tt, code 16; the linear split of
docs/cells/gm_obccp.md beside it):

| attempt | change | mean + 3 sigma | what it cost |
|---|---|---|---|
| first cut (run R2) | ME 1.8/4, loads 3/2 | 20.2 mV (linear sigma 7.00 mV) | |
| 1 | loads 2/3 | not kept | the loads cannot source I0 at code 31, ss_cold: integrators 68 mV under vcm, trimscan's upward span -99 % |
| 2 | loads 3/4, 2.4/5, 3/6 (diode following) | not kept | cmloop at ff_hot 52, 47, 39 deg |
| 3 | ME 2.2/5, loads 3.6/2.4, diode 3.48/2.4 | 18.1 mV on the schematic (sigma 5.87 mV; linear 6.30 mV) | the drawn cmfb_amp's vcmc pole at 9.0 MHz at ff_hot, under its own 10 MHz row; loads undone |
| 4 (present) | ME 2.2/5, loads 3/2, drawn cells extracted | 18.1 mV (run R5, sigma 5.67 mV); 20.5 mV in run R4, with one DAC unit fewer and so other mismatch draws on the cells (linear sigma 6.85 mV) | |

**Next.** The 12 mV row needs the loads' share cut about four times, which sizing cannot do
against the CM loop. A larger dominant-pole capacitor in cmfb_amp would leave room for loads
of four times the area, but CCP and CCN already give X 0.5 pF of its 1.414 pF, so the floating
C1 would have to grow with G and the cells' current. The other way out is a split load where a long-channel PMOS on a
replica of I0 (bias_sf already makes 1.5 I0) carries most of the current and a small device
on vcmc trims it. The split load changes the cell's topology and ports, and it is not
enough alone: with the loads' share taken out entirely, the linear split leaves 4.93 mV of
sigma, about 14.8 mV at 3 sigma before the mean, so the shifter sources and the followers
must shrink too. The shifter sources
need the DAC's vshp diode redrawn at the same larger size.

**What a redesign of the cell would reach.** The linear split above lets us price each lever
before drawing it, taking a group's sigma as falling with the square root of its gate area.
A split load, with a W=3.4 L=8 PMOS on vbp carrying 0.85 I0 and a small device on vcmc
carrying the rest, would bring the loads from 4.71 to about 2.2 mV (its gm/Id stays near 8
at L=8 and 0.85 uA). Shifter sources at four times the area (with the DAC's vshp diode and
its copies redrawn to match) bring theirs from 2.76 to 1.38 mV. Followers at twice the area
bring theirs from 2.69 to 1.90 mV, but need the flipped-follower loop compensated again.
With all three the linear sigma is 4.50 mV, or 13.5 mV at 3 sigma before the mean. Even with
the loads' share taken out entirely it is 3.92 mV, 11.8 mV before the mean, and the mean
was +1.1 mV in runs R5 and R6. The controlled pair's 2.29 mV is held by the pole on g1.
So the 12 mV row is out of reach of this transconductor's sizing and of the split load
together, and needs either an offset trim or a transconductor whose input devices carry the
matching area without a pole on a signal node. The row stays pending with its best figure
(18.1 mV, runs R5 and R6).
