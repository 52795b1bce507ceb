# Output offset 20 mV at 3 sigma

**Seen.** offset bench, 50 seeds at tt, code 16: sigma 13.4 mV on the first closed filter,
about 6.4 mV after the shifter and bias changes (run R2 of the README: mean + 3 sigma =
20.2 mV, mean - 3 sigma = -19.0 mV); the row is
12 mV.

**Cause (estimate, not yet split by simulation).** Output offset is Vos1 - Vos2 + Vos3 - Vos4
plus the buffer's and the CMFB's, so each cell must stay near 1.1 mV sigma at its input. This
cut sizes for noise and headroom, not matching: ME (W = 1.8, L = 4) about 2 mV a side, the
loads (W = 3, L = 2) about 1.2 mV of equivalent input each, each shifter's R1/R2
(0.35 um poly, 30 um) about 1 % of Vb, the followers and MS1N below 1 mV each; the buffer is
0.6 to 0.7 mV (docs/cells/out_buf.md).

**Fix (next issue, the mismatch campaign).** A per-device split from the mismatch run, then
area where it pays: ME and the loads four times the area at the same W/L (the loads' gate
capacitance on vcmc must then be paid for in the CMFB's second pole), wider shifter
resistors. The row stays pending with its figure.
