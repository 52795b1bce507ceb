# CMFB phase margin 40 degrees

**Seen.** cmloop at tt with the first `cmfb_amp` (diode output, loads W=6 L=4): loop Y 40.5
deg at 17.6 MHz; with 0.2 pF grounded at each node, loop X fell to 4 deg at 9.3 MHz.

**Cause.** The non-dominant pole sits at vcmc: the diode's gm against the gates of all the
loads on it (six long loads on X, 2 pF) put it near 2 MHz, and without a grounded capacitor
the dominant pole (the integrating nodes' parasitics) was not dominant.

**Fix.** Loads and diode at L=2 (a quarter of the gate area), and 1.0 pF of MIM from each
sensed node to vss inside `cmfb_amp` (taken off the floating C1 and C2 in the macro).
cmloop afterwards: 67 deg (X) at tt, 64 to 71 deg over the four corners.

**Later, with the dual cell.** With the loads at eight times their area (cmfb_amp scaled with
them) and G3 and G4 on one front end, loop X at ss_cold and code 31 crossed at 10.5 MHz with
53.6 deg (run E4): the loop's gain rises with the code, as the loads' current does. The
capacitors on each sensed node went from 1.0 to 1.2 pF (57.4 deg at 9.2 MHz, run E5) and
then to 1.3 pF, W=L=25.5 um (59.3 deg, run E6); C1 and C2 were set again afterwards, since
each capacitor adds half its value across its pair. The crossings then showed the MIM corner against it: with slow transistors at
-40 C and low MIM capacitance loop X read 53.98 deg at code 31 (run X3), since CCP and CCN
shrink with the corner. At 1.6 pF (28.3 um square) it reads 58.24 deg there (run X4), and C1
and C2 were set again for the larger share across each pair.

