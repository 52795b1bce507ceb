# The PTAT core settled 4 % off 5 us after power-up

**Seen.** First cut of the temperature-shaped reference in bias_sf (core at 0.27 uA, RT
250 um, MT3 to MT5 at L = 16 with MT5 W = 31): the startup bench at tt read the reference
current 4.3 % above its held value 5 us after VDD passed 1.62 V (run ST1, `signoff sim` of
the startup bench on a scratch copy with bias_sf on its schematic), and it took 6.5 us after
the ramp's end to come within 1 %. At ss_cold and ss_hot the runs stopped at once: ngspice
aborted on the start-up's MSU devices (pfet_01v8 W = 0.42, L = 20), whose ss model bin fails
the simulator's parameter check ("Pclm is not positive").

**Cause.** While the core is off, MSI pulls nt2 well down and the mirror overshoots (3.8 uA
into viref at the ramp's end). The core then settles on nt1 and nt2, each near 6 pF of gate
(MT1 with MT2's eight units, MT3 to MT5), through the gm of a 0.27 uA branch: a time
constant near 2 us. The L = 20 pfet is simply outside the bins that the kit's ss models
accept.

**Fix.** The core runs at 0.54 uA (RT 125 um) and MT5 shrinks to W = 13.5, which halves
nt2's gate and doubles the gm that charges it; the PTAT and Vgs/RREF shares were set again for
the same I_ref. The cell-level ramp then reads within 0.17 % at the check at five corners
(scratch runs). MSU1 to MSU4 are L = 15, which passes the check at every process.
