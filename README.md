# Semlina

Semlina is a trimmed second-order Butterworth gm-C lowpass hard macro for SKY130
(sky130_fd_pr), with a 1.00 MHz cutoff: the anti-alias filter ahead of the ADC of a
current-sense telemetry channel. It takes a differential input at a 0.9 V common mode
through 1 kOhm per side, a 10 uA bias current and a 5-bit cutoff trim word on pins, runs from
1.62 to 1.98 V over -40 to 125 C, and drives a 1 pF sampler on each output.

This is the first cut: the whole filter on transistors, working at the typical corner, with
a bench for every transistor row of the specification. The corner and mismatch campaign, the
layout of the transconductor and the common-mode amplifier, the behavioural model and the
trim register come next (see "Status").

## Block diagram

```
               +------------------------------ X (C1 = 1.414 pF) -------------------------+
 inp/inn -->[G1]--> X     X <--[G2]-- Y (sign swapped)      X <--[G4]-- X (damping)        |
               +---------------------------------------------------------------------------+
                  X -->[G3]--> Y (C2 = 2.828 pF) -->[out_buf]--> outp/outn (1 pF each)

   cmfb_amp on X, cmfb_amp on Y: sense each node pair's common mode, drive the cells' PMOS loads
   ibias -->[bias_sf]--> vbn, vbp, vcm, I_ref = Vgs/RREF, load-tracking replica (vtrk)
   trim0..4 -->[trim_dac]--> I_DAC = (38 + code) x 75 nA (at I_ref = 2 uA) --> the four cells' level shifters

   C1 s VX = G (Vin - VY - VX),  C2 s VY = G VX,  w0 = G / sqrt(C1 C2),  Q = sqrt(C1/C2)
```

| Block | Source | What it is |
|---|---|---|
| `gm_obccp` | `xschem/gm_obccp.sch` | offset-biased cross-coupled pair transconductor, G = (I1 - I2)/2 per volt = 12.57 uS (docs/cells/gm_obccp.md) |
| `cmfb_amp` | `xschem/cmfb_amp.sch` | continuous-time common-mode feedback of one node pair (docs/cells/cmfb_amp.md) |
| `bias_sf` | `xschem/bias_sf.sch` | bias, vcm, DAC reference and the source-follower replica (docs/cells/bias_sf.md) |
| `trim_dac` | `xschem/trim_dac.sch` | 5-bit binary-weighted steered current DAC on a 38-unit pedestal (docs/cells/trim_dac.md) |
| `out_buf` | `xschem/out_buf.sch` | two body-tied lvt source followers (docs/cells/out_buf.md) |
| `semlina` | `spice/semlina.spice` | the macro: the blocks above, C1 and C2 as anti-parallel MIM halves |

## Results

All figures are from the schematic (no layout yet) and from run **R2**: `signoff run
signoff/semlina.toml` at commit 87a81f9, whose `build/signoff/semlina/spec/table.md` is copied
here unchanged; the per-corner table below is from the same run's `spec/values.csv`. Noise is
a .noise estimate. Offset (tt, 50 seeds): mean - 3 sigma = -19.0 mV, mean + 3 sigma = +20.2 mV against
+-12 mV (pending). Power at tt, code 16: 0.411 mW. Untrimmed spread with res and cap at
independent extremes (rc_spread): every die brackets 1.00 MHz, least margin 7.3 %. The model
rows are not measured (no model yet). R2 ran before `signoff/pending` existed, so its verdict
was SIGNOFF FAIL; with the pending list the same run ends SIGNOFF OPEN (CI).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| HD3 of a 100 kHz tone at 200 mVppd differential output, at the trimmed code; drawn core extracted | at most -40 | -41.188 | dBc | ff_hot | -75.898 | -41.188 | met on the schematic |
| stretch: HD3 of the same tone | at most -46 | -41.188 | dBc | ff_hot | -75.898 | -41.188 | missed on the schematic (stretch) |
| -3 dB cutoff against 1.00 MHz; code chosen by the trim procedure at 1.8 V and 27 C for each process corner | at least -3, at most 3 | -1.8048 | % | ff_hot temp=27 vdd=1.62 | -1.8048 | 0.88657 | met on the schematic |
| stretch: cutoff against 1.00 MHz over temperature, after the trim at 27 C | at least -10, at most 10 | 59.137 | % | tt temp=-40 vdd=1.8 | -39.916 | 59.137 | missed on the schematic (stretch) |
| 1 - fc(code 0)/fc(code 16) | at least 25 | 26.609 | % | ff_hot | 26.609 | 30.66 | met on the schematic |
| fc(code 31)/fc(code 16) - 1 | at least 25 | 26.469 | % | ff_hot | 26.469 | 28.089 | met on the schematic |
| largest step fc(c+1) - fc(c) between adjacent codes, as a share of fc(code 16) | at most 2 | 1.9234 | % | ss_cold | 1.7838 | 1.9234 | met on the schematic |
| integrated differential output noise, 1 kHz to 2 MHz, at the trimmed code (.noise) | at most 250 | 148.58 | uVrms | ff_hot | 126.32 | 148.58 | met on the schematic |
| phase margin of the common-mode feedback loop at each integrating node | at least 55 | 67.686 | deg | ff_hot | 67.686 | 74.264 | met on the schematic |
| output and integrator common modes within 10 mV of their final values after a 10 us supply ramp | at most 20 | 3.3695 | us | ss_hot | 1.216 | 3.3695 | met on the schematic |
| output common mode into the 1 pF samplers | at least 0.3 | 0.39655 | V | ff_hot | 0.39655 | 0.53496 | met on the schematic |
| differential output offset, mean and 3 sigma | at least -12, at most 12 | 20.166 | mV | tt, 3sigma of 50 samples | -19.021 | 20.166 | missed on the schematic |
| all supply current, the 10 uA bias included, times VDD | at most 0.75 | 0.41099 | mW | tt | 0.41099 | 0.41099 | met on the schematic |
| cutoff of the Verilog-A model against the transistors | at least -2, at most 2 |  | % |  |  |  | not measured |
| HD3 of the Verilog-A model against the transistors | at least -3, at most 3 |  | dB |  |  |  | not measured |
| integrator common modes against vcm at the end of the supply ramp (worse of X and Y) | at least -50, at most 50 | 27.387 | mV | ff_hot | -20.784 | 27.387 | met on the schematic |
| least margin of 1.00 MHz inside [fc(0), fc(31)] over 3 processes x 9 res/cap pairs | at least 0 | 7.3055 | % | tt | 7.3055 | 7.3055 | met on the schematic |

Per corner (R2):

| Figure (row) | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| HD3 at 200 mVppd, 100 kHz, trimmed (hd3), dBc | -55.1 | -75.9 | -49.5 | -41.2 | <= -40 (stretch -46) |
| cutoff error at 1.62 V after the trim (cutoff), % | -1.33 | -1.65 | -1.65 | -1.80 | +-3 |
| cutoff error at 1.98 V after the trim (cutoff), % | +0.89 | +0.67 | +0.67 | +0.31 | +-3 |
| cutoff drift at -40 C, 1.8 V (drift, stretch), % | +59.1 | +58.8 | +58.8 | +57.5 | +-10 |
| cutoff drift at 125 C, 1.8 V (drift, stretch), % | -39.9 | -39.9 | -39.9 | -39.9 | +-10 |
| trim span down (trim_span_down), % | 29.0 | 30.7 | 27.7 | 26.6 | >= 25 |
| trim span up (trim_span_up), % | 27.8 | 28.1 | 27.3 | 26.5 | >= 25 |
| largest trim step (trim_step), % | 1.86 | 1.92 | 1.82 | 1.78 | <= 2 |
| output noise 1 kHz to 2 MHz, .noise estimate (noise), uVrms | 135.5 | 126.3 | 145.6 | 148.6 | <= 250 |
| CMFB phase margin, worse loop (cmfb_pm), deg | 69.4 | 71.8 | 74.3 | 67.7 | >= 55 |
| CM settling after the supply ramp (cm_settle), us | 1.22 | 2.41 | 3.37 | 1.32 | <= 20 |
| output common mode (out_cm), V | 0.472 | 0.535 | 0.421 | 0.397 | >= 0.3 |
| integrator CM against vcm (core_cm, own row), mV | -2.0 | -20.8 | +12.8 | +27.4 | +-50 |

## Running it

Two commands, from the project's root:

```
make signoff    # the main job: leaf-cell netlists from xschem, then `signoff run signoff/semlina.toml`
make test       # the tests of the trim procedure and its measurement code (pytest)
```

`bash .ci/run` does both on a fresh machine (it installs make, patch, numpy and pytest) and
prints `signoff/pending`. The project needs these tools, which this kind of machine carries:
ngspice (45), xschem, the SKY130 kit under `$PDK_ROOT` (sky130A), Python 3 with numpy, and
**`signoff`**, the project's sign-off tool. The last line of `signoff run` is its verdict, and
only **SIGNOFF PASS** is signed off. Today it ends **SIGNOFF OPEN**: every failure stands in
`signoff/pending`, with its figure and corner.

A bench at one corner, while designing: `signoff sim signoff/semlina.toml BENCH --corner tt`.
Cell characterisation: `python3 benches/cells/gm_obccp_char.py`, `python3
benches/cells/macro_op.py`, and the plain decks `benches/cells/*.sp` (headers say how).

## How it is checked

The specification's rows are locked in `signoff/semlina.limits.toml` (a copy of the lock;
never edited here). `signoff/semlina.toml` adds the leaf cells, the benches and two rows of
the project's own from the second review of the plan: `core_cm` (the integrators' common
modes end within 50 mV of vcm after the supply ramp) and `rc_spread` (every die brackets 1.00
MHz with poly R and MIM C at independent extremes). One planted fault,
`tests/faults/swap_g2_sign.patch` (G2's outputs swapped), must make the cutoff row fail.

| Bench | File | What it measures |
|---|---|---|
| cutoff | benches/cutoff.py | trim at the process, 1.8 V, 27 C (tester/trim.py), then the -3 dB frequency at 1.62 and 1.98 V (and -40, 125 C for the drift stretch row) |
| hd3 | benches/hd3.py | trim, then HD3 of 100 kHz at 200 mVppd at the pins from a 5 ns fixed-step transient over 10 whole periods after 20 us; prints the floor of a linear reference in the same deck |
| noise | benches/noise.py | trim, then .noise of v(outp, outn) with the 1 kOhm input resistors, 1 kHz to 2 MHz, with the 1/f share |
| trimscan | benches/trimscan.sp | fc at all 32 codes: spans and largest step |
| cmloop | benches/cmloop.sp | both CM loops by Middlebrook's double injection at the macro's probes; the worse margin |
| supply | benches/supply.sp | 10 us supply ramp with the bias following: settling, output CM, integrator CM against vcm |
| offset | benches/offset.sp | 50 seeded mismatch samples at tt, code 16, from a transient |
| power | benches/power.sp | tt, code 16, all supply current with the 10 uA bias, averaged over a transient |
| spread | benches/spread.py | untrimmed fc(0), fc(16), fc(31) for 3 processes x 9 res/cap pairs at 1.8 V, 27 C |

The trim procedure (`tester/`) works as a production tester would: gain at 1 kHz and at
1 MHz, a 5-bit binary search for -3.01 dB, then the final code against its upper neighbour
(the nearer wins), a log of every step, refusal of a sign-swapped or far-off filter.

## Status

Built: the five leaf cells and the macro on transistors (schematic), every transistor row's
bench at every corner, the trim procedure and its tests. Not built yet (each stands in
`signoff/pending` under a key of its own): the layout of `gm_obccp` and `cmfb_amp` with their
extraction, so no figure is yet "on the extracted core"; the Verilog-A model and the model
rows; the trim register `rtl/trim_reg.sv`. Design failures met on the way, with their causes
and fixes: `docs/notes/`. The project's review of the plan's faults: `docs/review.md`.
Per-cell notes: `docs/cells/`.

## Folders

    xschem/   leaf cells          spice/    the macro          benches/  benches and cell decks
    tester/   trim procedure      tests/    pytest, cases/     signoff/  sign-off configuration, pending
    docs/     cell notes, review, design notes                 tools/    schematic drafting
