# Output offset 18 mV at 3 sigma

**Seen.** offset bench, 50 seeds at tt, code 16: mean + 3 sigma = 20.2 mV (run R2 at commit
87a81f9), against the specification's 12 mV. With the present sizes, `signoff sim
signoff/semlina.toml offset --corner tt` on the schematic (a copy of the tree at commit
40df59d with the present xschem sizes) gives mean 0.45 mV, sigma 5.87 mV, mean + 3 sigma =
18.1 mV and mean - 3 sigma = -17.2 mV. The row stays open.

**Cause.** The split by device group is in doc/cells/gm_obccp.md (`python3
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
  (doc/notes/hd3-hot.md).

The other leaders are bound as well. ME's gate area sets a pole on g1 (about 58 kOhm), and
3.6/8 gave -5.4 deg of excess phase at 1 MHz with the untrimmed cutoff out of the trim's
reach. MS1P and MS2P are 1:1 copies of the DAC's vshp diode (8/8), and a 14/14 copy drifted
from it at ss_cold. Followers at 16/4 make the flipped-follower loop ring (fa swings 0.77 Vpp
in a transient with the inputs at rest), which also spoiled the first hd3 attempts.

**Attempts** (offset bench, 50 seeds at tt, code 16; the linear split of
doc/cells/gm_obccp.md beside it):

| attempt | change | mean + 3 sigma | what it cost |
|---|---|---|---|
| first cut (run R2) | ME 1.8/4, loads 3/2 | 20.2 mV (linear sigma 7.00 mV) | |
| 1 | loads 2/3 | not kept | the loads cannot source I0 at code 31, ss_cold: integrators 68 mV under vcm, trimscan's upward span -99 % |
| 2 | loads 3/4, 2.4/5, 3/6 (diode following) | not kept | cmloop at ff_hot 52, 47, 39 deg |
| 3 | ME 2.2/5, loads 3.6/2.4, diode 3.48/2.4 | 18.1 mV on the schematic (sigma 5.87 mV; linear 6.30 mV) | the drawn cmfb_amp's vcmc pole at 9.0 MHz at ff_hot, under its own 10 MHz row; loads undone |
| 4 | ME 2.2/5, loads 3/2, drawn cells extracted | 18.1 mV (run R5, sigma 5.67 mV); 20.5 mV in run R4, with one DAC unit fewer and so other mismatch draws on the cells (linear sigma 6.85 mV) | |
| 5 (not kept) | the levers of runs S1 to S4 together, loads at eight or twelve times the area with cmfb_amp's currents as much, a 200 fF capacitor on fa and fb, larger shifter sinks (runs S6 to S12 below, schematic) | 12.6 mV (run S8, sigma 3.94 mV); 11.3 mV with every lever (run S11, sigma 3.56 mV) | at S11: dac_loop_pm 48.5 deg, hd3 -40.35 dBc at ff_hot, 0.667 mW at tt; common-mode oscillations near 70 and 186 MHz in some sizes and samples |
| 6 (not kept) | G3 and G4 on one front end (gm_dual) with the S8 sizes (runs D1 to D4 below, schematic) | 8.3 mV (run D1, sigma 2.78 mV; linear sigma 2.84 mV) | hd3 -40.85 dBc at ff_hot with C1, C2 re-centred; 0.519 mW at tt; a new cell to draw |
| 7 (present) | attempt 6 built: gm_dual in the macro, the S8 sizes with the shifter sources at W=96 L=15, ME as two W=1.2 units, CMFB capacitors 1.3 pF, pedestal 42, all three transconductor and CMFB cells drawn and extracted | 8.13 mV (run R8, sigma 2.60 mV, mean +0.34 mV); 9.21 mV in run R7 (pedestal 40) | 0.510 mW at tt; every other locked row met (README) |

**Next.** The 12 mV row needs the loads' share cut about four times, which sizing cannot do
against the CM loop. A larger dominant-pole capacitor in cmfb_amp would leave room for loads
of four times the area, but CCP and CCN already give X 0.5 pF of its 1.414 pF, so the floating
C1 would have to grow with G and the cells' current. The other way out is a split load where a long-channel PMOS on a
replica of I0 (bias_sf already makes 1.5 I0) carries most of the current and a small device
on vcmc trims it. The split load changes the cell's topology and ports, and it is not
enough alone: with the loads' share taken out entirely, the linear split leaves 4.97 mV of
sigma, about 14.9 mV at 3 sigma before the mean, so the shifter sources and the followers
must shrink too. The shifter sources
need the DAC's vshp diode redrawn at the same larger size.

**What the row needs.** The row holds |mean| + 3 sigma to 12 mV, and with the mean at +1.08 mV
(run R6) sigma must stay under 3.64 mV. In the split at the present sizes (run S1 below) the
two input groups alone, the controlled pair at 2.29 mV and the followers at 2.69 mV, already
give 3.53 mV. The input devices, the loads and the shifter sources must therefore all shrink
together, and the kit's threshold matching decides which of them can:

| device | A_VT (mV um) | where it can go here |
|---|---|---|
| nfet_01v8_lvt | 5.46 | followers, ME and MD now |
| nfet_01v8 | 3.36 | ME and MD (g1 rises by about 0.17 V); not the followers, whose sources would fall from 0.32 V to about 0.16 V at tt |
| pfet_01v8_lvt | 10.89 | every PMOS now |
| pfet_01v8, pfet_01v8_hvt | 5.86, 5.50 | none: their threshold is 1.0 to 1.1 V at ss, -40 C (doc/notes/pmos-vth-ss-cold.md) |

The A_VT values are the kit's global mismatch parameters (sw_mm_vth0). We priced the levers
with the split on a scratch copy of the netlists at commit b20fcbe (schematic, tt, code 16,
`python3 benches/cells/gm_obccp_char.py --offset`); none of these variants was kept:

| run | change against the present cell | sigma (mV) | loads (mV) | the rest (mV) |
|---|---|---|---|---|
| S1 | none | 6.85 | 4.71 | 4.97 |
| S2 | ME1, ME2, MD1, MD2 as nfet_01v8 at the same sizes (ME 2.29 to 1.37 mV, MD 1.01 to 0.60 mV) | 6.39 | 4.54 | 4.49 |
| S3 | S2, followers W=16 L=2 (1.91 mV), MS1P, MS2P and the vshp diodes they copy (trim_dac's MDP and MPC, bias_sf's MRS) at W=16 L=16 (1.35 mV) | 5.64 | 4.55 | 3.33 |

The cell bench on the S3 netlists (run S4, `python3 benches/cells/gm_obccp_char.py` in the
same copy) works at tt and ss_cold, and its HD3 at 0.118 V peak at ff_hot improves from
-55.3 to -61.6 dBc. At ss_hot, though, g1 sits at 1.12 V and the shifter sources leave
saturation at the high codes: the upward span falls to +20.3 % against the 25 % row, and G
moves by +4.1 % from 1.62 to 1.98 V. Wider shifter sources, with the diode they copy, would
have to follow.

With S3's rest at 3.33 mV the loads may keep at most 1.47 mV, under a third of their present
4.71 mV, and 1.80 mV if R1 and R2 also take four times the area (1.20 to about 0.60 mV,
estimated). Area on vcmc is held by the CM loop's second pole (attempt 2), a lower W/L by
vcmc's range (attempt 1), and pfet_01v8 by its threshold. A split load gets there only in
one shape, by estimate: a fixed part of about 128 um2 at gm/Id near 5 carrying 0.9 I0, and a
part on vcmc carrying 0.1 I0, together about 1.2 mV. The fixed part's gate must then come
from a replica of I0 that follows it over the codes and corners within about 8 %, so that the
vcmc part never runs dry. With the vcmc part at 0.2 I0 the loads stay near 2.3 mV and the row
misses at about 12.9 mV. The replica that bias_sf has (MRE, 1.5 times ME, drain current read
against ME1's in G1 in the macro by operating point, run S5) gives 1.009 to 1.151 times 1.5 I0
over the four corners at codes 0, 16 and 31. Within a corner it moves by 2 % over the codes,
but across corners by 14 %, so the vcmc part would swing from about 0.03 I0 (ff_hot) to 0.15
I0 (ss_cold). Its gm sets the CM loop's gain, which would fall 4 to 14 times against the
present loads, and cm_settle (3.6 us now, limit 20 us) would grow with it (estimate).

With every lever at once (S3, the larger resistors, that split load) sigma comes to about
3.4 mV and mean + 3 sigma to about 11.3 mV. That is 0.7 mV under the limit, less than the
spread of a 50-sample sigma (10 %, about 1 mV). It takes a new transconductor: other devices
for ME and MD, larger followers with the flipped-follower loop checked again (it rang at W=16
L=4), larger shifter sources with the DAC's diode and bias_sf's copy, a new replica output
of bias_sf for the loads, the CM loop re-closed at every corner and code, and gm_obccp redrawn.
That is the scope of a new design rather than a repair of this one, so the row stays pending
with its best figure (18.1 mV, runs R5 and R6).

## Attempt 5: the levers together (runs S6 to S12)

Run on scratch copies of the netlists at commit 22b373f (schematic only, nothing drawn); none
of it is kept in the cells. Each run changes the one before it:

- **S6.** The levers of S3 (ME1, ME2, MD1, MD2 as nfet_01v8, ME at L=6; followers W=16 L=2
  each half, with bias_sf's MRF1, MRF2; MS1P, MS2P and the vshp diodes they copy, trim_dac's
  MDP and MPC and bias_sf's MRS, at W=64 L=20; R1 and R2 each as two L=61 segments in
  parallel, with bias_sf's RR; MF1, MF2 and bias_sf's MRI at W=8 L=16), and the loads at
  eight times the area at the same W/L (W=8.4 L=5.6) with everything in cmfb_amp eight
  times (M1 to M4 W=32, M5 to M8 W=8, MD1 and MD2 W=23.2), so that vcmc's pole and the CM
  loop's gain stay where they were. The split gives sigma 3.40 mV (loads 1.79 mV). At ss_hot
  g1 sits at 1.11 V, and the wider shifter sources keep the upward span at +26.7 %, where S4
  fell to +20.3 %. G at code 16 fell to 11.62 uS at tt (12.71 uS in the present cell).
- **S7.** The offset bench on S6: 48 of 50 samples ended (mean -0.89 mV, sigma 2.88 mV over
  the 48). Samples 5 and 31 were still running after eight minutes and were stopped. A 3 us
  rerun of sample 5's deck showed fa of G1 swinging from 0.47 to 0.78 V: the
  flipped-follower loop was oscillating. `gm_obccp_char.py --fvf` on the S6 netlists gives a
  peak of +21.5 dB at 174 MHz at tt (doc/notes/follower-loop-ring.md).
- **S8.** S6 with ME at W=2.4 (G at code 16 back at 12.78 uS at tt), bias_sf's MRE at
  W=3.6, and a 200 fF MIM capacitor (10 x 10 um) from fa to vss and from fb to vss. The
  follower loop then peaks by at most +0.4 dB at every corner. Cell bench: spans 26.5 % or
  more, steps 1.66 to 1.89 %, HD3 at 0.118 V peak -55.1 dBc or lower, excess phase at 1 MHz
  -3.6 to -4.9 deg (-2.3 to -3.0 deg in the present cell). Split: sigma 3.36 mV (followers
  1.91, loads 1.73, ME 1.21, shifter sources 0.94, shifter sinks 0.81, out_buf 0.64 mV).
  **Offset bench, 50 seeds: mean +0.75 mV, sigma 3.94 mV, mean + 3 sigma 12.6 mV**, a miss
  by 0.6 mV. The 50 draws give 17 % more sigma than the split. Adding devices reorders the
  draws, so each variant meets other draws. Other rows at one corner each, all met: power
  0.577 mW at tt (0.416 mW now; cmfb_amp's eightfold currents cost most of it), cmfb_pm
  63.0 deg at ff_hot, cm_settle 8.2 us, core_cm 8.0 mV and out_cm 0.563 V at ss_cold,
  spans 26.6 / 26.2 % and trim_step 1.76 % at ss_hot, trim_step_mismatch 1.87 % (ss_hot, 20
  seeds). rc_spread on the schematic reads -0.7 %, against +1.0 % for the present cells on
  the schematic (7.3 % extracted, run R6): the larger excess phase lifts the cutoff at code 16.
  Not run on S8: cutoff, hd3, noise, drift, dacloop and the model's rows, and no other
  corner of the rows above.
- **S9.** S8 with the followers at W=32 L=2 each half: the split gives 3.07 mV, but at
  ff_hot sa rises to 0.447 V, the followers leave saturation and the cell's HD3 at 0.118 V
  peak reads -42.2 dBc.
- **S10.** S8 with the followers at W=16 L=4 each half (bias_sf's replicas with them): split
  3.11 mV, cell HD3 at ff_hot -72.0 dBc, follower loop +1.05 dB. In the macro, though, the
  first eight offset samples were all still running after six minutes and were stopped. A
  20 us transient of seed 1 shows an oscillation near 70 MHz that grows from about 1 us to
  17 mVpp on vcmx and 32 mVpp on vcmy, with fa moving 0.8 mV. It is the same with 400 fF on
  fa and fb, where the follower loop peaks only +0.15 dB. With bias_sf's replica followers
  back at L=2 it runs at 1.3 / 2.7 mVpp from the start. An AC scan of the common-mode
  impedance at yp at the sample's operating point shows no peak near 70 MHz. The cause is
  not found.
- **S11.** S8 with the shifter sinks MS1N, MS2N at W=2 L=16 (with trim_dac's vshn diode
  MDN, its copy MNC and bias_sf's MRN), and the loads at twelve times the area (W=10.4
  L=6.9) with cmfb_amp twelve times (M1 to M4 W=48, M5 to M8 W=12, MD1 and MD2 W=34.8).
  Split: sigma 3.12 mV (loads 1.40, shifter sinks 0.42 mV). **Offset bench, 50 seeds: sigma
  3.56 mV, mean + 3 sigma 11.3 mV, met on the schematic** by 0.7 mV. But three other rows
  suffer. dac_loop_pm reads 48.5 deg at ss_hot against 55: vshn now carries four times the
  gate area. hd3 at ff_hot reads -40.35 dBc against -40, where the present cells give -41.8
  drawn (run R6). Power is 0.667 mW at tt of the 0.75 allowed. cmfb_pm is 59.9 deg at
  ff_hot, cutoff -1.52 % at ss_hot and 1.62 V, noise 157 uVrms at ss_hot, and the cell bench
  at the four corners keeps spans of 26.5 % or more.
- **S12.** S11 with the shifter sinks back at W=1 L=8 (so the DAC loop is as now): two of the
  50 offset samples (21 and 42) were still running after five minutes and were stopped. A
  12 us rerun of sample 21 shows vcmx and vcmy oscillating near 186 MHz at 1.1 and 2.3 mVpp
  from the start. The 48 samples that ended give sigma 3.84 mV and |mean| + 3 sigma 12.3 mV.

What this leaves: on this transconductor the row is met on the schematic only at S11's
cost, with dac_loop_pm missed, hd3 at ff_hot 0.35 dB from its limit before extraction, 89 %
of the power limit, and the common-mode ringing of S10 and S12 that comes and goes with the
sizes. The margin is 0.7 mV, inside the spread of 50 draws. Most of the offset comes from
devices that this topology puts in the signal path of all four cells: the loads, the input
followers and the controlled pair.

## Attempt 6: G3 and G4 on one front end (runs D1 to D4)

G3 and G4 both take X as their input. One cell, gm_dual, can serve both with a single pair
of followers and shifters and two controlled pairs: ME1 (g1, sb) and ME2 (g2, sa) drive Y as
G3 did, ME3 (g2, sa) drives xn and ME4 (g1, sb) drives xp as G4 did, with loads on vcmy and
vcmx. The offset of that front end is then common to G3 and G4 and leaves the output at DC.
In the macro, `xg34 xp xn yp yn xp xn vshp vshn vcmy vcmx ibias vbp vdd vss gm_dual` takes
the place of xg3 and xg4. This was run on scratch netlists at commit c568033 (schematic,
the S8 sizes in both cells, the S8 cmfb_amp at eight times), with the split extended to
the new cell:

- **D1.** Split: sigma 2.84 mV (loads 1.73, followers 1.35, controlled pairs 1.21 mV).
  **Offset bench, 50 seeds: sigma 2.78 mV, mean + 3 sigma 8.3 mV, met with 3.7 mV to
  spare**, under the 9.5 mV design target. Power 0.519 mW at tt, cmfb_pm
  60.7 deg at ff_hot. With one front end fewer on X the cutoff at code 16 rises by 3 % (1.235
  MHz at tt against 1.200 MHz for S8, on the schematic), and at ff the trim refused to start
  (its first estimate, 1.52 MHz, lies over the 1.5 MHz it accepts).
- **D2.** D1 with C1 and C2 at 4 % more area to re-centre on the schematic (1.192 MHz at
  code 16, tt). hd3 at ff_hot -40.85 dBc, at trim code 2 with the cutoff at 588 kHz at
  125 C, so the cells run at their lowest Vb, as in doc/notes/hd3-hot.md. cutoff -1.87 %
  at ss_hot and 1.62 V, noise 140 uVrms at ss_hot, trimscan at ss_hot spans 27.0 / 26.8 %,
  step 1.80 %, trim_step_mismatch 1.90 %, dac_loop_pm 73.1 deg at ss_hot, and at ss_cold
  cm_settle 7.1 us, core_cm 8.0 mV, out_cm 0.563 V. Not run: the other corners of these
  rows, drift's own figure, spread and the model rows.
- **D3.** The supply run of D2 at ss_cold took about five minutes, where S8's took under
  two. A rerun of its deck shows vcmx and vcmy ringing at 220 MHz at 1.5 and 3.2 mVpp with
  a constant amplitude, from about 33 us (from the start with the step held under 2 ns).
  With `.option method=gear` the same deck settles and stays quiet, and an AC scan of the
  common-mode impedance at yp, vcmx and vcmy from 100 to 400 MHz at the operating point
  (tt and ss_cold) shows no peak. Neither a stiffer vcm (2 pF) nor 10 kOhm in series with
  every load gate removes it. The present cells' supply run at ss_cold on the schematic
  takes 7.7 minutes, and its deck rings the same way (vcmx 1.2 mVpp near 260 MHz from
  about 34 us, then under 0.1 mVpp), and is quiet with gear too. So this ringing looks like
  the trapezoidal method's own rather than the circuit's, but that is not proven. The
  ringing in S10 and S12 was not rerun with gear.
- **D4.** D2 on every bench but offset and the model's, at all four corners (`signoff sim
  ... --schematic`, 28 minutes). Three rows are missed on the schematic. trim_span_up reads
  24.4 % at ss_cold (the present cells give 26.4 % or more). trim_step_mismatch reads 2.05 %
  at tt over its 20 seeds (1.96 % now, run R6). cmfb_pm reads 53.6 deg at ss_cold and code
  31, where the X loop crosses at 10.5 MHz. Met: hd3 -40.85 dBc at ff_hot (worst), cutoff
  -1.87 to +2.07 %, cutoff_tt +0.56 %, noise 144.7 uVrms at ff_hot (worst), trim_span_down
  26.0 % or more, trim_step 1.80 % or less, dac_loop_pm 71.5 deg or more, cm_settle 9.7 us
  or less, out_cm 0.391 V or more, core_cm 26.8 mV or less, power 0.519 mW, rc_spread
  +0.24 %. drift stays missed as now (+56.3 % at -40 C).

So the dual cell with the S8 sizes meets the row on the schematic with room, at lower power
than S8 and without S11's costs. Still open before it can land: the three rows that D4
misses (the upward span at ss_cold, the step over the seeds, the X loop's margin at
ss_cold), hd3 at ff_hot (0.85 dB of margin on the schematic), the cutoff's centring once
drawn (C1 and C2 follow extraction) and the 220 MHz ringing. Then come gm_dual's schematic and
layout, the resized gm_obccp and cmfb_amp drawn again, bias_sf and trim_dac resized, the
model bench's sweeps of G3 and G4 taken from the dual cell, and the offset split extended
to it.

## Attempt 7: the dual cell built and drawn (runs R7, R8)

Attempt 6 went into the cells: `xschem/gm_dual.sch`, gm_obccp, cmfb_amp, bias_sf and trim_dac
at the S8 sizes, and the macro with one gm_dual in place of G3 and G4. The three rows that
run D4 missed were closed first (the upward span by the shifter sources at W=96 L=15, the
step under mismatch by the pedestal at 42 once the drawn core's law proved steeper, loop X's
margin by 1.3 pF CMFB capacitors; design review RD-1 to RD-3), the cells were drawn, and C1
and C2 were set on the drawn core (RD-5). The split of `gm_obccp_char.py --offset`, now over
both transconductor cells, gave sigma 2.87 mV on the schematic before ME was split into
units (run S13; loads 1.73, followers 1.35, controlled pairs 1.21 mV, gm_obccp's two
instances 2.37 mV and the dual cell 1.50 mV; doc/cells/gm_dual.md has the table).

- **R7.** The macro with gm_obccp, gm_dual and cmfb_amp extracted, pedestal 40: offset over
  the 50 seeds sigma 2.96 mV, mean + 3 sigma 9.21 mV.
- **R8.** The same with the pedestal at 42, C1 and C2 set again and the wire loads
  re-estimated for the larger cells: mean +0.34 mV, sigma 2.60 mV, **mean + 3 sigma
  +8.13 mV, mean - 3 sigma -7.45 mV, met** with 3.9 mV of room and under the 9.5 mV design
  target.

The two runs draw the same seeds on circuits that differ in the DAC's unit count and the
capacitors, and their sigmas differ by 12 %, about what 50 draws allow.

