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

## Review of run R2 (repairs BR-1 to BR-10)

Runs: **R5** is `signoff run signoff/semlina.toml -j 6` at commit a3a8efc, with gm_obccp and
cmfb_amp drawn and extracted in every instance (figures in the README). **G2** and **L2** are
`signoff run signoff/gm_obccp.toml` and `signoff run signoff/cmfb_amp.toml` at commit
b1c9789. **X2** is `make crossings` at commit a3a8efc (docs/crossings.md).

| ID | Failing case | Severity | Fix | Shown by | Status |
|---|---|---|---|---|---|
| BR-1 | offset 20.2 mV at 3 sigma against 12 mV (R2) | binding row missed | a linear split by device group (`gm_obccp_char.py --offset`, docs/cells/gm_obccp.md): loads 47 %, followers and shifter sources 16 % each, controlled pair 11 %. ME went to 2.2/5. Larger loads cost the CM loop's second pole and smaller W/L its headroom, and four attempts are recorded in docs/notes/offset.md | R5 offset, 50 seeds on the extracted core: mean + 3 sigma +18.1 mV, mean - 3 sigma -15.9 mV (sigma 5.67 mV; run R4 at commit 6a9047b, with one DAC unit fewer and so other mismatch draws on the cells, gave 6.88 mV); the linear split at these sizes gives sigma 6.85 mV | open, pending with its figure |
| BR-2 | HD3 -41.2 dBc at ff_hot, 1.2 dB from the row (R2) | thin margin on a binding row | ME 2.2/5 in slightly stronger inversion; the stronger-inversion lever costs offset, the other (a reference whose I R rises with temperature) needs a self-biased reference with start-up and was not started. Attempts in docs/notes/hd3-hot.md | R5 hd3 at every corner on the extracted core: -60.2 / -68.2 / -52.6 / -41.8 dBc at tt / ss_cold / ss_hot / ff_hot; noise 149.7 uVrms or less | row met, the -43 dBc aim missed |
| BR-3 | cmloop measured at code 16 only | a loop at the trim extremes unchecked | cmloop prints each code's margin (pm_c0, pm_c16, pm_c31) and the worst as pm_deg | R5 cmloop: worst code 31 at every corner: 61.0 / 63.3 / 67.8 / 59.6 deg at tt / ss_cold / ss_hot / ff_hot (codes 0 and 16 higher by 2 to 6 deg) | fixed, holds |
| BR-4 | corners never crossed (slow and cold with typical passives, fast and hot at low supply, passives against transistors) | untested operating points | `make crossings` (benches/crossings.toml), each block's shortest bench at five crossings | X2: 9 of 9 rows met at every crossing (docs/crossings.md) | holds |
| BR-5 | gm_obccp.sch and cmfb_amp.sch were label grids, and the header spoke of weighted sums | the LVS reference unreadable | both redrawn with wires, mirrored halves, rails at top and bottom and size reasons; the header says what the circuit does | `make netlist` gives the same netlists as before the redraw; G2 and L2 LVS match | fixed |
| BR-6 | out_buf's body-tied followers need isolated p-wells whose junction loads the output | output load underestimated | 150 fF from each output to vdd (the kit's pw2dn junction at 1.3 V reverse, 420 um2 and 88 um) beside the output wire in `spice/semlina.spice`; docs/cells/out_buf.md | out_buf ac deck at ss_hot with it: 25.1 MHz bandwidth (was 28.2, needs 10) | fixed |
| BR-7 | four copies of one trim_dac deck; five plain decks repeat one fixture | duplicated benches | one `benches/cells/trim_dac_codes.sp` with a corner header; `benches/fixture.inc` shared by power, offset, cmloop, supply and trimscan | the decks print the same figures as before (power 0.411 mW at tt) | fixed |
| BR-8 | no wire on any net between blocks | parasitics left out of the schematic run | a floorplan sketch (docs/floorplan.md) and one wire capacitor on each net between blocks in `spice/semlina.spice` | every R5 row runs with them; dac_loop_pm and cmfb_pm are measured with them | fixed |
| BR-9 | vbrkx and vbrky, 0 V sources, stood between cmfb_amp and the loads inside the macro | ideal source in the product | removed; `tools/probe_macro.py` writes a probed copy of the top level at build time for cmloop | R5 cmloop on the probed copy | fixed |
| BR-10 | largest trim step at mean + 3 sigma 2.07 % over 20 seeds (binary DAC, schematic) | binding row missed | upper three bits as seven thermometer segments of 4 units (2.04 % on the schematic, 2.006 % on the extracted core), a 39-unit pedestal (2.026 %, run R4), then 40 units (step 1.78 % of I(16) nominal; spans 26.4 % or more at every corner) | R5 trim_step_mismatch: mean 1.847 %, sigma 0.038 %, mean + 3 sigma 1.960 %; R5 trimscan at the four corners | fixed, holds with 0.04 % of room (about one sigma) |
