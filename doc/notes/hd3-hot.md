# HD3 margin at ff_hot is 1.4 dB

**Seen.** hd3 bench at ff_hot: -41.2 dBc against the -40 dBc row (run R2, `signoff run signoff/semlina.toml` at commit 87a81f9). The
trim picks code 4 at ff, 1.8 V, 27 C, and the filter then runs at 125 C.

**Cause.** At code 4 Vb = R I_DAC is near its lowest, and I_ref = Vgs/RREF falls by about
15 % from 27 C to 125 C, so Vb and the pair's overdrive shrink together. ME (W/L = 0.45) then
sits near gm/Id = 14.5, in moderate inversion, where the cross-coupled pair's square-law
cancellation is weakest and G3 turns expansive: the cell's G3/G1 at ff_hot goes from
0.78 V^-2 at code 16 to 5.7 V^-2 at code 0 (doc/cells/gm_obccp.md).

**Attempts** (hd3 at ff_hot unless noted, each on the schematic, `signoff sim` on a copy of the tree at 40df59d with
the sizes written into the cell netlists):

| attempt | change | result |
|---|---|---|
| 1 | R1, R2 L = 42 um (Vb x 1.4), ME W/L = 2.6/8, MD 28/8 | the trim refuses at ff: fc = 1.64 MHz at code 16 |
| 2 | ME 3.6/8 (W/L 0.45, four times the area), followers 16/4 | excess phase of G at 1 MHz -5.4 deg (was -1.9), fc = 1.98 MHz at code 16, trim refused |
| 3 | ME 2.2/5, followers 16/4, MS1P/MS2P 14/14, loads 2/3 | -42.3 dBc, not valid: the followers at 16/4 make the flipped-follower loop ring, and the loads run out of headroom at ss_cold, code 31 |
| 4 | ME 2.2/5, followers 16/4 | -42.6 dBc, not valid for the same ringing |
| 5 | ME 2.2/5, loads 3.6/2.4, followers back at 8/2 | -41.4 dBc; tt -54.9, ss_cold -81.3, ss_hot -49.2 dBc |
| 6 | ME 2.2/5, loads back at 3/2 (the CMFB's pole), drawn cells extracted (runs R4 and R5, the present design) | -41.8 dBc; tt -60.2, ss_cold -68.2, ss_hot -52.6 dBc |

Attempts 1 and 2 show the two bounds on ME. A larger ME gate on g1 (driven through R1 and
1/gm of MD, about 58 kOhm) puts a pole near 10 MHz, and the excess phase raises Q and the
untrimmed cutoff out of the trim's reach. And at L = 8 the lvt threshold is lower than at
L = 4, so the same W/L gives more G.

**Why the first lever stops here.** Putting ME in stronger inversion at the same G means a
larger quiescent current I0, and the loads' offset share is I0 (gm/Id of the load) times
their threshold mismatch over 2G. The loads are already the largest share of the output
offset (doc/notes/offset.md), so every dB of HD3 bought this way costs offset, which is a
binding row that fails.

**Next.** A DAC reference whose I R holds or rises with temperature raises Vb at the hot
corners alone and leaves I0 at 27 C where it is. It needs a new self-biased reference in
bias_sf with a start-up circuit and a start-up run at every corner, so it was not started in
this change.

**Later, with the dual cell.** Setting C2 on the drawn core so that tt trims to code 15 or 16
lifted ff's code from 2 (on the schematic of run D2) to 7, and the pedestal of 42 lifts every
code's I_DAC by two units, so ff_hot runs at a higher Vb: hd3 reads -43.5 dBc there on the
drawn core (run R8), 3.5 dB inside the row. The reference shaped for temperature was not
needed for the row; the stretch row's -46 dBc is still missed.

**The stretch row, with the reference shaped for temperature.** Before building it, we held
the earlier reference's own shape and multiplied it by (1 + k (T - 27 C)) with a behavioural
source in a scratch copy of bias_sf, which leaves the trim at 27 C alone and lifts Vb at
125 C by 1 + 98 k: at ff_hot hd3 read -44.2 dBc with k = 0 and -48.6 dBc with k = 0.0024,
a fifth more Vb (scratch runs K0 and K24 of the hd3 bench). The built reference (a PTAT share
beside part of Vgs/RREF, doc/cells/bias_sf.md) holds I_ref within -2.7 % at 125 C where
Vgs/RREF alone fell 19 %: hd3 reads -48.6 dBc at ff_hot and -54.7 dBc or lower elsewhere in
run R11, with every cell extracted, which meets the -46 dBc stretch row and its -47 dBc design
target at every corner. It costs upward trim span at ff_hot (25.96 %, doc/design_review.rst
TR-6).
