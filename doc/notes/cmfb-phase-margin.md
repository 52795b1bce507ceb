# CMFB phase margin 40 degrees

**Seen.** cmloop at tt with the first `cmfb_amp` (diode output, loads W=6 L=4): loop Y 40.5
deg at 17.6 MHz; with 0.2 pF grounded at each node, loop X fell to 4 deg at 9.3 MHz.

**Cause.** The non-dominant pole sits at vcmc: the diode's gm against the gates of all the
loads on it (six long loads on X, 2 pF) put it near 2 MHz, and without a grounded capacitor
the dominant pole (the integrating nodes' parasitics) was not dominant.

**Fix.** Loads and diode at L=2 (a quarter of the gate area), and 1.0 pF of MIM from each
sensed node to vss inside `cmfb_amp` (taken off the floating C1 and C2 in the macro).
cmloop afterwards: 67 deg (X) at tt, 64 to 71 deg over the four corners.
