# gm_obccp: offset-biased cross-coupled pair transconductor

Leaf cell, `xschem/gm_obccp.sch`. Ports `inp inn outp outn vshp vshn vcmc vbn vbp vdd vss`.
Four identical instances make the biquad (G1 to G4), one trim code drives all four.

## What it must hold

- G, defined as (I1 - I2) / 2 per volt of inp - inn because the drains drive a floating
  capacitor directly (design review SR-2): 12.57 uS at the trimmed code, after the trim
  has absorbed the node parasitics; the cell at code 16 sits near that so that the trim
  brackets every corner.
- G linear in the DAC current at every code (DR-2, DR-3).
- |G3/G1| <= 0.7 V^-2 at mid-code. A cell then gives -52.3 dBc at 0.118 V peak, which leaves
  the hd3 row (at most -40 dBc) room for the buffer and the rest.
- Excess phase <= 1 deg at 1 MHz (DR-5), because the -3 dB point moves about 2.5 % per degree
  and the cutoff row allows +-3 %.
- G within 0.5 % from 1.62 to 1.98 V (DR-8), because the cutoff row holds at both supplies
  with the code trimmed at 1.8 V.
- Supply current <= 35 uA, the cell's share of the power row (at most 0.75 mW).

## How it works and why each size

Each input drives a flipped voltage follower (MA1/MA2 on inp into sa, MB1/MB2 on inn into
sb) at a constant It = 8 uA from MPA/MPB; the feedback devices MFA/MFB take every other
current that lands on sa and sb (the controlled pair's, the shifter diode's), so the
followers' Vgs never moves with the signal. This is class-AB current feedback.
A level shifter lifts sa to ME1's gate g1: MS1P sources I_DAC into R1 (g1 to h1), MS1N sinks
the same I_DAC at h1, and MD1 (gate and drain at h1, source on sa) carries only the fixed
I_f from MF1. So Vsh = g1 - sa = Vgs(MD1, I_f) + R1 I_DAC. ME1 has its gate on g1 and its
source on sb, so Vgs(ME1) = Vsh + (sa - sb) = Vsh + a vin, with a = 0.87 the followers' gain
(body effect); ME2 is the mirror image. The drains drive the integrating nodes directly (no
mirror on a signal node, DR-5), the PMOS loads ML1/ML2 sit on the CMFB's vcmc.

With ME in the mobility-degraded square law (P. K. Chan, *The design of active resistors and
transconductors in a CMOS technology*, 1992, Sec. 4.5 and Appendix N), Vgs = Vth + Vb +- u/2 gives

    I1 - I2 = G1 u + G3 u^3,   G1 = (2 + th Vb) / (1 + th Vb)^2 * Koc Vb,
    G3 = -th Koc / (4 (1 + th Vb)^4),   and here u = 2 a vin,

so G into a floating capacitor is (I1 - I2) / (2 vin) = a G1, and the cell's HD3 at a peak
input Vp is (G3/G1) (2 a Vp)^2 / 4. MD1 is sized so that its Vgs at I_f sits at
ME's extrapolated threshold, so Vb = R1 I_DAC plus a small pedestal: G then goes linearly with
the DAC current (the trim law), independent of the mobility and of the poly's sheet
resistance once I_DAC itself is a voltage over RREF, the same poly (bias_sf).

Sizing, in the order it was done (the runs are in the tables below and in doc/notes/):

1. C0 = sqrt(C1 C2) = 2 pF sets G = 2 pi 1 MHz 2 pF = 12.57 uS into a floating capacitor, so
   I1 - I2 = 25.1 uS vin, and gm(ME) = 25.1 uS / (2 a) = 14.5 uS.
2. A DC sweep of one nfet_01v8_lvt at L = 2 um with its source at 0.33 V gave gm rising
   nearly linearly from Vgs = 0.62 to 0.77 V (11.7, 17.6, 23.4, 28.8 uS at W/L = 0.5 in 50 mV
   steps: 2 Koc = 114 uA/V^2 per unit W/L, extrapolated threshold 0.52 V, th about 0.6 V^-1
   from the 6 % fall of the last increment). Moderate inversion sets the curve below
   Vb = 0.1 V (the increment falls to 3.7 uS), mobility above 0.2 V.
3. Vb at mid-code about 0.13 V (R1 I_DAC = 33 kOhm x 4.05 uA) sits where gm is most nearly
   linear over the codes' +-30 %: ME W/L = 0.45 then gives gm = 14.5 uS at I0 of about 1 uA.
   ME is W = 2.2, L = 5 (11 um2, 1.65 mV threshold sigma) for matching. More area puts the
   pole of g1 (ME's gate through R1 and 1/gm of MD, about 58 kOhm) under 10 MHz: at 3.6/8 the
   excess phase of G at 1 MHz was -5.4 deg and the untrimmed cutoff left the trim's reach
   (doc/notes/hd3-hot.md).
4. R1 = 33 kOhm (res_high_po_0p35, L = 30 um): its noise is R gm = 0.48 of ME's channel noise;
   larger R lowers the current but adds noise.
5. MD1 W = 14 at L = 4 and I_f about 1.35 uA: the pedestal that puts the 32 codes at
   -29/+28 % with steps under 1.9 % at tt (trimscan); narrower shrinks the span, wider enlarges
   the steps (the three attempts are in doc/notes/trim-law-corners.md).
6. Followers W = 8, L = 2, two per input, 4 uA each: weak to moderate inversion for headroom
   (sa = 0.30 V at tt), area for 1/f (doc/notes/noise-shifter-sink.md).
7. MS1N W = 1, L = 8: long and narrow, because its noise current flows through MD1;
   MS1P, MF1 and the follower sources MPA/MPB are L = 8 so their currents hold over the
   supply (DR-8).
8. Loads W = 3, L = 2, pfet_01v8_lvt: pfet_01v8 has no headroom at ss, 1.62 V, -40 C
   (doc/notes/pmos-vth-ss-cold.md). W/L stays at 1.5 because at code 31 and ss_cold a
   lower W/L (2/3 was tried) needs a vcmc that the CMFB cannot reach. The area is what the
   CMFB's second pole allows: six loads hang on vcmx. At 3.6/2.4 (cmfb_amp's diode at
   3.48/2.4) the vcmc pole of the drawn cmfb_amp fell to 9.0 MHz at ff_hot, under the 10 MHz
   of its own row, so the loads went back to 3/2 (doc/notes/offset.md).

The figures in these steps are from the earlier sizes. The present cell has followers W=16
L=2 per half, ME as two nfet_01v8 units of W=1.2 L=6, loads W=8.4 L=5.6, shifter sources
W=96 L=15, MF W=8 L=16, MD nfet_01v8 W=14 L=4, R1 and R2 each two L=61 segments, and CFA
and CFB of 200 fF MIM.

## Offset shares

The output offset is linear in the kit's mismatch draws (a threshold shift per transistor, a
relative error per poly resistor), so `python3 benches/cells/gm_obccp_char.py --offset`
takes the output's sensitivity to a 0 V source at each gate and resistor (`tf` at the offset
bench's operating point, tt, code 16) and multiplies it by the device's Pelgrom sigma. A
group's share is the root sum of squares over its devices in all four cells. bias_sf and
trim_dac feed the four cells alike and are not split.

The first two columns were run on a copy of the tree at commit 40df59d, the second with ME at
2.2/5 and the loads at 3.6/2.4 (an attempt, since undone for the CMFB's pole); the third on
the present tree (commit a3a8efc, trim DAC pedestal 40). The 50-seed offset bench (`signoff sim signoff/semlina.toml offset --corner
tt`, first two states) gave sigma 6.53 and 5.87 mV, within the spread of 50 samples of the
linear 7.00 and 6.30 mV. All three columns are from earlier sizes (followers W=8), and the
present cell has followers W=16 L=2 per half, ME as two units of W=1.2 L=6 and loads W=8.4
L=5.6 (full list under the sizing steps above).

| group | sigma at the output, first cut (mV) | ME 2.2/5, loads 3.6/2.4 (mV) | present: ME 2.2/5, loads 3/2 (mV) | share now (%) |
|---|---|---|---|---|
| loads ML1, ML2 | 4.67 | 3.92 | 4.71 | 47.2 |
| followers MA1, MA2, MB1, MB2 | 2.69 | 2.69 | 2.69 | 15.5 |
| shifter sources MS1P, MS2P | 2.70 | 2.70 | 2.76 | 16.2 |
| controlled pair ME1, ME2 | 2.83 | 2.29 | 2.29 | 11.2 |
| shifter resistors R1, R2 | 1.19 | 1.19 | 1.23 | 3.2 |
| shifter diodes MD1, MD2 | 1.01 | 1.01 | 1.01 | 2.2 |
| shifter sinks MS1N, MS2N | 0.78 | 0.78 | 0.79 | 1.3 |
| I_f sources MF1, MF2 | 0.75 | 0.75 | 0.75 | 1.2 |
| follower sources MPA, MPB | 0.71 | 0.71 | 0.71 | 1.1 |
| out_buf | 0.64 | 0.64 | 0.64 | 0.9 |
| FVF feedback MFA, MFB | 0.09 | 0.09 | 0.09 | 0.0 |
| cmfb_amp (both) | 0.00 | 0.00 | 0.00 | 0.0 |
| all | 7.00 | 6.30 | 6.85 | 100 |

The loads dominate because their current error is I0 (gm/Id of the load, about 11 in moderate
inversion) times a 3.7 mV threshold sigma, referred to the input through 2G. Their area is
bound by the CMFB's phase margin and their W/L by the headroom of vcmc, so the row stays
open (doc/notes/offset.md).

## Follower loop

`python3 benches/cells/gm_obccp_char.py --fvf` drives inp and inn from ideal sources and
reads the follower's closed-loop response v(sa)/v(inp). Its peak over the low-frequency
value tells how well the flipped-follower loop is damped. For a two-pole loop, no peak means
about 65 deg of phase margin, +2.3 dB about 45 deg and +5.7 dB about 30 deg.

Schematic at commit 22b373f (run K1):

| corner | v(sa)/v(inp) at 100 kHz | peak (dB) | at (MHz) | -3 dB (MHz) | peak of v(fa)/v(inp) |
|---|---|---|---|---|---|
| tt | 0.850 | +8.74 | 220 | 277 | 6.56 |
| ss_cold | 0.850 | +12.27 | 261 | 330 | 9.47 |
| ss_hot | 0.843 | +4.67 | 165 | 207 | 3.47 |
| ff_hot | 0.817 | +0.87 | 104 | 165 | 1.49 |

Drawn and extracted (run K2: `signoff extract signoff/semlina.toml gm_obccp --to DIR`, then
`--fvf DIR/gm_obccp.spice`):

| corner | v(sa)/v(inp) at 100 kHz | peak (dB) | at (MHz) | -3 dB (MHz) | peak of v(fa)/v(inp) |
|---|---|---|---|---|---|
| tt | 0.850 | +5.94 | 155 | 207 | 3.86 |
| ss_cold | 0.849 | +7.18 | 185 | 247 | 4.58 |
| ss_hot | 0.845 | +4.27 | 123 | 165 | 2.89 |
| ff_hot | 0.821 | +1.22 | 87 | 138 | 1.42 |

Runs K1 and K2 are history. They are from the earlier sizes (followers W=8, no capacitor on
fa), which left about 25 to 30 deg of margin at tt and ss_cold as drawn. The present cell
has followers W=16 L=2 per half with CFA and CFB, 200 fF MIM from fa and fb to vss, and
bias_sf's replica of the follower has the same on rf (CRF).

The `follower` bench (`benches/follower.py`, row follower_peak, at most 0.82 dB with a
design target of 0.28 dB) opens every follower loop at its gate inside a copy of the macro
at code 16, so each loop sees the macro's own bias, loads and controlled pairs. It reads
v(sa)/v(gate) and refuses a loop whose response leads in phase (a right-half-plane pole
pair). Run V1 is `signoff sim signoff/semlina.toml follower --corner CORNER --schematic` at
commit de40380. Each entry is the worst loop of its kind in dB over its value at 100 kHz,
with the frequency of the peak.

| Corner | gm_obccp (G1, G2) | gm_dual | bias_sf replica | peak_db |
|---|---|---|---|---|
| tt | +0.55 at 62 MHz | +0.47 at 62 MHz | +0.85 at 71 MHz | 0.85 |
| ss_cold | +0.52 at 71 MHz | +0.39 at 71 MHz | +0.73 at 78 MHz | 0.73 |
| ss_hot | +0.51 at 45 MHz | +0.45 at 43 MHz | +0.76 at 51 MHz | 0.76 |
| ff_hot | +0.65 at 54 MHz | +0.57 at 51 MHz | +0.90 at 59 MHz | 0.90 |

The transconductors' loops meet the row at every corner, but the replica misses it at tt
(by 0.03 dB) and at ff_hot (by 0.08 dB). Run V2 prices more damping on scratch copies of the
same netlists. With 400 fF on fa and fb (14.1 um square) and 500 fF on rf (15.8 um square)
the worst loop peaks at +0.24 dB at tt and ff_hot, +0.20 dB at ss_cold and +0.22 dB at
ss_hot, under the target. At 450 fF on rf the replica still reads +0.28 dB at tt and ff_hot.
The peaks then sit at 20 to 34 MHz, still more than a decade above the signal band. Without
CRF the replica oscillates and rings the common modes (doc/notes/cm-ringing.md).

## Front end and shifter bias (also in the schematic's header)

- One follower per input, not weighted sums (3/4, 1/4). In weak and moderate inversion the
  shared-source pairs of weighted sums were the cell's worst nonlinearity (G3/G1 = -3 V^-2).
  One follower per input, with ME seeing the whole input, gave -0.62 V^-2 at the same point
  (doc/notes/weighted-sum-followers.md).
- The shifter bias takes two ports (vshp sources I_DAC into R, vshn sinks it below R) so that
  MD keeps a fixed current. vbn is unused in the cell, and the port is wired to ibias in the
  macro.

## What it measured

Run C1: `python3 benches/cells/gm_obccp_char.py` on a copy of the tree at commit 40df59d with ME at 2.2/5 in the schematics (the loads are off in this bench, so their size does not enter; bench in the script's docstring: the macro's bias diodes, I_DAC = (38 + code) x 75 nA, outputs held at 0.9 V). All figures are from the schematic.

These figures are from the earlier sizes (ME 2.2/5, followers W=8). The present cell has
followers W=16 L=2 per half, ME as two nfet_01v8 units of W=1.2 L=6, shifter sources W=96
L=15, MF W=8 L=16 and R1 and R2 each two L=61 segments (full list under the sizing steps).

### tt (tt 1.8 27 C, res nom, cap nom)

Stack at code 16 (DR-1, DR-4): inputs 0.9 V, outputs 0.9 V.

| node | V |
|---|---|
| sa (follower source, ME2 source) | 0.323 |
| fa (FVF drain, MFA gate) | 0.610 |
| h1 (MD1 gate and drain) | 0.823 |
| g1 (ME1 gate) | 0.948 |
| Vsh = g1 - sa | 0.625 |

ME quiescent current I0 = 0.97 uA; cell supply current 32.2 uA (the bench's reference diodes, 8.1 uA, taken off; the two loads' I0 added).

DC sweep at code 16: G1 = 12.71 uS, G3/G1 = 1.106 V^-2, HD3 at 0.118 V peak = -48.3 dBc, at 17 mV = -82.0 dBc.
At code 0 (lowest Vb): G1 = 8.93 uS, G3/G1 = 6.194 V^-2, HD3 at 0.118 V = -33.3 dBc.

Trim law (DR-2, DR-3): G(0) / G(16) / G(31) = 8.94 / 12.72 / 16.35 uS; span -29.7 / +28.5 %, steps 1.79 to 1.91 % of G(16).

Supply (DR-8), code 16: G at 1.62 / 1.98 V against the corner's own: -0.71 / +0.52 %.

Excess phase of G at 1 MHz (DR-5, DR-11): -2.51 deg.

32-code table at tt (G in uS):

| code | G | code | G | code | G | code | G |
|---|---|---|---|---|---|---|---|
| 0 | 8.941 | 8 | 10.804 | 16 | 12.725 | 24 | 14.664 |
| 1 | 9.169 | 9 | 11.042 | 17 | 12.967 | 25 | 14.907 |
| 2 | 9.399 | 10 | 11.280 | 18 | 13.209 | 26 | 15.149 |
| 3 | 9.630 | 11 | 11.520 | 19 | 13.452 | 27 | 15.390 |
| 4 | 9.862 | 12 | 11.760 | 20 | 13.694 | 28 | 15.632 |
| 5 | 10.096 | 13 | 12.000 | 21 | 13.937 | 29 | 15.873 |
| 6 | 10.331 | 14 | 12.241 | 22 | 14.179 | 30 | 16.114 |
| 7 | 10.567 | 15 | 12.483 | 23 | 14.422 | 31 | 16.355 |

### ss_cold (ss 1.62 -40 C, res high, cap high)

Stack at code 16 (DR-1, DR-4): inputs 0.9 V, outputs 0.9 V.

| node | V |
|---|---|
| sa (follower source, ME2 source) | 0.275 |
| fa (FVF drain, MFA gate) | 0.666 |
| h1 (MD1 gate and drain) | 0.831 |
| g1 (ME1 gate) | 0.964 |
| Vsh = g1 - sa | 0.689 |

ME quiescent current I0 = 1.33 uA; cell supply current 32.8 uA (the bench's reference diodes, 8.1 uA, taken off; the two loads' I0 added).

DC sweep at code 16: G1 = 18.16 uS, G3/G1 = 0.517 V^-2, HD3 at 0.118 V peak = -54.9 dBc, at 17 mV = -88.6 dBc.
At code 0 (lowest Vb): G1 = 12.36 uS, G3/G1 = 6.073 V^-2, HD3 at 0.118 V = -33.5 dBc.

Trim law (DR-2, DR-3): G(0) / G(16) / G(31) = 12.38 / 18.18 / 23.65 uS; span -31.9 / +30.1 %, steps 1.94 to 2.02 % of G(16).

Supply (DR-8), code 16: G at 1.62 / 1.98 V against the corner's own: +0.00 / +1.27 %.

Excess phase of G at 1 MHz (DR-5, DR-11): -2.34 deg.

### ss_hot (ss 1.62 125 C, res high, cap high)

Stack at code 16 (DR-1, DR-4): inputs 0.9 V, outputs 0.9 V.

| node | V |
|---|---|
| sa (follower source, ME2 source) | 0.344 |
| fa (FVF drain, MFA gate) | 0.596 |
| h1 (MD1 gate and drain) | 0.807 |
| g1 (ME1 gate) | 0.952 |
| Vsh = g1 - sa | 0.608 |

ME quiescent current I0 = 0.90 uA; cell supply current 32.1 uA (the bench's reference diodes, 8.1 uA, taken off; the two loads' I0 added).

DC sweep at code 16: G1 = 10.07 uS, G3/G1 = -0.161 V^-2, HD3 at 0.118 V peak = -65.0 dBc, at 17 mV = -98.7 dBc.
At code 0 (lowest Vb): G1 = 7.12 uS, G3/G1 = 3.915 V^-2, HD3 at 0.118 V = -37.3 dBc.

Trim law (DR-2, DR-3): G(0) / G(16) / G(31) = 7.12 / 10.08 / 12.75 uS; span -29.3 / +26.5 %, steps 1.68 to 1.85 % of G(16).

Supply (DR-8), code 16: G at 1.62 / 1.98 V against the corner's own: +0.00 / +1.41 %.

Excess phase of G at 1 MHz (DR-5, DR-11): -2.98 deg.

### ff_hot (ff 1.98 125 C, res low, cap low)

Stack at code 16 (DR-1, DR-4): inputs 0.9 V, outputs 0.9 V.

| node | V |
|---|---|
| sa (follower source, ME2 source) | 0.378 |
| fa (FVF drain, MFA gate) | 0.546 |
| h1 (MD1 gate and drain) | 0.811 |
| g1 (ME1 gate) | 0.928 |
| Vsh = g1 - sa | 0.550 |

ME quiescent current I0 = 0.71 uA; cell supply current 31.8 uA (the bench's reference diodes, 8.1 uA, taken off; the two loads' I0 added).

DC sweep at code 16: G1 = 8.59 uS, G3/G1 = 0.495 V^-2, HD3 at 0.118 V peak = -55.3 dBc, at 17 mV = -88.9 dBc.
At code 0 (lowest Vb): G1 = 6.18 uS, G3/G1 = 5.158 V^-2, HD3 at 0.118 V = -34.9 dBc.

Trim law (DR-2, DR-3): G(0) / G(16) / G(31) = 6.18 / 8.59 / 10.96 uS; span -28.1 / +27.6 %, steps 1.67 to 1.84 % of G(16).

Supply (DR-8), code 16: G at 1.62 / 1.98 V against the corner's own: -1.52 / +0.00 %.

Excess phase of G at 1 MHz (DR-5, DR-11): -2.87 deg.

## Reading the tables

- Stack (DR-1, DR-4): the stack tables give the followers' sources and ME1's gate at each
  corner. The flipped-follower sinks need sa near 0.27 V or more, and the shifter source
  needs about 0.6 V above g1.
- G3/G1 at code 16 is over the 0.7 V^-2 budget at tt (1.11) and under it at the other
  corners (0.52 at ss_cold, -0.16 at ss_hot, 0.50 at ff_hot). At code 0 it is 3.9 to
  6.2 V^-2, because Vb is low enough there that moderate inversion makes gm expansive. The
  filter's HD3 (hd3 bench) still meets its row at every corner, since X carries only 0.14 of
  the input and G1, G2 partly cancel. The margin is thinnest at ff_hot, whose trimmed code is
  low (doc/notes/hd3-hot.md).
- Excess phase at 1 MHz is 2.3 to 3.0 deg (budget: 1 deg), up from 1.8 to 2.3 deg with the
  larger ME. At 27 C the trim absorbs it, and the model must carry it (DR-11).
- Supply (DR-8): -0.71/+0.52 % from 1.62 to 1.98 V at tt (budget: 0.5 %).

## Layout

`layout/gm_obccp.tcl` draws the cell in Magic on the row procedures of `layout/draw.tcl`
(`make layout` writes `build/gds/gm_obccp.gds`, the picture is `doc/layout/gm_obccp.png`).
Every device is one or more of the kit's generated devices, each unit in its own guard ring,
placed box to box so that neighbours share a ring side. So each group is closed by substrate
taps (nfets) or well taps (pfets). The three nfet rows sit at the bottom and the three pfet
rows above them under one n-well. Each pin reaches up on metal2 to a metal3 track of its net
in the channel over its row (R2's ends reach down, under row 0), and nets on more than one
channel are joined by metal2 spines on the left. A metal1 rail under every row takes the
rings, the vss rails to a spine on the right and the vdd rails to one on the far left. Each
port is labelled at the left end of its track, vdd and vss on their spines, and vbn (no
device uses it) is a bare metal3 pad at the top left.

| Row | Left to right | Matching |
|---|---|---|
| 0 | R1A R2A R2B R1B lying down; MS1N MS2N | resistors common-centroid between two dummy strips tied to vss; sinks side by side |
| 1 | ME1 ME2 ME2 ME1 in units of W = 1.2; MFA MFB | controlled pair interdigitated, feedback pair side by side, dummies at both ends of each |
| 2 | MA1 MB1 MB2 MA2; MD1 MD2 MD2 MD1 in units of W = 7; CFA, CFB | follower quad common-centroid with dummies at both ends, diodes common-centroid, the MIM caps on bare substrate beside them |
| 3 | ML1 ML2 ML2 ML1 in units of W = 4.2; MF1 MF2 | loads interdigitated with dummies at both ends, I_f sources side by side |
| 4 | MPA MPB MPB MPA in units of two 8 um fingers | common-centroid |
| 5 | MS1P MS2P MS2P MS1P in units of W = 48 | common-centroid |

Dummies tie gate, source and drain to their ring, so LVS drops them. The caps' bottom
plates (metal3) reach the row's vss rail through a via2 beside capm, and their top plates go
up on metal4 to the fa and fb tracks. Metal3 must keep 1.34 um from capm (capm.11), which
sets the height of row 2. The cell is 98.3 um by 122.5 um (12,038 um2), of which the
shifter sources' row and its channel take the top 53 um. Every size is a variable at the
top of the script.

Run L3: `signoff run signoff/gm_obccp.toml -j 1` ends SIGNOFF PASS. DRC finds no violation
in the kit's KLayout deck or in Magic's full rules, LVS matches, and the planted fault
(`tests/faults/quad_unit_on_inp.patch`, the second MB unit's gate on inp) fails LVS as it
must. The extraction adds 1268 fF of wiring capacitance over the cell's nets. The main
nets carry the following (each net's total to every other net, vdd and vss included):

| Net | Wiring C (fF) | Largest parts |
|---|---|---|
| inp, inn | 14.2, 12.3 | fa or fb 4.1 to 4.6, vss 4.2 |
| sa, sb | 40.0, 39.5 | vss 12 to 13 |
| fa, fb | 63.0, 61.3 | vss 17 to 21, vbp 9.5 to 12, fa to fb 9.5 |
| h1, h2 | 53.8, 59.0 | vss 16 to 17 |
| g1, g2 | 77.5, 69.0 | vdd, vshp and vss, 12 to 21 each (the shifter sources' drains) |
| outp, outn | 23.4, 25.0 | sa or sb about 5 |
| vcmc | 21.1 | vdd 13.2 |

The cell's row, G at code 16's shifter bias on the extracted netlist
(`benches/cells/gm_obccp_g.sp`, its vshp diode the trim DAC's W = 96, L = 15 and
I_DAC = 56 x 75 nA), reads 12.16 uS at tt, inside the 9.9 to 17.6 uS that the trim can
bring to 1.00 MHz. The same deck with the same models gives 13.29 uS on the schematic and
12.14 uS on the schematic with each ME split into two W = 1.2 devices as drawn, so the
8.5 % between schematic and layout comes from the narrow units' higher threshold and not
from the wiring (doc/notes/me-narrow-units.md). The schematic now draws each ME as two
W = 1.2 units (mult = 2), so schematic and extracted runs agree, and C2 was set on the drawn
core so that the trim at tt still lands on code 16.
