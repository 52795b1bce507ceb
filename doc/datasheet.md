# Semlina datasheet

Semlina is a second-order Butterworth lowpass for SKY130 with a trimmed 1.00 MHz cutoff. It is
a hard macro meant to sit in front of the ADC of a current-sense telemetry channel, where it
removes everything above the sampler's Nyquist band. The filter is a gm-C biquad with four
identical transconductors (offset-biased cross-coupled pairs), continuous-time common-mode
feedback on both integrating node pairs, a 5-bit current DAC that sets the cells' shifter bias,
and a source-follower buffer that drives a 1 pF sampler on each output. A 5-bit trim register
holds the trim word.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `inp`, `inn` | in | differential input, common mode 0.9 V; the source has 1 kOhm per side |
| `outp`, `outn` | out | buffered differential output, each into a 1 pF sampler; common mode 0.41 V or more |
| `ibias` | in | 10 uA bias current into an NMOS diode (about 0.6 V) |
| `trim0` to `trim4` | in | trim word, 0 V or VDD, `trim0` the LSB; code 16 is mid-scale |
| `vdd` | supply | 1.62 to 1.98 V |
| `vss` | supply | ground and substrate |

The trim register (`rtl/trim_reg.sv`, doc/trim_reg.md) drives `trim0` to `trim4` from the
chip's logic. It loads on a clock edge while `trim_we` is high and resets to code 16.

## Block diagram

```
               +------------------------------ X (C1 = 1.414 pF) -------------------------+
 inp/inn -->[G1]--> X     X <--[G2]-- Y (sign swapped)      X <--[G4]-- X (damping)        |
               +---------------------------------------------------------------------------+
                  X -->[G3]--> Y (C2 = 2.828 pF) -->[out_buf]--> outp/outn (1 pF each)

   cmfb_amp on X, cmfb_amp on Y        ibias -->[bias_sf]--> vbn, vbp, vcm, I_ref, vtrk
   trim_reg --> trim0..4 -->[trim_dac]--> I_DAC = (40 + code) x 75 nA --> the four cells' level shifters
```

With four equal transconductances G, w0 = G / sqrt(C1 C2) and Q = sqrt(C1 / C2) = 0.707, so Q
is set by a capacitor ratio and the trim moves only w0. G is proportional to the shifters'
overdrive, which is R I_DAC, so the cutoff is linear in the trim code: each LSB moves it by
about 1.8 % of its mid-scale value.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply `vdd` | 1.62 | 1.80 | 1.98 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Input common mode | | 0.90 | | V |
| Bias current into `ibias` | | 10 | | uA |
| Load on each output | | 1 | | pF |
| Output amplitude for the HD3 row | | 200 | | mVppd |

The corners that every row is judged at are tt (typical, 1.80 V, 27 C), ss_cold (slow, 1.62 V,
-40 C, poly resistance and MIM capacitance high), ss_hot (slow, 1.62 V, 125 C, high R and C) and
ff_hot (fast, 1.98 V, 125 C, low R and C). The trim is always chosen at the die's process,
1.8 V and 27 C, as a production tester would, and the rows are then measured at the corner's
supply and temperature.

## Electrical characteristics

Figures come from run **R6**, `signoff run signoff/semlina.toml -j 8` at commit ea728af. The
marks say what each figure was measured on:

- **X**: the macro on transistors with the drawn core extracted (every gm_obccp and cmfb_amp
  is its extracted netlist; bias_sf, trim_dac and out_buf are schematics with estimated
  wire loads).
- **N**: the same netlist, noise from ngspice's .noise analysis (an estimate; the transistors
  are silent in a transient).
- **M**: the Verilog-A model against the X netlist at the same code.
- **L**: the trim register's logic benches and its routed layout.

Unless a row says otherwise, the trim is chosen at the die's process, 1.8 V and 27 C, and the
row is measured at the corner's supply and temperature.

| Parameter | Condition | tt | ss_cold | ss_hot | ff_hot | Limit | Unit | Mark |
|---|---|---|---|---|---|---|---|---|
| Trimmed code | trim at 1.8 V, 27 C | 12 | 19 | 19 | 5 | | | X |
| Cutoff error | 1.8 V, 27 C | +0.87 | | | | +-3 | % | X |
| Cutoff error | 1.62 V, 27 C | -0.36 | -1.90 | -1.90 | -0.15 | +-3 | % | X |
| Cutoff error | 1.98 V, 27 C | +1.90 | +0.45 | +0.45 | +2.01 | +-3 | % | X |
| Cutoff drift (stretch) | -40 C, 1.8 V | +60.5 | +57.8 | +57.8 | +60.4 | +-10 | % | X |
| Cutoff drift (stretch) | 125 C, 1.8 V | -39.8 | -40.2 | -40.2 | -39.7 | +-10 | % | X |
| Trim span down, 1 - fc(0)/fc(16) | | 28.4 | 29.7 | 27.8 | 26.6 | >= 25 | % | X |
| Trim span up, fc(31)/fc(16) - 1 | | 27.2 | 27.2 | 27.4 | 26.4 | >= 25 | % | X |
| Largest trim step | | 1.82 | 1.87 | 1.84 | 1.78 | <= 2 | % | X |
| Largest trim step, mean + 3 sigma | 20 seeds | 1.96 | | | | <= 2 | % | X |
| HD3 | 100 kHz, 200 mVppd out | -60.2 | -68.2 | -52.6 | -41.8 | <= -40 (stretch -46) | dBc | X |
| Output noise | 1 kHz to 2 MHz | 138.1 | 129.8 | 147.1 | 149.7 | <= 250 | uVrms | N |
| CMFB phase margin | worst loop, codes 0, 16, 31 | 61.0 | 63.3 | 67.8 | 59.6 | >= 55 | deg | X |
| DAC copy-loop phase margin | worst of codes 0, 16, 31 | 70.4 | 72.3 | 69.7 | 67.8 | >= 55 | deg | X |
| Common-mode settling | 10 us supply ramp, to 10 mV | 1.36 | 2.53 | 3.59 | 1.65 | <= 20 | us | X |
| Output common mode | into 1 pF | 0.483 | 0.547 | 0.433 | 0.410 | >= 0.3 | V | X |
| Integrator common mode against vcm | end of the supply ramp | +9.5 | -9.3 | +25.2 | +40.6 | +-50 (project) | mV | X |
| Output offset, mean + 3 sigma | code 16, 50 seeds | +18.1 (-15.9 at mean - 3 sigma) | | | | +-12 | mV | X |
| Power | code 16, 10 uA bias included | 0.416 | | | | <= 0.75 | mW | X |
| Untrimmed spread, least margin | 3 processes x 9 R/C pairs | 7.3 | | | | >= 0 (project) | % | X |
| Model cutoff against transistors | trimmed code | -0.34 | -0.15 | -0.29 | -0.20 | +-2 (tt) | % | M |
| Model HD3 against transistors | 100 kHz, 200 mVppd | -0.34 | | | | +-3 (tt) | dB | M |
| Model fit residual | G1's peak input | 0.055 | 0.031 | 0.035 | 0.040 | <= 0.15 (project) | % | M |
| Register testbench failures | 7 dies, 156 checks | 0 | | | | 0 | | L |
| Register outputs x or z after reset | Icarus | 0 | | | | 0 | | L |
| Register worst slack, slow corner | 50 ns clock, 5 % derate | 1.71 (hold) | | | | >= 0 | ns | L |
| Register worst slack, fast corner | 50 ns clock, 5 % derate | 0.40 (hold) | | | | >= 0 | ns | L |
| Register routing and DRC violations | | 0 | | | | 0 | | L |

The model's cutoff error at ss_cold, ss_hot and ff_hot is printed by the model bench (run
M1); the locked model rows are judged at tt. The output offset misses its limit: the cells'
PMOS loads carry almost half of its variance, and the controlled pair and the followers alone
use nearly all of the sigma that the limit allows. With every lever together on the schematic
(run S11), the 50 seeds give 11.3 mV. That costs the DAC loop's phase margin, HD3 at ff_hot
(-40.35 dBc) and 0.667 mW. A new cell that serves G3 and G4 from one front end gives
8.3 mV on the schematic (run D1), but misses three other rows there (run D4). It is not
drawn yet (doc/notes/offset.md). The cutoff drift over temperature is a stretch goal and is
missed because the DAC reference is CTAT (doc/notes/drift.md), so an application that
needs the cutoff held over temperature must retrim or follow the die temperature.

## Trim procedure

The cutoff is trimmed once per die, at 1.8 V and 27 C, with the filter driven as in
operation (0.9 V common mode, 1 kOhm per side, 10 uA into `ibias`, 1 pF on each output). The
tester measures the differential gain at 1 kHz, which is the reference, and at 1 MHz, and
looks for the code where their ratio is -3.01 dB. A higher code gives a higher cutoff.

1. Release `rst_n`. The register holds code 16.
2. Starting from code 16, test the bits MSB first. For each trial, load the code (hold
   `trim_we` high for one rising edge of `clk`), measure both gains and compare the ratio
   with -3.01 dB. At or above the target the bit is cleared, below it the bit is kept.
3. After five decisions the search stands on a code c. Compare c with c + 1 (already
   measured unless c is 31) and keep the one nearer to -3.01 dB.
4. Load the chosen code again and read it back. The search leaves its last trial in the
   register, and that is often not the chosen code (review row MR-5).
5. A die whose code 31 is still below the target, or whose code 0 is above it, is out of
   range and is rejected, with its end code loaded. So is a die whose first reading is so far
   off that no code could reach 1 MHz (for example one with a swapped feedback sign).

`tester/trim.py` implements these steps, and every bench that trims logs them. Here is the
log of the typical die on the drawn core (run P1, noise bench at tt):

```
# step code  g_ref_dB  g_test_dB  ratio_dB  decision
   1    16    -0.142     -2.394    -2.251  at or above target: clear bit 4 -> 0
   2     8    -0.138     -3.897    -3.759  below target: keep bit 3 (code must rise) -> 8
   3    12    -0.140     -3.066    -2.925  at or above target: clear bit 2 -> 8
   4    10    -0.139     -3.460    -3.321  below target: keep bit 1 (code must rise) -> 10
   5    11    -0.140     -3.258    -3.118  below target: keep bit 0 (code must rise) -> 11
compare code 11 (-3.118 dB, 0.108 dB off) with code 12 (-2.925 dB, 0.085 dB off): keep 12
FINAL code 12 ratio -2.925 dB after 5 measurements
```

Code 12 is then loaded and read back. The search on the trim register itself, including
this die, the two dies of MR-5 and both out-of-range ends, is checked by the register's
testbench (doc/trim_reg.md).

## Plots

The magnitude response at codes 0, 16 and 31, on the drawn core at tt (run P1). The trim
moves the cutoff from 778 kHz to 1382 kHz without changing the response's shape, because Q
is set by C1/C2.

![Magnitude response at codes 0, 16 and 31](plots/response.png)

The differential output noise density at the trimmed code, from .noise (run P1). The
flicker share of the 1 kHz to 2 MHz band is 6.6 %.

![Output noise density](plots/noise.png)

The output offset over 50 mismatch seeds at code 16 (run P1, the same seeds as the offset
row). The spread is set mostly by the cells' PMOS loads (doc/cells/gm_obccp.md).

![Offset histogram](plots/offset.png)

HD3 against output amplitude at 100 kHz, from the Verilog-A model's long records (run M1S,
fifth-order cards refitted at each amplitude, doc/model.md).

![HD3 against amplitude](plots/hd3_amplitude.png)

## Behavioural model

`model/obccp.va` and `model/out_buf.va` stand in for the transconductors and the buffer, with
every parameter fitted from block sweeps at the macro's own operating point at the trimmed
code of each corner (doc/model.md). Against the transistors at the same code (run M1):

| Corner | Code | Cutoff, model against transistors | HD3, model against transistors |
|---|---|---|---|
| tt | 12 | -0.34 % (row: within 2 %) | -60.59 against -60.24 dBc, -0.34 dB (row: within 3 dB) |
| ss_cold | 19 | -0.15 % | -68.55 against -68.18 dBc (R5) |
| ss_hot | 19 | -0.29 % | -52.23 against -52.6 dBc (R5) |
| ff_hot | 5 | -0.20 % | -41.50 against -41.79 dBc (R5) |

The model's long records (run M1S, `make model-sweeps`) give HD3 and HD5 from 50 to
400 mVppd and from 10 to 300 kHz at each corner. Two results matter to a user. At ff_hot,
HD3 at 200 mVppd reaches -38.6 dBc for a 200 kHz tone, above the -40 dBc that holds at
100 kHz, because the first integrator's swing grows towards the cutoff. At 400 mVppd HD3 is
-42.2 dBc at tt and -32.9 dBc at ff_hot.

## Layout

The transconductor and the common-mode amplifier are drawn in Magic (`layout/`) and signed
off on their own, DRC-clean in the kit's KLayout deck and in Magic's full rules and LVS-clean
(runs G2 and L2). Every instance of them in the macro simulates its extracted netlist.

| Cell | Size | Wiring capacitance | Own row |
|---|---|---|---|
| gm_obccp | 89.5 x 73.0 um (6534 um2) | 607 fF | G at code 16, tt: 11.69 uS (9.9 to 17.6) |
| cmfb_amp | 1855 um2 | 156 fF | vcmc bandwidth 12.8 MHz at ff_hot (at least 10) |

![gm_obccp](layout/gm_obccp.png)

![cmfb_amp](layout/cmfb_amp.png)

The rest of the macro (bias_sf, trim_dac, out_buf, C1, C2) is not drawn yet. Its nets carry
wire loads estimated from the floorplan sketch in doc/floorplan.md.

## Runs

| Run | What was run | Tree |
|---|---|---|
| R6 | `signoff run signoff/semlina.toml -j 8`: every row at every corner, the planted faults | commit ea728af |
| P1 | `signoff sim signoff/semlina.toml noise offset --corner tt`, then `tools/plots.py` (the AC response at codes 0, 16 and 31 from that run's header and cells) | commit 113c669, whose circuits are those of ea728af |
| M1, M1S | the model bench at the four corners, and `make model-sweeps` (doc/model.md) | the circuits of commit ce6fc5e (unchanged since) with the model's files of ea728af |
| L1, F1 | `signoff sim signoff/semlina.toml logic` and `flow` (doc/trim_reg.md) | the register of commit ce6fc5e |
| G2, L2 | `signoff run signoff/gm_obccp.toml` and `signoff run signoff/cmfb_amp.toml` | commit b1c9789, whose layouts are those of ea728af |
| S8, S11 | offset attempt 5: on S8 the offset bench (50 seeds, tt), power at tt, cmloop at ff_hot, supply at ss_cold, trimscan at ss_hot and spread; on S11 the offset bench, power at tt, cmloop at ff_hot, dacloop at ss_hot, hd3 at ff_hot, cutoff and noise at ss_hot; all `--schematic`, on changed netlists (doc/notes/offset.md) | scratch copies of the netlists of commit 22b373f, changed as that note lists; not kept |
| D1 | offset attempt 6 (gm_dual): the offset bench (50 seeds, tt), power at tt and cmloop at ff_hot, `--schematic` (doc/notes/offset.md) | scratch netlists from commit c568033, changed as that note lists; not kept |
| D4 | the same netlists with C1 and C2 re-centred: every bench but offset and the model's at the four corners, `--schematic` (doc/notes/offset.md) | as D1 |
