# Review table

The project's own record of the faults found in the plan: DR-1 to DR-12 from the design
review, SR-1 to SR-3 from the second review of the plan. For each: what shows the fix, and
whether it holds now. "Holds" means the named run was made and met its figure; "pending"
gives the figure and corner and stands in `signoff/pending`; "not built yet" means the part
does not exist.

Runs: **R2** is `signoff run signoff/semlina.toml` at commit 87a81f9 (figures in the README, from its
`build/signoff/semlina/spec/table.md`); **C1** is `python3 benches/cells/gm_obccp_char.py`
(docs/cells/gm_obccp.md); **C2** is `python3 benches/cells/macro_op.py` (docs/cells/bias_sf.md,
cmfb_amp.md); the trim_dac and out_buf decks are named in their cell notes; **T** is
`make test` (tests/). All on the schematic.

| ID | Fault | Shown by | Status |
|---|---|---|---|
| DR-1 | OBCCP stack under 0.9 V | C1 stack tables at tt and ss_cold: sa 0.323 / 0.275 V, ME1's gate 0.948 / 0.964 V | holds |
| DR-2 | trimming the input tails cancels out of G | the DAC sets the shifter current (Vb = R I_DAC); C1 trim law: G(0)/G(16)/G(31) = 8.73/12.52/16.17 uS at tt | holds |
| DR-3 | square-root trim law breaks step and span | R2 trimscan at the four corners: spans >= 26.5 %, steps <= 1.92 % (ss_cold); C1 32-code table; trim_dac decks: the DAC alone 1.85 % steps | holds, thin margins (docs/notes/trim-law-corners.md) |
| DR-4 | no tail headroom at ss_cold | C1 stack at ss_cold; R2 hd3 and cutoff at ss_cold | holds (README) |
| DR-5 | offset area on signal mirrors puts a pole near 1 MHz | no mirror on a signal node (ME drains straight into X, Y); C1 excess phase at 1 MHz -1.76 to -2.25 deg (budget 1 deg, absorbed by the trim at 27 C); R2 offset | excess phase over budget, offset pending (README) |
| DR-6 | CMFB correction devices break the offset row | cmfb_amp moves only the loads' gates, no injecting device; R2 offset, 50 seeds | offset pending (README) |
| DR-7 | binary search keeps the wrong neighbour | T: tests/test_trim.py (finals 19 and 20, out of range both ends, failed step); R2's trim log at tt (cutoff bench): trials 16, 8, 12, 10, 11, then code 10 against code 11, 10 kept (0.012 dB off) | holds |
| DR-8 | supply moves the shifter, and G | C1 G at 1.62/1.98 V: -0.72/+0.53 % at tt (budget 0.5 %); R2 cutoff at 1.62 and 1.98 V at every corner | cutoff holds (README); the cell's 0.5 % budget is missed by 0.2 % |
| DR-9 | flicker budget 10x off | R2 noise with flicker_pct at every corner | holds (README) |
| DR-10 | HD3 split with the wrong swing | R2 hd3 at every corner; the cells' HD3 from their sweeps in C1 and the buffer's (-106 dBc or better) in docs/cells/out_buf.md; the hd3 bench does not yet print the shares | row holds (README); the printed shares pending (`hd3_shares`) |
| DR-11 | model has no excess phase | the model is not built | not built yet (`model`) |
| DR-12 | model misses the buffer's distortion | the model is not built; the buffer's HD3 is -106 dBc or better (docs/cells/out_buf.md), so the model may carry it as a plain gain | not built yet (`model`) |

## Second review of the plan (cases from a reading, each run here)

| ID | Case | What was run | Status |
|---|---|---|---|
| SR-1 | a common mode stuck near VDD after power-up passes both supply rows | held for the plan: trimscan at ss_cold found a second operating point with X at 1.42 V and Y at 1.52 V (docs/notes/cm-stuck-high.md). Fixed in cmfb_amp and bias_sf (the loads follow a replica of I0 through the CMFB tails, and are cut off when the nodes are high); the project's row core_cm (R2 supply: integrator common modes within 50 mV of vcm at the end of the ramp) | fixed, holds (README) |
| SR-2 | G defined on I1 - I2 gives half the transconductance a floating capacitor needs | held for the plan's definition. The cell is specified and measured as G = (I1 - I2) / 2 per volt (C1), and the filter's trimmed cutoff at 1.00 MHz (R2 cutoff) confirms it with C1 = 1.414 pF, C2 = 2.828 pF | fixed, holds |
| SR-3 | trim range checked only where R and C errors cancel | held for the plan: benches/spread.py with res and cap at independent extremes for each process, at 1.8 V and 27 C: 615 to 1352 kHz at code 16, five of 27 dies untrimmable (docs/notes/rc-spread.md). Fixed: the DAC reference is Vgs/RREF with RREF the cells' poly, so R cancels; the project's row rc_spread (R2) | fixed, holds (README) |
