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
