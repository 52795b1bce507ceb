# The pole pair's Q read 0.60 where the bench printed 0.705

**Seen.** The cutoff bench printed the trimmed response's Q as 0.705 to 0.707 at every corner,
but a rational fit of the same AC sweep (three poles and one zero, to 3 MHz) puts the complex
pair at 1.25 MHz with Q 0.595 at tt, 1.62 V, 27 C, code 14, and a real pole near 4 MHz (run
Q0, `signoff sim signoff/semlina.toml cutoff --corner tt --at vdd=1.62`). The gain at fc/2 was
-0.67 dB and at 2 fc -10.5 dB, where a Butterworth gives -0.26 and -12.30 dB. The response was
nearer a Bessel's (Q 0.577) than the Butterworth that the macro is meant to be.

**Cause.** Q was read as |H| where the phase has fallen 90 degrees, over the gain at 1 kHz.
That equals Q only for a pure second-order response. The pairs' excess phase (G1's controlled
pair alone lags by 4 to 5 degrees at 1 MHz) acts as a real pole near 4 MHz, so the phase
reaches -90 degrees below the pair's natural frequency, where |H| is still high. C1 was then
set on that reading, and its floating part came out about four times too small. No row held
Q, so nothing failed.

**Check.** The cutoff bench now reads the pair itself (`pair_q` in tester/measure.py: a
Sanathanan-Koerner fit with relative weighting, refused when it leaves more than 2 % of |H|),
and the row `pair_q` holds it to 0.707 +- 5 % at every corner at 1.62 and 1.98 V. On a
Q 0.6 pair with a real pole at 4 MHz the fit reads 0.600, where the -90 degree reading gives
0.69 (tests/test_measure.py).

**Fix.** C1 and C2 were set again on the drawn core against the fitted pair, on a scratch copy
of run Q0's AC deck at 1.8 V and 27 C with only the halves changed (run Q1). C1 alone at 11 um
halves gave Q 0.707, but it lifted the cutoff at tt's code 14 from 994 to 1021 kHz, which would
have moved every trimmed code down by one or two and the ff die's Vb with it. So C2 went from
24.6 to 25.0 um halves and C1 from 5.6 to 11.5 um, which keeps the codes at 14, 25 and 5 (tt,
ss, ff) with each code's gain at 1 MHz within 0.05 dB of -3.01 dB. The cutoff bench afterwards
(runs Q2 at tt, Q3 at ss_cold and ff_hot) reads pair Q 0.707 to 0.710 at every corner at 1.62
and 1.98 V, 27 C, -0.28 to -0.29 dB at fc/2 and -12.7 dB at 2 fc. Over temperature the pair
moves from 0.722 at -40 C to 0.697 at 125 C. The clean-clone CI run R16 gives the same figures,
with every row met.

Some rows lost a little margin (R16 against R14): HD3 at ff_hot -48.3 against -48.6 dBc, noise
at ff_hot 148.8 against 147.4 uVrms, the downward span at tt 27.6 against 28.0 %, and the
upward span at ff_hot 25.55 against 25.96 %, which is the thin one (limit 25 %, design target
26 %). On the fitted pair at ff, 1.98 V, 125 C the
natural frequency moves 25.2 % from code 16 to 31, where it moved 27.6 % with the earlier C1
and C2 (run Q1), and the -3 dB point follows it. We have not traced why the larger C1
compresses the top of the law.

The rule that the -3 dB point hardly depends on C1 holds only near Q 0.707: at Q 0.6 the -3 dB
point sits at 0.83 of the pair's natural frequency, so correcting Q moved the cutoff by 2.6 %.
The planted model fault, one half of C2 with two digits swapped, has no slip of like size at
25.0 um, so it became one half drawn 25.0 by 11.5 um, its length copied from C1 (fault
c2_length_from_c1). Run Q4, `signoff run signoff/semlina.toml --only faults` with the new C1
and C2, read model_fc -20.6 % under it, and the other three circuit and logic faults were
caught as before; its clean reference run was stopped unfinished.
