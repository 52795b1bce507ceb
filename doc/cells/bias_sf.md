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
- DAC reference: MVI (as MV1, gate on vcm) leaves MV2's Vgs on RREF (res_high_po_0p35, L =
  206 um, 225 kOhm): I_ref = Vgs/RREF, about 2 uA, copied into viref by MPR/MP1 (L = 8).
  RREF is the same poly as the cells' shifter resistors, so R cancels from Vb = R I_DAC and
  the cutoff goes as K Vgs / C (doc/notes/rc-spread.md).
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

I_ref falls from 2.22 uA (ss_cold) to 1.58 uA (ss_hot): Vgs/RREF is CTAT, which with the mobility makes the cutoff drift over temperature (the drift stretch row, README); a reference nearer PTAT is the next step for drift.

