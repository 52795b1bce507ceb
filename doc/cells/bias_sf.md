# bias_sf: bias, vcm, DAC reference and source-follower replica

Leaf cell, `xschem/bias_sf.sch`. Ports `ibias vcm vbp viref vshp vshn vtrk vdd vss`.

## What it must hold

The cell sinks the bench's 10 uA in a diode, whose gate is every block's vbn, and makes vbp
for the PMOS sources. It makes vcm near 0.9 V, which must leave room at ss_cold for the cells'
bottom stack and for the out_cm row (at least 0.3 V). Its DAC reference current must let the
trim range cover every die with poly R and MIM C at independent extremes (the rc_spread row,
design review SR-3), and its currents must hold over the supply (DR-8). It also makes the
load-tracking current for the CMFB (vtrk). The supply current budget, with the DAC, is 60 uA
of the power row (at most 0.75 mW).

## How it works and why each size

- MN0 (nfet_01v8 W = 5, L = 2): the ibias diode, 10 uA, about 0.73 V; it is vbn.
- MN1 (W = 8, L = 8) and MP0 (pfet_01v8_lvt W = 16, L = 8): vbp at 4 uA; every vbp source in
  the macro is L = 8, so the currents hold over the supply (doc/notes/supply-sensitivity.md).
- vcm: two stacked nfet_01v8_lvt diodes MV1, MV2 (W = 60, L = 4) fed 2 uA by MP2: about 0.9 V at
  tt. It follows the threshold, so the buffer's output (vcm minus one body-tied Vgs) keeps its
  common mode at ss and cold, and the followers of the cells (vcm minus one Vgs) keep sa near
  0.3 V at every corner.
- DAC reference: I_ref into viref is the sum of two shares (run T1 below).
  - MVI (as MV1, gate on vcm) leaves MV2's Vgs on RREF (res_high_po_0p35, L = 206 um,
    225 kOhm), so MPR carries Vgs/RREF, about 2.05 uA. MP1 (W = 4.5 against MPR's W = 8,
    both L = 16) copies 0.56 of it into viref, 1.15 uA at tt. This share keeps the threshold
    term: Vgs is about 5 % higher at ss and lower at ff, which holds the three processes
    closer together untrimmed (doc/notes/rc-spread.md).
  - A PTAT core adds the rest. MT1 and MT2 (nfet_01v8_lvt W = 20, L = 4, MT2 eight units) run
    the same current from the mirror MT3/MT4 in weak inversion, so RT (L = 125 um, 140 kOhm)
    carries their Vgs difference, n kT/q ln 8, and the core runs 0.54 uA at tt. MT5
    (W = 13.5, L = 16) copies 1.7 times that, 0.95 uA, into viref.
  - RREF and RT are the same poly as the cells' shifter resistors, so R cancels from
    Vb = R I_DAC (design review SR-3). Vgs/RREF alone fell 19 % from 27 to 125 C and left
    the cells at their lowest Vb where HD3 was thinnest. With the PTAT share I_ref moves
    +3.2 % at -40 C and -2.7 % at 125 C, which lifts Vb at 125 C by a fifth
    (doc/notes/drift.md has why it stops there).
  - The mirrors are L = 16 because MPR against MP1 sets most of I_ref's mismatch: sigma is
    0.67 % at tt (run M2), and the spread bench takes 3 sigma at both signs.
  - Start-up: MSP (pfet_01v8_lvt W = 4, L = 16, half of MT3) copies the core's current,
    0.27 uA, into su against MSD (nfet_01v8 W = 0.42, L = 15), a small copy of the ibias diode
    that sinks about 0.11 uA. With the core running su sits near vdd and MSK (pfet_01v8
    W = 0.42, L = 1, from vdd into nt1) is off; with the core off, MSD holds su low and MSK
    feeds nt1 until the mirror turns on. Nothing senses a voltage, so leakage at ff and 125 C
    cannot hold the start-up off (doc/notes/ptat-startup.md). The core current (0.54 uA) is set
    so that nt1 and nt2, about 6 pF each, settle within 1 % in 5 us of power-up; the
    ref_startup row checks it.
- Replica: MRF1/MRF2 (W = 16, L = 2 each), MRP, MRB copy one side of the cells' flipped
  voltage follower with its input at vcm; MRS (W = 96, L = 15), RRA and RRB (L = 61 each, in
  parallel), MRN, MRI (W = 8, L = 16) and MRD (nfet_01v8 W = 14, L = 4) copy its level shifter
  at the same DAC current, each at the cells' size; MRE (three nfet_01v8 units of W = 1.2,
  L = 6, 1.5 times ME) carries 1.5 I0; MRL/MRM/MRT turn it into vtrk for the CMFB tails, whose
  devices are eight times MRT so that they carry 12 I0.
- CRF (MIM, 500 fF, 15.8 um square) from rf to vss damps the replica's follower loop. Without
  it the loop oscillated near 220 MHz and rang both CM loops through vcm and vtrk
  (doc/notes/cm-ringing.md); with it the replica peaks by 0.24 dB or less at every corner
  (follower_peak, run R8).

The cell makes no shifter bias of its own, because trim_dac drives vshp and vshn. There is no
separate vbn port, since the ibias node is vbn.

## What it measured

Operating point of the macro from a ramped supply, code 16 (run C2:
`python3 benches/cells/macro_op.py`):

Run C2 at commit 87a81f9, on the earlier four-cell core with the old replica sizes (not run
again; the present currents are those of the README's rows):

| quantity | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| vcm (V) | 0.903 | 1.057 | 0.794 | 0.710 |
| X common mode (V) | 0.901 | 1.036 | 0.806 | 0.737 |
| Y common mode (V) | 0.901 | 1.036 | 0.806 | 0.737 |
| output common mode (V) | 0.472 | 0.535 | 0.421 | 0.397 |
| vcmc of loop X (V) | 1.191 | 0.780 | 1.139 | 1.669 |
| I_ref into the DAC (uA) | 2.046 | 2.221 | 1.576 | 1.760 |
| I_DAC a shifter (uA) | 4.151 | 4.471 | 3.177 | 3.597 |
| I_f of MD (uA) | 1.346 | 1.412 | 1.245 | 1.267 |
| follower It (uA) | 10.439 | 11.178 | 9.817 | 9.723 |
| I0 of ME1 in G1 (uA) | 1.124 | 1.829 | 0.667 | 0.642 |
| load ML1 of G1 (uA) | 1.124 | 1.811 | 0.672 | 0.652 |
| replica 1.5 I0 (uA) | 1.787 | 2.784 | 1.099 | 1.086 |
| CMFB X diode (uA) | 2.136 | 3.554 | 1.260 | 1.169 |
| supply current (uA) | 228.329 | 252.012 | 199.766 | 205.088 |

That table is of the earlier reference (Vgs/RREF alone): I_ref then fell from 2.22 uA
(ss_cold) to 1.58 uA (ss_hot).

The reference against temperature, at 1.8 V with nominal R and C (run T1:
`python3 benches/cells/bias_sf_temp.py`, schematic; run T0 the same on the earlier cell at
commit 9380627):

| process | I_ref -40 C (uA) | 27 C | 125 C | ratio -40 C | ratio 125 C |
|---|---|---|---|---|---|
| tt | 2.167 | 2.100 | 2.043 | 1.032 | 0.973 |
| ss | 2.271 | 2.203 | 2.143 | 1.031 | 0.973 |
| ff | 2.063 | 1.998 | 1.946 | 1.033 | 0.974 |
| tt, Vgs/RREF alone (T0) | 2.354 | 2.050 | 1.655 | 1.148 | 0.807 |

ss stands 4.9 % and ff 4.9 % from tt (the earlier cell: +7.2 % and -6.9 %). Run M2
(`ngspice -b bias_sf_mc.sp` in benches/cells, 50 fixed-seed samples at tt_mm, with the
earlier start-up, which carries no current of the reference): I_ref mean 2.095 uA, sigma
0.67 %, largest excursion 1.38 %. The reference draws 3.2 uA of supply current more than
before (the PTAT core and MT5, less what MP1 gave up), and the start-up 0.11 uA.


## Layout

`layout/bias_sf.tcl` draws the cell on the row procedures of `layout/draw.tcl`, as in
gm_obccp (`doc/layout/bias_sf.png`). Six nfet rows sit at the bottom and five pfet rows above
them under one n-well. The cell is 105.5 um by 173.8 um (18,339 um2). MRS with its channel
takes the top 29 um, and the metal2 spines of the nets that run on more than one track take
13 um on the left.

| Row | Left to right | Matching |
|---|---|---|
| 0 | RRA RRB lying down; MRN | resistors on adjacent strips in the same direction, between dummy strips tied to vss |
| 1 | RREF in four strips of 51.5 um; MN1; MN0 | none |
| 2 | RT in two strips of 62.5 um; MSD | none |
| 3 | four MT2 units, MT1, four MT2 units, all W = 20 | MT1 on the centroid of MT2, dummies at both ends |
| 4 | MV1 MV2 MVI MVI MV2 MV1 in units of W = 30; CRF; MRD | one centroid for all three, dummies at both ends |
| 5 | MRF1 MRF2 MRF2 MRF1 in units of W = 8; MRB; MRE in three units; MRT | follower halves common-centroid with dummies at both ends |
| 6 | MP0 half; MP2 MP2 in units of W = 4; MP0 half; MRP in units of W = 8 | vbp mirror symmetric |
| 7 | MPR MP1 MP1 MPR, MPR in units of W = 4 and MP1 in units of W = 2.25; MRL MRM | I_ref mirror common-centroid |
| 8 | MT5 MT3 MT4 MT5, MT5 in units of W = 6.75; MSP | PTAT mirror symmetric, MT3 and MT4 side by side |
| 9 | MSK | none |
| 10 | MRS in units of W = 24; MRI | none |

The PTAT voltage is the Vgs difference of MT1 and MT2, so MT1 is placed in the middle of
MT2's eight units. A gradient along the row then moves MT1 and the mean of MT2 alike, and
the dummies give the outer MT2 units the same neighbours as the inner ones.

RREF and RT are folded, because single strips would make the cell about twice as wide. The
`folds` procedure joins the strips end to end on metal1 across their heads, and LVS merges
the series pieces into the schematic's single devices. Each fold adds one end resistance
(590 Ohm in the model), so the drawn RREF is 0.8 % and RT 0.4 % above the schematic's.

The model gives narrow pfets a little more current per um than wide ones at the same gate
voltage (2.4 % from W = 8 to W = 4 at L = 16). MP1 is drawn in two units against MPR's units
of W = 4, which keeps the drawn ratio within about 1 % of the schematic's. MP2 is drawn as
two units of W = 4, so vcm rises by 4 mV. vshn has a single pin, so its track is lengthened by
1 um to meet metal3's minimum area.

Run S7: `signoff run signoff/bias_sf.toml -j 2` on the working tree over commit a515fb0 ends
SIGNOFF PASS, with no DRC violation in the kit's KLayout deck or in Magic's full rules and an
LVS match. The cell's row `iref_tt` (`benches/cells/bias_sf_iref.sp`, viref into a copy of the
DAC's diode and 10 uA into ibias) reads 2.103 uA against 2.05 to 2.15 uA, 0.2 % above the
schematic's 2.100 uA. It is checked at tt only, because I_ref moves with the resistor corners,
which the macro's rows cover.
