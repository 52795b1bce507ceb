# The PTAT core settled late after power-up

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

**Seen again, on the drawn cell.** With every cell extracted the start-up node su coupled
into nt1 and nt2 by tens of fF, and ref_startup read -0.86 % at ff_hot (run R11); a wider
kick device (MSI W = 2) brought that to -0.45 % (run R12). The crossings then showed the
scheme itself was weak: at ff, 1.62 V and 125 C the reference was still 46 % low at the
ramp's end and -6.8 % at the check (run X6, `make crossings`). There MSS, the lvt sense
device on nt1 (W = 40, L = 0.5), leaks about as much with the core off as the 0.1 uA pull-up
supplies, so su never rose far enough to kick the core, which came up on leakage alone.

**Fix.** The start-up now senses current, not voltage. MSP copies the core's current into su
(0.27 uA) against MSD, a copy of the ibias diode at 0.11 uA; only while the core is off does
su fall, and MSK, a pfet from vdd into nt1, then feeds the core. Running, su sits near vdd and
MSK is off. On the cell alone (schematic) the ramp reads within 0.08 % at the check at tt,
ss at -40 C (1.62 and 1.98 V), ss at 125 C, ff at 125 C (1.62 and 1.98 V) and ff at -40 C
(scratch runs); the macro's figures are in the README's run and doc/crossings.md.
