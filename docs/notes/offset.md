# Output offset 18 mV at 3 sigma

**Seen.** offset bench, 50 seeds at tt, code 16: mean + 3 sigma = 20.2 mV (run R2 of the
README), against the specification's 12 mV. With the present sizes, `signoff sim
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

**Fix so far.** ME 2.2/5 and loads 3.6/2.4 (cmfb_amp's diode 3.48/2.4): sigma 7.0 to 6.3 mV
in the linear split, 20.2 to 18.1 mV in the bench. cmloop stays at 60.9 deg or more, and
trimscan, noise and hd3 still meet their limits at every corner.

**Next.** The 12 mV row needs the loads' share cut about four times, which sizing cannot do
against the CM loop. Two ways out are a larger dominant-pole capacitor in cmfb_amp, which
leaves room for loads of four times the area, or a split load where a long-channel PMOS on a
replica of I0 (bias_sf already makes 1.5 I0) carries most of the current and a small device
on vcmc trims it. The split load changes the cell's topology and ports. The shifter sources
need the DAC's vshp diode redrawn at the same larger size.
