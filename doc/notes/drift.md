# The cutoff drifts with temperature (stretch row drift)

**Seen.** cutoff bench, drift points (1.8 V, -40 and 125 C after the trim at 27 C): +59.1 %
at -40 C and -39.9 % at 125 C at tt (run R2 at commit 87a81f9), +55.7 % and -43.3 % on the
drawn core (run R9); the stretch row asks for +-10 %, the design target is +-6 %.

**Cause.** G goes as the mobility times Vb, and Vb = R I_DAC with I_DAC set by the DAC
reference. With I_ref = Vgs/RREF both the mobility and the diode's Vgs fall with
temperature, so they add.

**What the macro needs.** `benches/cells/ref_slope.py` cuts the reference from viref inside
a copy of bias_sf, feeds viref from a bench current and reads the -3 dB frequency against it
at each process's trimmed code (tt 16, ss 25, ff 8), at -40, 27 and 125 C and 1.8 V, with the
drawn cells extracted. Run F1 (working tree over commit 9380627):

| process, code | I_ref for 1.00 MHz at 27 C (uA) | needed ratio at -40 C | needed ratio at 125 C |
|---|---|---|---|
| tt, 16 | 2.038 | 0.760 | 1.375 |
| ss, 25 | 1.939 | 0.763 | 1.387 |
| ff, 8 | 2.197 | 0.750 | 1.391 |

The three processes want the same shape within 1.5 %. It is close to proportional to
T - 21 K, a little steeper than PTAT (0.777 and 1.327), which lands within 5 % (F1 below).

**Attempts.** Each uses the same script with the reference's shape given as its ratios to
27 C. A binding row (trim_span_up, at least 25 % at every corner) decides each one, because
it is read at the corner's own reference current:

| run | shape at -40 / 125 C | vcm | drift, worst (%) | trim_span_up at ss_hot / ff_hot (%) |
|---|---|---|---|---|
| F1 | 0.777 / 1.327 (PTAT) | from bias_sf | +3.4 / -4.7 (ff) | 23.0 / 17.1 |
| F2 | 0.777 / 1.327 | held at 0.9 V | +4.4 / -8.0 (ff) | 24.2 / 26.6 |
| F3 | 0.777 / 1.290 | held at 0.9 V | +4.4 / -10.9 (ff) | 24.7 / 27.1 |
| F4 | 1.00 at 125 C | from bias_sf | -28.9 at 125 C (ff) | 27.3 / 26.2 |

- F1: at ff_hot the reference's higher current puts ME's drain, on an integrating node at
  vcm = 0.71 V, within its saturation voltage at code 31, and G stops following the code.
- F2: holding vcm up clears ff_hot, but at ss_hot the span stays short. There ME is in
  saturation (0.53 V across it against 0.22 V needed), and G itself bends at the high Vb of
  code 31, where the mobility falls with the gate field.
- F3: a shallower shape gives ss_hot its span back only below a 125 C ratio of about 1.28,
  and ff's drift is past the row by then.

So with the present transconductor, any shape that meets the drift row at ff costs the
binding upward span at ss_hot. The reference cannot close this alone.

**Built.** bias_sf now sums a PTAT share (0.95 uA) with part of Vgs/RREF (1.15 uA). I_ref then
moves +3.2 % at -40 C and -2.7 % at 125 C (doc/cells/bias_sf.md). We kept it from rising at
125 C because the upward span at ff_hot has little room: F4 reads 26.2 % at a ratio of 1.00,
a transistor run of a nearly flat shape read 25.4 % (run N1, a scratch copy with bias_sf on its
schematic), and run R12 reads 25.96 % with this one. The shape lifts Vb at 125 C by about a
fifth, which meets the hd3 stretch row (doc/notes/hd3-hot.md), and cuts the drift by about a
third, to +38.4 % at -40 C and -31.0 % at 125 C (ff, run R12). The row stays a miss, listed in
`signoff/pending` under drift_stretch.

**Next lever.** A transconductor whose G stays linear in Vb over 3.2 to 1 at ss_hot, the
range that drift and the trim together ask for (0.76 to 1.39 of the 27 C value, times the
code's 0.72 to 1.26). ME in stronger inversion at a lower Vb does that, but it raises I0,
and with it the loads' share of the offset (doc/notes/offset.md). It also needs vcm held
near 0.9 V over temperature rather than following two thresholds down to 0.71 V at ff_hot.
