# Semlina datasheet

Semlina is a second-order Butterworth lowpass for SKY130 with a trimmed 1.00 MHz cutoff. It is
a hard macro meant to sit in front of the ADC of a current-sense telemetry channel, where it
removes everything above the sampler's Nyquist band. The filter is a gm-C biquad with four
transconductor pairs (offset-biased cross-coupled pairs, G3 and G4 sharing one front end so
that its offset leaves the output at DC), continuous-time common-mode feedback on both
integrating node pairs, a 5-bit current DAC that sets the cells' shifter bias,
and a source-follower buffer that drives a 1 pF sampler on each output. A 5-bit trim register
holds the trim word.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `inp`, `inn` | in | differential input, common mode 0.9 V; the source has 1 kOhm per side |
| `outp`, `outn` | out | buffered differential output, each into a 1 pF sampler; common mode 0.38 V or more |
| `ibias` | in | 10 uA bias current into an NMOS diode (about 0.6 V) |
| `trim0` to `trim4` | in | trim word, 0 V or VDD, `trim0` the LSB; code 16 is mid-scale |
| `vdd` | supply | 1.62 to 1.98 V |
| `vss` | supply | ground and substrate |

The trim register (`rtl/trim_reg.sv`, doc/trim_reg.md) drives `trim0` to `trim4` from the
chip's logic. It loads on a clock edge while `trim_we` is high and resets to code 16.

## Block diagram

```
               +------------------------------ X (C1) ------------------------------------+
 inp/inn -->[G1]--> X     X <--[G2]-- Y (sign swapped)      X <--[G4]-- X (damping)         |
               +----------------------------------------------------------------------------+
                  X -->[G3]--> Y (C2) -->[out_buf]--> outp/outn (1 pF each)
                  G3 and G4: one cell (gm_dual) with one front end on X

   cmfb_amp on X, cmfb_amp on Y        ibias -->[bias_sf]--> vbn, vbp, vcm, I_ref (held over temperature), vtrk
   trim_reg --> trim0..4 -->[trim_dac]--> I_DAC = (42 + code) x 75 nA --> the three cells' level shifters
```

With four equal transconductances G, w0 = G / sqrt(C1 C2) and Q = sqrt(C1 / C2), so Q is set
by a capacitor ratio and the trim moves only w0. The pairs' excess phase adds a real pole near
4 MHz to the response, so Q is read from the complex pole pair alone, by a rational fit of the
AC sweep to 3 MHz (three poles and one zero), and C1 is set on the drawn core for that pair
(the Q rows of the table below).
G is proportional to the shifters' overdrive, which is R I_DAC, so the
cutoff is close to linear in the trim code: each LSB moves it by about 1.8 % of its mid-scale
value.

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

Figures come from run **R16**, the clean-clone CI run (`bash .ci/run`, which runs `signoff run`
on every configuration) at commit b6b0547. The marks say what each figure was measured on:

- **X**: the macro on transistors with every leaf cell drawn and extracted (Magic,
  capacitance); the wires between the blocks and C1, C2 carry estimated loads.
- **N**: the same netlist, noise from ngspice's .noise analysis (an estimate; the transistors
  are silent in a transient).
- **M**: the Verilog-A model against the X netlist at the same code.
- **L**: the trim register's logic benches and its routed layout.

Unless a row says otherwise, the trim is chosen at the die's process, 1.8 V and 27 C, and the
row is measured at the corner's supply and temperature.

| Parameter | Condition | tt | ss_cold | ss_hot | ff_hot | Limit | Unit | Mark |
|---|---|---|---|---|---|---|---|---|
| Trimmed code | trim at 1.8 V, 27 C | 14 | 25 | 25 | 5 | | | X |
| Cutoff error | 1.8 V, 27 C | -0.54 | | | | +-3 | % | X |
| Cutoff error | 1.62 V, 27 C | -2.31 | -2.28 | -2.28 | -1.61 | +-3 | % | X |
| Cutoff error | 1.98 V, 27 C | +0.99 | +1.18 | +1.18 | +1.61 | +-3 | % | X |
| Q of the complex pole pair | 1.62 V, 27 C | 0.707 | 0.707 | 0.707 | 0.709 | 0.672 to 0.742 (project) | | X |
| Q of the complex pole pair | 1.98 V, 27 C | 0.708 | 0.707 | 0.707 | 0.710 | 0.672 to 0.742 (project) | | X |
| Gain at fc/2, against 1 kHz | 1.62 V, 27 C | -0.29 | -0.29 | -0.29 | -0.28 | -0.26 (Butterworth) | dB | X |
| Gain at 2 fc, against 1 kHz | 1.62 V, 27 C | -12.68 | -12.70 | -12.70 | -12.68 | -12.30 (Butterworth) | dB | X |
| Cutoff drift (stretch) | -40 C, 1.8 V | +36.4 | +36.4 | +36.4 | +37.6 | +-10 | % | X |
| Cutoff drift (stretch) | 125 C, 1.8 V | -30.3 | -28.9 | -28.9 | -30.9 | +-10 | % | X |
| Trim span down, 1 - fc(0)/fc(16) | | 27.6 | 28.3 | 28.6 | 28.1 | >= 25 | % | X |
| Trim span up, fc(31)/fc(16) - 1 | | 26.1 | 26.6 | 27.5 | 25.6 | >= 25 | % | X |
| Largest trim step | | 1.75 | 1.80 | 1.85 | 1.79 | <= 2 | % | X |
| Largest trim step, mean + 3 sigma | 20 seeds | 1.849 | | | | <= 2 | % | X |
| HD3 | 100 kHz, 200 mVppd out | -62.4 | -58.5 | -54.2 | -48.3 | <= -40 (stretch -46) | dBc | X |
| Output noise | 1 kHz to 2 MHz | 129.5 | 118.1 | 148.0 | 148.8 | <= 250 | uVrms | N |
| CMFB phase margin | worst loop, codes 0, 16, 31 | 62.8 | 63.9 | 68.7 | 64.4 | >= 55 | deg | X |
| DAC copy-loop phase margin | worst of codes 0, 16, 31 | 68.8 | 71.1 | 67.8 | 65.7 | >= 55 | deg | X |
| Follower loops, worst closed-loop peak | code 16 | 0.65 | 0.66 | 0.58 | 0.67 | <= 0.82 (project) | dB | X |
| Common-mode settling | 10 us supply ramp, to 10 mV | 7.39 | 10.40 | 9.89 | 6.13 | <= 20 | us | X |
| Output common mode | into 1 pF | 0.486 | 0.566 | 0.432 | 0.386 | >= 0.3 | V | X |
| Integrator common mode against vcm | end of the supply ramp | +8.4 | +7.6 | +20.1 | +11.0 | +-50 (project) | mV | X |
| DAC reference at start-up | 5 us after VDD passes 1.62 V, against its held value | +0.00 | -0.04 | -0.05 | -0.05 | +-1 (project) | % | X |
| DAC reference, held | after the supply ramp | 2.103 | 1.949 | 1.867 | 2.310 | 1.6 to 2.8 (project) | uA | X |
| Output offset, mean + 3 sigma | code 16, 50 seeds | +9.02 (-7.62 at mean - 3 sigma) | | | | +-12 | mV | X |
| Power | code 16, 10 uA bias included | 0.520 | | | | <= 0.75 | mW | X |
| Untrimmed spread, least margin | 3 processes x 9 R/C pairs, reference 3 sigma off | 3.90 | | | | >= 0 (project) | % | X |
| Model cutoff against transistors | trimmed code | -0.49 | -0.22 | -0.67 | -0.57 | +-2 (tt) | % | M |
| Model HD3 against transistors | 100 kHz, 200 mVppd | +0.91 | | | | +-3 (tt) | dB | M |
| Model fit residual | G1's peak input | 0.060 | 0.031 | 0.041 | 0.018 | <= 0.15 (project) | % | M |
| Register testbench failures | 7 dies, d_cosim on the macro | 0 | | | | 0 | | L |
| Register outputs x or z after reset | Icarus | 0 | | | | 0 | | L |
| Register worst slack, slow corner | 50 ns clock, 5 % derate | 1.71 (hold) | | | | >= 0 | ns | L |
| Register worst slack, fast corner | 50 ns clock, 5 % derate | 0.40 (hold) | | | | >= 0 | ns | L |
| Register routing and DRC violations | | 0 | | | | 0 | | L |

The model's cutoff error at ss_cold, ss_hot and ff_hot is printed by the model bench; the
locked model rows are judged at tt. The output offset is 9.02 mV at mean + 3 sigma: with G3
and G4 on one front end its offset leaves the output at DC, and the loads, followers and
controlled pairs are sized for matching (doc/notes/offset.md). The DAC reference holds over
temperature, so the cells' Vb no longer falls at 125 C, which is what meets the HD3 stretch
row at ff_hot. The cutoff drift over temperature is a stretch goal and is still missed: a
reference shaped to cancel it costs the upward trim span at the hot corners on the present
transconductor (doc/notes/drift.md), so an application that needs the cutoff held over
temperature must retrim or follow the die temperature.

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
log of the typical die (run R16, cutoff bench at tt):

```
# step code  g_ref_dB  g_test_dB  ratio_dB  decision
   1    16    -0.111     -2.866    -2.754  at or above target: clear bit 4 -> 0
   2     8    -0.106     -4.267    -4.161  below target: keep bit 3 (code must rise) -> 8
   3    12    -0.109     -3.500    -3.391  below target: keep bit 2 (code must rise) -> 12
   4    14    -0.110     -3.167    -3.057  below target: keep bit 1 (code must rise) -> 14
   5    15    -0.111     -3.013    -2.902  at or above target: clear bit 0 -> 14
compare code 14 (-3.057 dB, 0.047 dB off) with code 15 (-2.902 dB, 0.108 dB off): keep 14
FINAL code 14 ratio -3.057 dB after 5 measurements
```

Code 14 is then loaded and read back; here the search's last trial (15) is not the chosen
code, which is why the write-back matters (MR-5). The search on the trim register itself,
including the two dies of MR-5 and both out-of-range ends, is checked by the register's
testbench (doc/trim_reg.md).

## Plots

The plots below come from runs on the earlier four-cell core (runs P1 and M1S) and were not
made again since, so the figures in the table above are the present ones. The response plot
also predates C1 and C2 being set on the fitted pole pair, so its passband edge is not the
present one (now -0.29 dB at fc/2 and -12.7 dB at 2 fc).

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
code of each corner (doc/model.md). Each pair of the dual cell (G3, G4) has its own card,
fitted from the dual cell's own sweeps. Against the transistors at the same code (run R16):

| Corner | Code | Cutoff, model against transistors | HD3 of the model |
|---|---|---|---|
| tt | 14 | -0.49 % (row: within 2 %) | -61.44 against -62.35 dBc, +0.91 dB (row: within 3 dB) |
| ss_cold | 25 | -0.22 % | -59.87 dBc (transistors -58.49 dBc in the hd3 bench) |
| ss_hot | 25 | -0.67 % | -54.38 dBc (transistors -54.24 dBc) |
| ff_hot | 5 | -0.57 % | -48.41 dBc (transistors -48.34 dBc) |

The model's long records (run M1S on the earlier four-cell core, `make model-sweeps`, not run
again) give HD3 and HD5 from 50 to
400 mVppd and from 10 to 300 kHz at each corner. Two results matter to a user. At ff_hot,
HD3 at 200 mVppd reaches -38.6 dBc for a 200 kHz tone, above the -40 dBc that holds at
100 kHz, because the first integrator's swing grows towards the cutoff. At 400 mVppd HD3 is
-42.2 dBc at tt and -32.9 dBc at ff_hot.

## Layout

Every leaf cell is drawn in Magic (`layout/`) and signed off on its own, DRC-clean in the
kit's KLayout deck and in Magic's full rules and LVS-clean (run R16). Every instance in the
macro simulates its extracted netlist. The macro itself (the placement of the cells, C1, C2
and the wires between them) is not drawn; its nets carry wire loads estimated from the
floorplan sketch in doc/floorplan.md.

| Cell | Size | Own row (run R16) |
|---|---|---|
| gm_obccp | 98.3 x 122.5 um (12038 um2) | G at code 16, tt: 12.58 uS (9.9 to 17.6) |
| gm_dual | 99.0 x 129.5 um (12816 um2) | G3 at code 16, tt: 12.56 uS (9.9 to 17.6) |
| cmfb_amp | 3949 um2 | vcmc bandwidth 15.0 MHz at ff_hot (at least 10) |
| bias_sf | 105.5 x 173.8 um (18339 um2) | I_ref at tt: 2.103 uA (2.05 to 2.15) |
| trim_dac | 263.9 x 177.6 um (46848 um2) | I_DAC at code 16 from 2.0 uA: 4.352 to 4.377 uA (4.3125 to 4.3875) |
| out_buf | 50.2 x 25.3 um (1269 um2) | bandwidth into 1 pF: 27.0 MHz at ss_hot (at least 10) |

![gm_obccp](layout/gm_obccp.png)

![gm_dual](layout/gm_dual.png)

![cmfb_amp](layout/cmfb_amp.png)

![bias_sf](layout/bias_sf.png)

![trim_dac](layout/trim_dac.png)

![out_buf](layout/out_buf.png)

## Runs

| Run | What was run | Tree |
|---|---|---|
| R16 | `bash .ci/run` on a clean clone: `signoff run` on every configuration, every row at every corner, the planted faults | commit b6b0547 |
| P1 | `signoff sim signoff/semlina.toml noise offset --corner tt`, then `tools/plots.py`, on the earlier four-cell core | commit 113c669 |
| M1S | `make model-sweeps` on the earlier four-cell core (doc/model.md) | the circuits of commit ce6fc5e |
| F1 | `signoff sim signoff/semlina.toml flow` (doc/trim_reg.md) | the register of commit ce6fc5e (unchanged since) |
