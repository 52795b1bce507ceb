# The cutoff drifts +63/-41 % over temperature (stretch row)

**Seen.** cutoff bench, drift points (1.8 V, -40 and 125 C after the trim at 27 C): +59.1 %
at -40 C and -39.9 % at 125 C at tt (run R2 at commit 87a81f9); the stretch row asks for 10 %.

**Cause.** G goes as the mobility times Vb, and Vb = R I_DAC with I_DAC = Vgs/RREF: both the
mobility (about T^-1.5) and the diode's Vgs fall with temperature, so they add. The same low
Vb at hot corners puts ME nearer moderate inversion, which is why HD3 is thinnest at ff_hot.

**Fix (next).** A reference nearer PTAT (Delta-Vgs over the same poly as RREF) keeps R
cancelled (design review SR-3) and turns the sum into a partial cancellation (about
T^-0.5, +-15 % estimated); it also raises Vb at the hot corners. The stretch row gates
nothing; the miss is listed in signoff/pending under drift_stretch.
