# gm_obccp: offset-biased cross-coupled pair transconductor

Leaf cell, `xschem/gm_obccp.sch`. Ports `inp inn outp outn vshp vshn vcmc vbn vbp vdd vss`.
Four identical instances make the biquad (G1 to G4), one trim code drives all four.

## What it must hold (architecture Section 3, the second review)

- G, defined as (I1 - I2) / 2 per volt of inp - inn because the drains drive a floating
  capacitor directly (second review, case 2): 12.57 uS at the trimmed code, after the trim
  has absorbed the node parasitics; the cell at code 16 sits near that so that the trim
  brackets every corner.
- G linear in the DAC current at every code (DR-2, DR-3), |G3/G1| <= 0.7 V^-2 at mid-code,
  excess phase <= 1 deg at 1 MHz (DR-5), G within 0.5 % from 1.62 to 1.98 V (DR-8),
  supply current <= 35 uA.

## How it works and why each size

Each input drives a flipped voltage follower (MA1/MA2 on inp into sa, MB1/MB2 on inn into
sb) at a constant It = 8 uA from MPA/MPB; the feedback devices MFA/MFB take every other
current that lands on sa and sb (the controlled pair's, the shifter diode's), so the
followers' Vgs never moves with the signal: that is the plan's class-AB current feedback.
A level shifter lifts sa to ME1's gate g1: MS1P sources I_DAC into R1 (g1 to h1), MS1N sinks
the same I_DAC at h1, and MD1 (gate and drain at h1, source on sa) carries only the fixed
I_f from MF1. So Vsh = g1 - sa = Vgs(MD1, I_f) + R1 I_DAC. ME1 has its gate on g1 and its
source on sb, so Vgs(ME1) = Vsh + (sa - sb) = Vsh + a vin, with a = 0.87 the followers' gain
(body effect); ME2 is the mirror image. The drains drive the integrating nodes directly (no
mirror on a signal node, DR-5), the PMOS loads ML1/ML2 sit on the CMFB's vcmc.

With ME in the mobility-degraded square law (P. K. Chan, *The design of active resistors and
transconductors in a CMOS technology*, 1992, Section 4.5 and Appendix N), Vgs = Vth + Vb +- u/2 gives

    I1 - I2 = G1 u + G3 u^3,   G1 = (2 + th Vb) / (1 + th Vb)^2 * Koc Vb,
    G3 = -th Koc / (4 (1 + th Vb)^4),   and here u = 2 a vin,

so G into a floating capacitor is (I1 - I2) / (2 vin) = a G1, and the cell's HD3 at a peak
input Vp is (G3/G1) (2 a Vp)^2 / 4. MD1 is sized so that its Vgs at I_f sits at
ME's extrapolated threshold, so Vb = R1 I_DAC plus a small pedestal: G then goes linearly with
the DAC current (the trim law), independent of the mobility and of the poly's sheet
resistance once I_DAC itself is Vgs / RREF (bias_sf).

Sizing, in the order it was done (the runs are in the tables below and in docs/notes/):

1. C0 = sqrt(C1 C2) = 2 pF sets G = 2 pi 1 MHz 2 pF = 12.57 uS into a floating capacitor, so
   I1 - I2 = 25.1 uS vin, and gm(ME) = 25.1 uS / (2 a) = 14.5 uS.
2. A DC sweep of one nfet_01v8_lvt at L = 2 um with its source at 0.33 V gave gm rising
   nearly linearly from Vgs = 0.62 to 0.77 V (11.7, 17.6, 23.4, 28.8 uS at W/L = 0.5 in 50 mV
   steps: 2 Koc = 114 uA/V^2 per unit W/L, extrapolated threshold 0.52 V, th about 0.6 V^-1
   from the 6 % fall of the last increment). Moderate inversion sets the curve below
   Vb = 0.1 V (the increment falls to 3.7 uS), mobility above 0.2 V.
3. Vb at mid-code about 0.13 V (R1 I_DAC = 33 kOhm x 4.05 uA) sits where gm is most nearly
   linear over the codes' +-30 %: ME W/L = 1.8/4 then gives gm = 14.5 uS at I0 of about 1 uA.
   L = 4 for output resistance and 1/f.
4. R1 = 33 kOhm (res_high_po_0p35, L = 30 um): its noise is R gm = 0.48 of ME's channel noise;
   larger R lowers the current but adds noise.
5. MD1 W = 14 at L = 4 and I_f about 1.35 uA: the pedestal that puts the 32 codes at
   -29/+28 % with steps under 1.9 % at tt (trimscan); narrower shrinks the span, wider enlarges
   the steps (the three attempts are in docs/notes/trim-law-corners.md).
6. Followers W = 8, L = 2, two per input, 4 uA each: weak to moderate inversion for headroom
   (sa = 0.30 V at tt), area for 1/f (docs/notes/noise-shifter-sink.md).
7. MS1N W = 1, L = 8: long and narrow, because its noise current flows through MD1;
   MS1P, MF1 and the follower sources MPA/MPB are L = 8 so their currents hold over the
   supply (DR-8).
8. Loads W = 3, L = 2, pfet_01v8_lvt: pfet_01v8 has no headroom at ss, 1.62 V, -40 C
   (docs/notes/pmos-vth-ss-cold.md), and L = 2 keeps the gate load on vcmc small for the
   CMFB's second pole (docs/notes/cmfb-phase-margin.md).

## Differences from the plan (also in the schematic's header)

- No weighted sums (3/4, 1/4): in weak and moderate inversion the shared-source pairs were
  the cell's worst nonlinearity (G3/G1 = -3 V^-2); one follower per input, with ME seeing the
  whole input, gave -0.62 V^-2 at the same point (docs/notes/weighted-sum-followers.md).
- The shifter bias takes two ports (vshp sources I_DAC into R, vshn sinks it below R) so that
  MD keeps a fixed current; vbn is unused in the cell and stays for the plan's port list.

## What it measured

Run C1: `python3 benches/cells/gm_obccp_char.py` at commit 87a81f9 (bench in the script's docstring: the macro's bias diodes, I_DAC = (38 + code) x 75 nA, outputs held at 0.9 V). All figures are from the schematic.

### tt (tt 1.8 27 C, res nom, cap nom)

Stack at code 16 (DR-1, DR-4): inputs 0.9 V, outputs 0.9 V.

| node | V |
|---|---|
| sa (follower source, ME2 source) | 0.323 |
| fa (FVF drain, MFA gate) | 0.610 |
| h1 (MD1 gate and drain) | 0.823 |
| g1 (ME1 gate) | 0.948 |
| Vsh = g1 - sa | 0.625 |

ME quiescent current I0 = 0.94 uA; cell supply current 32.2 uA (the bench's reference diodes, 8.1 uA, taken off; the two loads' I0 added).

DC sweep at code 16: G1 = 12.51 uS, G3/G1 = 1.286 V^-2, HD3 at 0.118 V peak = -47.0 dBc, at 17 mV = -80.6 dBc.
At code 0 (lowest Vb): G1 = 8.72 uS, G3/G1 = 6.769 V^-2, HD3 at 0.118 V = -32.6 dBc.

Trim law (DR-2, DR-3): G(0) / G(16) / G(31) = 8.73 / 12.52 / 16.17 uS; span -30.3 / +29.2 %, steps 1.82 to 1.95 % of G(16).

Supply (DR-8), code 16: G at 1.62 / 1.98 V against the corner's own: -0.72 / +0.53 %.

Excess phase of G at 1 MHz (DR-5, DR-11): -1.89 deg.

32-code table at tt (G in uS):

| code | G | code | G | code | G | code | G |
|---|---|---|---|---|---|---|---|
| 0 | 8.727 | 8 | 10.591 | 16 | 12.519 | 24 | 14.470 |
| 1 | 8.954 | 9 | 10.829 | 17 | 12.763 | 25 | 14.714 |
| 2 | 9.184 | 10 | 11.069 | 18 | 13.006 | 26 | 14.958 |
| 3 | 9.415 | 11 | 11.309 | 19 | 13.250 | 27 | 15.201 |
| 4 | 9.648 | 12 | 11.550 | 20 | 13.494 | 28 | 15.444 |
| 5 | 9.882 | 13 | 11.792 | 21 | 13.738 | 29 | 15.687 |
| 6 | 10.117 | 14 | 12.034 | 22 | 13.982 | 30 | 15.930 |
| 7 | 10.354 | 15 | 12.276 | 23 | 14.226 | 31 | 16.172 |

### ss_cold (ss 1.62 -40 C, res high, cap high)

Stack at code 16 (DR-1, DR-4): inputs 0.9 V, outputs 0.9 V.

| node | V |
|---|---|
| sa (follower source, ME2 source) | 0.275 |
| fa (FVF drain, MFA gate) | 0.666 |
| h1 (MD1 gate and drain) | 0.831 |
| g1 (ME1 gate) | 0.964 |
| Vsh = g1 - sa | 0.689 |

ME quiescent current I0 = 1.27 uA; cell supply current 32.7 uA (the bench's reference diodes, 8.1 uA, taken off; the two loads' I0 added).

DC sweep at code 16: G1 = 17.64 uS, G3/G1 = 0.706 V^-2, HD3 at 0.118 V peak = -52.2 dBc, at 17 mV = -85.8 dBc.
At code 0 (lowest Vb): G1 = 11.89 uS, G3/G1 = 6.766 V^-2, HD3 at 0.118 V = -32.6 dBc.

Trim law (DR-2, DR-3): G(0) / G(16) / G(31) = 11.90 / 17.65 / 23.10 uS; span -32.6 / +30.8 %, steps 1.97 to 2.07 % of G(16).

Supply (DR-8), code 16: G at 1.62 / 1.98 V against the corner's own: +0.00 / +1.30 %.

Excess phase of G at 1 MHz (DR-5, DR-11): -1.76 deg.

### ss_hot (ss 1.62 125 C, res high, cap high)

Stack at code 16 (DR-1, DR-4): inputs 0.9 V, outputs 0.9 V.

| node | V |
|---|---|
| sa (follower source, ME2 source) | 0.344 |
| fa (FVF drain, MFA gate) | 0.596 |
| h1 (MD1 gate and drain) | 0.807 |
| g1 (ME1 gate) | 0.952 |
| Vsh = g1 - sa | 0.608 |

ME quiescent current I0 = 0.87 uA; cell supply current 32.0 uA (the bench's reference diodes, 8.1 uA, taken off; the two loads' I0 added).

DC sweep at code 16: G1 = 9.87 uS, G3/G1 = 0.031 V^-2, HD3 at 0.118 V peak = -79.4 dBc, at 17 mV = -113.1 dBc.
At code 0 (lowest Vb): G1 = 6.91 uS, G3/G1 = 4.535 V^-2, HD3 at 0.118 V = -36.0 dBc.

Trim law (DR-2, DR-3): G(0) / G(16) / G(31) = 6.91 / 9.88 / 12.59 uS; span -30.1 / +27.4 %, steps 1.74 to 1.90 % of G(16).

Supply (DR-8), code 16: G at 1.62 / 1.98 V against the corner's own: +0.00 / +1.45 %.

Excess phase of G at 1 MHz (DR-5, DR-11): -2.25 deg.

### ff_hot (ff 1.98 125 C, res low, cap low)

Stack at code 16 (DR-1, DR-4): inputs 0.9 V, outputs 0.9 V.

| node | V |
|---|---|
| sa (follower source, ME2 source) | 0.378 |
| fa (FVF drain, MFA gate) | 0.546 |
| h1 (MD1 gate and drain) | 0.811 |
| g1 (ME1 gate) | 0.928 |
| Vsh = g1 - sa | 0.550 |

ME quiescent current I0 = 0.69 uA; cell supply current 31.8 uA (the bench's reference diodes, 8.1 uA, taken off; the two loads' I0 added).

DC sweep at code 16: G1 = 8.54 uS, G3/G1 = 0.775 V^-2, HD3 at 0.118 V peak = -51.4 dBc, at 17 mV = -85.0 dBc.
At code 0 (lowest Vb): G1 = 6.10 uS, G3/G1 = 5.747 V^-2, HD3 at 0.118 V = -34.0 dBc.

Trim law (DR-2, DR-3): G(0) / G(16) / G(31) = 6.10 / 8.54 / 10.95 uS; span -28.6 / +28.3 %, steps 1.70 to 1.89 % of G(16).

Supply (DR-8), code 16: G at 1.62 / 1.98 V against the corner's own: -1.55 / +0.00 %.

Excess phase of G at 1 MHz (DR-5, DR-11): -2.17 deg.

## Reading the tables

- Stack (DR-1, DR-4): at ss_cold the followers' sources sit at 0.275 V, enough for the
  flipped-follower sinks, and ME1's gate at 0.964 V leaves the shifter source 0.66 V.
- G3/G1 at code 16 is over the plan's 0.7 V^-2 at tt (1.29) and ff_hot (0.78), at it at
  ss_cold (0.71): Vb is low enough there that moderate inversion makes gm expansive; at code
  0 it is 4.5 to 6.8 V^-2. The filter's HD3 (hd3 bench, README) is nevertheless met at every
  corner, since X carries only 0.14 of the input and G1, G2 partly cancel; the margin is
  thinnest at ff_hot, whose trimmed code is low.
- Excess phase at 1 MHz is 1.8 to 2.3 deg (plan: 1 deg). At 27 C the trim absorbs it; the
  model (not built yet) must carry it (DR-11).
- Supply (DR-8): -0.72/+0.53 % from 1.62 to 1.98 V at tt (plan: 0.5 %).
