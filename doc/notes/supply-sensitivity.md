# The cutoff fell 3.4 to 3.7 % at 1.62 V

**Seen.** cutoff bench, all corners: -3.39 % (tt), -3.65 % (ss) at 1.62 V after the trim at
1.8 V; one cell's G moved -2.9/+2.0 % from 1.62 to 1.98 V.

**Cause.** Vb = R I_DAC + Vgs(MD, I_f) carried every supply dependence of the bias chain:
the shifter sources (L = 2) and the vbp reference (L = 2, its drain on vdd - Vsg), the vcm
stack's feed, and the DAC reference follower (L = 1, DIBL with its drain on a PMOS diode). A
probe of the operating point showed R I_DAC moving 1.8 % per 0.18 V.

**Fix.** L = 8 for every current source whose drain follows vdd (shifter sources, I_f, the
followers' It, vbp's reference, I_ref's mirror), the vcm stack and the reference follower at
L = 4. R I_DAC then moves 0.7 % per 0.18 V, one cell's G -0.73/+0.54 % (gm_obccp_char at tt),
and the cutoff at 1.62 V -1.66 % at tt (cutoff bench).
