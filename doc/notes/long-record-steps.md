# A 200 000-step record is refused as not whole periods

**Seen.** `make model-sweeps` at ff_hot: both points at 10 kHz (10 periods, 1 ms at 5 ns)
failed in `tester.measure.harmonics` with "10 periods of 10000 Hz are not a whole number
of 5e-09 s steps (200000.000001)".

**Cause.** ngspice accumulates time, so the median step of a long record is a few parts in
10^12 off 5 ns. Over 200 000 steps that reaches the 10^-6 of a step that the whole-period
check allows. The check is right to be that strict, since the DFT bins only fall on the
tones when the record is whole.

**Fix.** The long records hold at most 100 000 steps: 5 periods at 10 kHz, 12 at 30 and
300 kHz (`benches/model_sweeps.periods_for`). No point fails in run M1S, and every floor
stays 87.9 dB or more under its harmonic.
