# Behavioural model

The model is the biquad of `spice/semlina.spice` with its two signal blocks replaced by
Verilog-A: `model/obccp.va` for each of the four transconductor pairs (G1 and G2 in
gm_obccp, G3 and G4 the two pairs of gm_dual) and `model/out_buf.va` for the output buffer.
C1 and C2 are the design's own anti-parallel MIM halves (the kit's cap_mim_m3_1 at the run's
corner), the wire loads and the followers' well junctions are read from the macro's netlist
by `tester/model.py`, and each cmfb_amp stands as its fitted input capacitance to ground.
`model/semlina_model.spice` holds this as the subcircuit `semlina_model`, with the macro's
pins, so every bench fixture drives it unchanged. Both .va files are compiled by OpenVAF in
the run folder of each bench that uses them and loaded with `pre_osdi`.

Every parameter of the two models is fitted from sweeps of the blocks at the same corner and
at the macro's own operating point at the trimmed code, so nothing in their cards is typed
in by hand. The wire loads come from `spice/semlina.spice` each time, so there is no copy to
keep in step. C1 and C2 are written in `semlina_model.spice` as the design's values on
purpose: a capacitor drawn wrong in the macro then shows as a model_fc error (the planted
fault c2_length_from_c1).

## Equations

Transconductor (`obccp`), with v = v(inp) - v(inn):

    u = v / (1 + s / (2 pi fp))                    second pole, the cell's excess phase
    i = G1 u + G3 u^3 + G5 u^5                     into outp, out of outn
    go/2 from outp to outn                         go a side for the differential signal
    cin from inp and inn to vss, cout from outp and outn to vss

i is the cell's G as the macro defines it, (I1 - I2)/2 per volt, since the drains drive a
floating capacitor. The rows use G5 = 0, the specification's cubic. The output common mode
is held at the operating point's node voltage (vocm) by a conductance gcm = 100 uS a side
on the common mode alone, standing in for the macro's CMFB. It has no differential effect.

Buffer (`outbuf`), with vid and vic the input's difference and mean:

    vod = a1 vid + a3 vid^3
    voc = vocm + acm (vic - vicm)
    each output = voc +- vod/2 through rout, cin from each input to vss

acm is taken equal to a1, since each side is the same follower.

rout is set so that rout times the pin load (1 pF, 8 fF of wire, 150 fF of well junction)
gives the buffer's own fitted pole, so the model's output bandwidth matches the follower's.

## How it is fitted

The bench `model` (`benches/model.py`, shared code in `tester/model.py` and `tester/fit.py`)
works in this order at each corner:

1. The trim procedure at the corner's process, 1.8 V and 27 C, as in the cutoff and hd3
   benches, on the same netlist that is characterised next.
2. The macro's .op at that code, at the corner's supply and temperature, and its AC
   response. The .op gives vshp, vshn, vbp, vbn (the ibias node), vcm, vtrk, both vcmc and
   the common modes of the input, X and Y. The AC gives the transistors' cutoff and the
   gain at 100 kHz, and with it G1's peak differential input at 200 mVppd out. That peak is
   the window of the cubic fit (101.5 mV at tt).
3. One deck of block sweeps, biased from those voltages. Each gm_obccp and the gm_dual sit
   at their own input common mode, output common modes and vcmc (G1's input at the pins'
   0.90 V, G2 and the dual cell at the core's, which is 0.76 V at ff_hot), twice. G3 and G4
   are read from the dual cell's two output pairs, and the shared front end's input
   capacitance goes to G3's card alone: once driven at the input (DC
   sweep of +-0.3 V in 2 mV steps, and AC) with its outputs held, once driven at the
   outputs (AC) with its inputs held. out_buf sits on Y's common mode with the pin load,
   and each cmfb_amp on its node's common mode.
4. Fits. G1 and G3 are a least-squares fit of the odd part of the swept current over
   +-window. fp comes from the phase of the transadmittance from 100 kHz to 3.2 MHz, go
   from the output admittance at 1 kHz, and cin, cout and the cmfb_amp loads from the
   admittances at 1 MHz. The buffer's a1 and a3 come from its DC sweep over its own peak
   input, vocm from that sweep at zero, and rout from its phase from 1 to 10 MHz.
5. The model macro at the same code: AC cutoff, then HD3 from the hd3 bench's transient
   settings (5 ns fixed step, Gear-2, 20 us of settling, 10 whole periods), with the
   same linear reference in the deck for the floor.
6. At tt only, the transistor macro's transient at the same code (benches/hd3.py's own
   deck). This is the only expensive step, so the other corners skip it.

The residual of each cubic fit (largest error over its window, as a share of G1 times the
window) is the figure of the project's row `model_fit`, at most 0.15 % at every corner. A
residual r moves a cell's third harmonic by at most 4r/pi of its fundamental, and 0.19 %
is 1.5 dB on a -40 dBc harmonic, the model's HD3 design target at the hd3 row's limit.

The window matters. At tt the swept curve's own HD3 at 101.5 mV is -52.8 dBc. A cubic fitted
over +-50 mV reads -60.7, over +-101.5 mV -53.5, over +-200 mV -46.6. The curve is far from
a low-order polynomial beyond about 0.15 V, where one side of the pair leaves moderate
inversion, so a fixed wide window is wrong for every amplitude (doc/notes/model-fit-window.md).

## Agreement with the transistors

On the present dual-cell core the model rows read model_fc -0.57 % and model_hd3 +1.18 dB at
tt, the model's cutoff -0.14 to -0.67 % at the other corners, and model_fit 0.061 % or less
(run R8, README). The rest of this section is from the earlier four-cell core and was not run
again.

Run **M1**: `signoff run` of a configuration holding the model bench and its three rows at
the four locked corners, on the circuits of commit ce6fc5e with the model's files added. The
cells gm_obccp and cmfb_amp are their extracted netlists, the other blocks their
schematics, as in run R5.

| Corner | Code | fc transistors (kHz) | fc model (kHz) | fc_err_pct | HD3 model (dBc) | HD3 transistors (dBc) | hd3_err_db |
|---|---|---|---|---|---|---|---|
| tt | 12 | 1008.71 | 1005.31 | -0.34 | -60.59 | -60.24 | -0.34 |
| ss_cold | 19 | 1547.45 | 1545.15 | -0.15 | -68.55 | -68.18 (R5) | |
| ss_hot | 19 | 591.10 | 589.39 | -0.29 | -52.23 | -52.6 (R5) | |
| ff_hot | 5 | 608.66 | 607.48 | -0.20 | -41.50 | -41.79 (R5) | |

The rows model_fc (within 2 %) and model_hd3 (within 3 dB) are judged at tt. The
transistor HD3 at the other corners is the hd3 row's figure from run R5, at the same codes,
for reference only. Its floor, and the model's, is under -249 dBc at every corner. The fc
columns at 125 C and -40 C are far from 1 MHz because the trim is made at 27 C.

## Fitted parameters (run M1)

G1 cell (input at the pins) and G2 (input on Y, like G3 and G4 within 0.1 %):

| Parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| window, G1's peak input (mV) | 101.5 | 100.8 | 102.5 | 104.5 |
| G1 of the G1 cell (uS) | 12.621 | 21.500 | 8.339 | 6.680 |
| G3/G1 of the G1 cell (V^-2) | 0.822 | -0.321 | 1.303 | 4.467 |
| G1 of G2 (uS) | 12.609 | 21.284 | 8.413 | 6.875 |
| G3/G1 of G2 (V^-2) | 0.825 | -0.416 | 1.351 | 5.316 |
| fp, second pole (MHz) | 19.31 | 21.80 | 15.45 | 15.69 |
| phase of G at 1 MHz (deg) | -2.99 | -2.64 | -3.74 | -3.68 |
| go a side (nS) | 153.5 | 310.7 | 105.1 | 81.8 |
| cin a side (fF) | 55.8 | 55.8 | 58.1 | 77.0 |
| cout a side (fF) | 36.2 | 39.5 | 35.7 | 34.4 |
| cmfb_amp load a side (fF) | 1071.7 | 1198.9 | 1196.5 | 951.4 |
| buffer gain a1 | 0.9891 | 0.9884 | 0.9883 | 0.9885 |
| buffer a3 (V^-2) | -0.00103 | -0.00039 | -0.0053 | -0.0063 |
| buffer output CM (V) | 0.486 | 0.545 | 0.431 | 0.419 |
| buffer rout (Ohm) | 3271 | 2833 | 4053 | 4022 |
| fit residual, worst (%) | 0.055 | 0.031 | 0.035 | 0.040 |

The single pole fits the transadmittance's phase within 0.12 deg up to 3.2 MHz at every
corner. At ff_hot the G1 cell differs from the others (G3/G1 4.47 against 5.32 V^-2, cin 77
against 57 fF) because its input sits at 0.90 V and theirs at 0.76 V, which is why each
instance has its own card.

## Long records

`make model-sweeps` (outside CI) runs `benches/model_sweeps.py` at the four corners, three at
once. It repeats the trim, the .op, the sweeps and the fit, then runs the model at five
amplitudes (50 to 400 mVppd at 100 kHz) and five tones (10 to 300 kHz at 200 mVppd). Each
point uses a 5 ns fixed step over 10 or more whole periods after 20 us (5 periods at 10 kHz
and 12 at 30 and 300 kHz, to stay whole and within 100 000 steps). The results go to
`build/model-sweeps/CORNER.csv`, failures included.

Two forms of the cells run at each point:
- `cubic`, the cards of the model rows (G1, G3 over G1's peak input at 200 mVppd);
- `fifth`, G1, G3 and G5 fitted again over the record's own peak input at G1.

The fifth-order form is the one for the long records. At tt the transistors were run at the
ends of the amplitude sweep to check it:

| Output, 100 kHz | Transistors | fifth | cubic |
|---|---|---|---|
| 50 mVppd | -96.8 | -95.6 | -84.5 |
| 200 mVppd | -60.2 | -59.8 | -60.6 |
| 400 mVppd | -42.5 | -42.2 | -49.0 |

Run **M1S**: `make model-sweeps` on the same tree as M1 (4.8 minutes on 8 cores, 7.5
minutes of CPU, SIGNOFF PASS on its two rows). HD3 and HD5 of the `fifth` form in dBc:

| Point | tt HD3 | tt HD5 | ss_cold HD3 | ss_cold HD5 | ss_hot HD3 | ss_hot HD5 | ff_hot HD3 | ff_hot HD5 |
|---|---|---|---|---|---|---|---|---|
| 50 mVppd, 100 kHz | -95.6 | -118.4 | -89.2 | -130.9 | -79.0 | -119.5 | -64.4 | -114.9 |
| 100 mVppd, 100 kHz | -79.2 | -94.7 | -77.8 | -106.4 | -66.2 | -96.1 | -52.6 | -90.9 |
| 200 mVppd, 100 kHz | -59.8 | -72.6 | -69.3 | -81.2 | -52.0 | -74.8 | -41.5 | -67.3 |
| 300 mVppd, 100 kHz | -48.8 | -62.9 | -67.0 | -67.0 | -43.5 | -65.7 | -36.1 | -54.7 |
| 400 mVppd, 100 kHz | -42.2 | -60.1 | -54.6 | -59.2 | -38.1 | -62.7 | -32.9 | -46.6 |
| 200 mVppd, 10 kHz | -79.1 | -91.9 | -72.6 | -98.6 | -71.7 | -92.2 | -56.9 | -82.1 |
| 200 mVppd, 30 kHz | -70.2 | -82.8 | -72.2 | -91.3 | -62.2 | -83.7 | -51.1 | -75.1 |
| 200 mVppd, 200 kHz | -54.3 | -69.8 | -65.2 | -76.0 | -49.6 | -77.9 | -38.6 | -79.4 |
| 200 mVppd, 300 kHz | -52.8 | -72.3 | -62.6 | -75.2 | -53.6 | -84.6 | -42.1 | -77.5 |

Every floor of the linear reference lies at least 87.9 dB below its harmonic (the cubic
form's HD3 at ss_cold, 50 mVppd, is the closest), and no point failed. Two things stand out. HD3 rises
from 100 to 200 kHz at every corner because X's swing grows towards the cutoff, and at
ff_hot it reaches -38.6 dBc at 200 kHz, over the -40 dBc that the hd3 row holds at 100 kHz.
At ss_cold G3 is small (G3/G1 -0.32 V^-2), so above 200 mVppd HD5 is as large as HD3.

## HD3 shares in the hd3 bench

The hd3 bench reuses the same .op, DC sweeps and cubic fits (no AC, no model run) to print
each part's share of the HD3 it measures. Each cell's cubic is carried through the linear
biquad of the measured cutoff (`tester.fit.biquad_hd3`): G1's and G2's third harmonics
enter X with opposite signs and cancel to 0.42 of one at 100 kHz, and G3 and G4 see only
X's small swing. The buffer's share is its own cubic at Y's swing. The two extra runs take
about 9 s of a 155 s bench. Run H1, `signoff sim signoff/semlina.toml hd3` at each corner
on the same tree as M1:

| dBc | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| hd3_dbc, transistors | -60.2 | -68.2 | -52.6 | -41.8 |
| hd3_cells_dbc | -61.1 | -69.1 | -52.4 | -40.8 |
| hd3_buffer_dbc | -111.4 | -120.1 | -97.0 | -95.1 |

The cells carry all of the HD3 at every corner. The estimate leaves out the cells' excess
phase and their terms above the cubic, so it sits within 1 dB of the transistors and is
not a row.

## Planted fault

`tests/faults/c2_length_from_c1.patch` draws one anti-parallel half of C2 in the macro 25.0 um
by 11.5 um, its length copied from the C1 lines above it. The trim still finds a code, so the
cutoff row does not see the slip, but the transistors' cutoff at that code no longer matches
the model, which keeps the design's C2. The `[[fault]]` `c2_length_from_c1` in
`signoff/semlina.toml` expects `spec:model_fc` to fail; its result is in the sign-off run
(README). Earlier C2 sizes carried a slip of two swapped digits (21.4 um for 24.1 um on the
four-cell core, which read model_fc -8.45 % at tt, and 26.4 um for 24.6 um).
