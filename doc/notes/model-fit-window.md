# A fixed fit window gets the model's HD3 wrong at other amplitudes

**Seen.** The long records first used an odd G5 term fitted over +-0.25 V (design review MR-3). On the
extracted G1 cell at tt, code 12, biased from the macro's .op, that fit reads the cell's
HD3 at a 25 mV peak input (50 mVppd at the pins) as -73.1 dBc, where the swept curve itself
gives -89.0 dBc, and its HD5 at 101.5 mV as -83.8 dBc against the curve's -69.7. The rows'
cubic (G1, G3 over +-101.5 mV, G1's peak input at 200 mVppd) is right at 200 mVppd and
off by 11 dB at 50 mVppd and 7 dB at 400 mVppd on the whole filter.

**Cause.** The cell's curve is not a low-order polynomial. Beyond about 0.15 V one side of
the cross-coupled pair leaves moderate inversion and the current bends sharply, so any
fit over a wide window spends its terms there and misses the small-signal region, and a
narrow one misses the bend. How far the fit reaches decides the answer more than the order
does.

| Peak input at G1 | curve HD3 | cubic, +-101.5 mV | fifth, +-0.25 V | fifth, +-peak |
|---|---|---|---|---|
| 25 mV | -89.0 | -77.8 | -73.1 | -89.0 |
| 101.5 mV | -52.8 | -53.5 | -48.2 | -52.7 |
| 200 mV | -34.8 | -41.9 | -34.9 | -34.7 |

(dBc of the cell alone, from `tester.fit.curve_harmonics` and `poly_harmonics` on one
sweep.)

**Fix.** Each long record refits G1, G3 and G5 over its own peak input at G1
(`tester.model.refit`), from the same DC sweep. On the whole filter at tt this reads
-95.6 and -42.2 dBc at 50 and 400 mVppd against the transistors' -96.8 and -42.5
(doc/model.md, run M1S). The rows keep the cubic at 200 mVppd, which is within 0.4 dB of
the transistors there.
