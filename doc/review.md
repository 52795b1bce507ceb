# Review table

The project's own record of the faults found in the plan: DR-1 to DR-12 from the design
review, SR-1 to SR-3 from the second review of the plan. For each: what shows the fix, and
whether it holds now. "Holds" means the named run was made and met its figure; "pending"
gives the figure and corner and stands in `signoff/pending`; "not built yet" means the part
does not exist.

Runs: **R2** is `signoff run signoff/semlina.toml` at commit 87a81f9 (figures in the README, from its
`build/signoff/semlina/spec/table.md`); **C1** is `python3 benches/cells/gm_obccp_char.py`
(doc/cells/gm_obccp.md); **C2** is `python3 benches/cells/macro_op.py` (doc/cells/bias_sf.md,
cmfb_amp.md); the trim_dac and out_buf decks are named in their cell notes; **T** is
`make test` (tests/). All on the schematic.

| ID | Fault | Shown by | Status |
|---|---|---|---|
| DR-1 | OBCCP stack under 0.9 V | C1 stack tables at tt and ss_cold: sa 0.323 / 0.275 V, ME1's gate 0.948 / 0.964 V | holds |
| DR-2 | trimming the input tails cancels out of G | the DAC sets the shifter current (Vb = R I_DAC); C1 trim law: G(0)/G(16)/G(31) = 8.73/12.52/16.17 uS at tt | holds |
| DR-3 | square-root trim law breaks step and span | R2 trimscan at the four corners: spans >= 26.5 %, steps <= 1.92 % (ss_cold); C1 32-code table; trim_dac decks: the DAC alone 1.85 % steps | holds, thin margins (doc/notes/trim-law-corners.md) |
| DR-4 | no tail headroom at ss_cold | C1 stack at ss_cold; R2 hd3 and cutoff at ss_cold | holds (README) |
| DR-5 | offset area on signal mirrors puts a pole near 1 MHz | no mirror on a signal node (ME drains straight into X, Y); C1 excess phase at 1 MHz -1.76 to -2.25 deg (budget 1 deg, absorbed by the trim at 27 C); R2 offset | excess phase over budget, offset pending (README) |
| DR-6 | CMFB correction devices break the offset row | cmfb_amp moves only the loads' gates, no injecting device; R2 offset, 50 seeds | offset pending (README) |
| DR-7 | binary search keeps the wrong neighbour | T: tests/test_trim.py (finals 19 and 20, out of range both ends, failed step); R2's trim log at tt (cutoff bench): trials 16, 8, 12, 10, 11, then code 10 against code 11, 10 kept (0.012 dB off) | holds |
| DR-8 | supply moves the shifter, and G | C1 G at 1.62/1.98 V: -0.72/+0.53 % at tt (budget 0.5 %); R2 cutoff at 1.62 and 1.98 V at every corner | cutoff holds (README); the cell's 0.5 % budget is missed by 0.2 % |
| DR-9 | flicker budget 10x off | R2 noise with flicker_pct at every corner | holds (README) |
| DR-10 | HD3 split with the wrong swing | R2 hd3 at every corner; the hd3 bench prints the cells' and the buffer's shares from their cubic fits at the macro's .op (hd3_cells_dbc, hd3_buffer_dbc) | fixed, run H1: cells -61.1 to -40.8 dBc, buffer -95.1 dBc or lower (doc/model.md) |
| DR-11 | model has no excess phase | a second pole fitted to each cell's transadmittance (19.3 MHz at tt, -2.99 deg at 1 MHz, within 0.12 deg up to 3.2 MHz at every corner; doc/model.md) | fixed, run M1: model_fc -0.34 % at tt |
| DR-12 | model misses the buffer's distortion | the buffer model carries its fitted gain (0.989) and cubic; its HD3 is -106 dBc or better (doc/cells/out_buf.md) | fixed, run M1 |

## Second review of the plan (cases from a reading, each run here)

| ID | Case | What was run | Status |
|---|---|---|---|
| SR-1 | a common mode stuck near VDD after power-up passes both supply rows | held for the plan: trimscan at ss_cold found a second operating point with X at 1.42 V and Y at 1.52 V (doc/notes/cm-stuck-high.md). Fixed in cmfb_amp and bias_sf (the loads follow a replica of I0 through the CMFB tails, and are cut off when the nodes are high); the project's row core_cm (R2 supply: integrator common modes within 50 mV of vcm at the end of the ramp) | fixed, holds (README) |
| SR-2 | G defined on I1 - I2 gives half the transconductance a floating capacitor needs | held for the plan's definition. The cell is specified and measured as G = (I1 - I2) / 2 per volt (C1), and the filter's trimmed cutoff at 1.00 MHz (R2 cutoff) confirms it with C1 = 1.414 pF, C2 = 2.828 pF | fixed, holds |
| SR-3 | trim range checked only where R and C errors cancel | held for the plan: benches/spread.py with res and cap at independent extremes for each process, at 1.8 V and 27 C: 615 to 1352 kHz at code 16, five of 27 dies untrimmable (doc/notes/rc-spread.md). Fixed: the DAC reference is Vgs/RREF with RREF the cells' poly, so R cancels; the project's row rc_spread (R2) | fixed, holds (README) |

## Review of run R2 (repairs BR-1 to BR-10)

Runs: **R5** is `signoff run signoff/semlina.toml -j 6` at commit a3a8efc, with gm_obccp and
cmfb_amp drawn and extracted in every instance (figures in the README). **G2** and **L2** are
`signoff run signoff/gm_obccp.toml` and `signoff run signoff/cmfb_amp.toml` at commit
b1c9789. **X2** is `make crossings` at commit a3a8efc (doc/crossings.md).

| ID | Failing case | Severity | Fix | Shown by | Status |
|---|---|---|---|---|---|
| BR-1 | offset 20.2 mV at 3 sigma against 12 mV (R2) | binding row missed | a linear split by device group (`gm_obccp_char.py --offset`, doc/cells/gm_obccp.md): loads 47 %, followers and shifter sources 16 % each, controlled pair 11 %. ME went to 2.2/5. Larger loads cost the CM loop's second pole and smaller W/L its headroom, and six attempts are recorded in doc/notes/offset.md. The controlled pair and the followers alone take 3.53 of the 3.64 mV of sigma the row allows, and every lever at once would reach about 11.3 mV by the linear split (runs S1 to S5), which takes a new transconductor. Attempt 5 took them together on the schematic: 12.6 mV over the 50 seeds with the loads at eight times the area (run S8), 11.3 mV with every lever (run S11), which misses dac_loop_pm and leaves hd3 at ff_hot 0.35 dB from its limit at 0.667 mW, with common-mode ringing in some sizes (runs S10, S12; run D3 points to the trapezoidal method, not proven). Attempt 6 serves G3 and G4 from one front end (gm_dual): 8.3 mV on the schematic (run D1) but three other rows missed there (run D4), not drawn | R5 offset, 50 seeds on the extracted core: mean + 3 sigma +18.1 mV, mean - 3 sigma -15.9 mV (sigma 5.67 mV; run R4 at commit 6a9047b, with one DAC unit fewer and so other mismatch draws on the cells, gave 6.88 mV); the linear split at these sizes gives sigma 6.85 mV | open, pending with its figure |
| BR-2 | HD3 -41.2 dBc at ff_hot, 1.2 dB from the row (R2) | thin margin on a binding row | ME 2.2/5 in slightly stronger inversion; the stronger-inversion lever costs offset, the other (a reference whose I R rises with temperature) needs a self-biased reference with start-up and was not started. Attempts in doc/notes/hd3-hot.md | R5 hd3 at every corner on the extracted core: -60.2 / -68.2 / -52.6 / -41.8 dBc at tt / ss_cold / ss_hot / ff_hot; noise 149.7 uVrms or less | row met, the -43 dBc aim missed |
| BR-3 | cmloop measured at code 16 only | a loop at the trim extremes unchecked | cmloop prints each code's margin (pm_c0, pm_c16, pm_c31) and the worst as pm_deg | R5 cmloop: worst code 31 at every corner: 61.0 / 63.3 / 67.8 / 59.6 deg at tt / ss_cold / ss_hot / ff_hot (codes 0 and 16 higher by 2 to 6 deg) | fixed, holds |
| BR-4 | corners never crossed (slow and cold with typical passives, fast and hot at low supply, passives against transistors) | untested operating points | `make crossings` (benches/crossings.toml), each block's shortest bench at five crossings | X2: 9 of 9 rows met at every crossing (doc/crossings.md) | holds |
| BR-5 | gm_obccp.sch and cmfb_amp.sch were label grids, and the header spoke of weighted sums | the LVS reference unreadable | both redrawn with wires, mirrored halves, rails at top and bottom and size reasons; the header says what the circuit does | `make netlist` gives the same netlists as before the redraw; G2 and L2 LVS match | fixed |
| BR-6 | out_buf's body-tied followers need isolated p-wells whose junction loads the output | output load underestimated | 150 fF from each output to vdd (the kit's pw2dn junction at 1.3 V reverse, 420 um2 and 88 um) beside the output wire in `spice/semlina.spice`; doc/cells/out_buf.md | out_buf ac deck at ss_hot with it: 25.1 MHz bandwidth (was 28.2, needs 10) | fixed |
| BR-7 | four copies of one trim_dac deck; five plain decks repeat one fixture | duplicated benches | one `benches/cells/trim_dac_codes.sp` with a corner header; `benches/fixture.inc` shared by power, offset, cmloop, supply and trimscan | the decks print the same figures as before (power 0.411 mW at tt) | fixed |
| BR-8 | no wire on any net between blocks | parasitics left out of the schematic run | a floorplan sketch (doc/floorplan.md) and one wire capacitor on each net between blocks in `spice/semlina.spice` | every R5 row runs with them; dac_loop_pm and cmfb_pm are measured with them | fixed |
| BR-9 | vbrkx and vbrky, 0 V sources, stood between cmfb_amp and the loads inside the macro | ideal source in the product | removed; `tools/probe_macro.py` writes a probed copy of the top level at build time for cmloop | R5 cmloop on the probed copy | fixed |
| BR-10 | largest trim step at mean + 3 sigma 2.07 % over 20 seeds (binary DAC, schematic) | binding row missed | upper three bits as seven thermometer segments of 4 units (2.04 % on the schematic, 2.006 % on the extracted core), a 39-unit pedestal (2.026 %, run R4), then 40 units (step 1.78 % of I(16) nominal; spans 26.4 % or more at every corner) | R5 trim_step_mismatch: mean 1.847 %, sigma 0.038 %, mean + 3 sigma 1.960 %; R5 trimscan at the four corners | fixed, holds with 0.04 % of room (about one sigma) |

## Review of the model and register plan (MR-1 to MR-7)

Before the model and the trim register were built, a reviewer with no part in them read the
plan and the work at commit 4344762 and worked cases through it. Runs: **V1** is that review's
set of decks (`signoff sim signoff/semlina.toml hd3` at tt and ff_hot on the extracted cells and
at tt on the schematic; one extracted cell swept at the macro's own bias; quasi-static biquads
built from those sweeps; a replay of the trim search through a register; Icarus reset cases).
The hd3 bench took 169 s of CPU at tt on the extracted cells (126 s of it the transient).

| ID | Failing case | Severity | Fix | Shown by | Status |
|---|---|---|---|---|---|
| MR-1 | a cubic's HD3 depends on its fit window: at tt, code 12, extracted (transistors -60.2 dBc) a cubic over +-50 mV reads -68.6 dBc, over +-200 mV -54.5, over +-120 mV (the input cell's peak at 200 mVppd) -59.3; G1 and G3 from the characterisation's 5th-order fit read -66.3 | model_hd3 missed | fit window set at the input cell's peak input and printed, with the residual | the `model` bench at tt | fixed: window +-101.5 mV at tt, printed with the residual (0.055 %); run M1 model_hd3 -0.34 dB |
| MR-2 | the cell swept with ideal DAC currents: G1 10.6 uS against 12.52 uS at the macro's own bias, model HD3 -49.9 against -54.9 dBc (schematic, code 7) | model_hd3 missed | bias pins and output common mode from the macro's operating point at the trimmed code, on the same netlist that was trimmed | the `model` bench prints the bias it used | fixed, run M1 |
| MR-3 | a cubic fitted at 200 mVppd misses HD3 at 50 and 400 mVppd by +6.4 and -4.8 dB and HD5 by 25 dB | the long records wrong | an odd fifth-order term fitted over +-0.25 V for the long records | `make model-sweeps`, model against transistors at 50 and 400 mVppd at tt | fixed otherwise: a fifth-order term over +-0.25 V still missed by 12 to 16 dB, so each long record refits G1, G3, G5 over its own peak input (doc/notes/model-fit-window.md); run M1S: -95.6 and -42.2 dBc against the transistors' -96.8 and -42.5 |
| MR-4 | the input cell sits at the pins' 0.9 V, the other three at the core common mode (0.76 V at ff_hot): G3/G1 4.35 against 5.24 V^-2; a one-CM cubic reads -43.3 against -41.8 dBc at ff_hot | fit row margin at ff_hot | the input cell's instance takes parameters from a sweep at its own common mode | the model's fit row at ff_hot | fixed: each instance has its own card; at ff_hot G1's G3/G1 4.47 against 5.32 V^-2 (run M1) |
| MR-5 | the trim search ends with the register on the last code tried, not the chosen one: R5 at tt loads 16, 8, 12, 10, 11, chooses 12 and leaves 11; 181 of 400 dies end one code away (up to 2.2 %, about 3.8 % with the supply) | cutoff missed on those dies | the tester writes the chosen code after the search and reads it back | the register's self-checking bench, with cases chosen 6 after 7 and chosen 8 after 7 and both out-of-range ends; tests/test_logic.py replays the review's 400 dies | fixed (`tester/trim.py` takes a `load` callback), run L1: 0 of 156 checks failed |
| MR-6 | an asynchronous reset driven from time 0 (`logic rst_n = 1'b0`) makes no edge, and a synchronous reset without a clock edge leaves the outputs x: `unknown_outputs` = 5 in Icarus 12 | logic_reset missed | asynchronous active-low reset to 16; the bench drives rst_n from 1 to 0 after time 0 with the clock stopped; rst_n gets an input delay in the SDC so recovery and removal are timed | the `logic` bench; the flow's slack | fixed, run L1: unknown_outputs 0; run F1: rst_n removal 9.5 ns at the fast corner |
| MR-7 | the register never drives the macro in any run, so a register wired MSB first to trim0..4 passes every bench while code 16 reaches the DAC as code 1 (-27 % at tt) | the whole circuit's logic unshown | one short ngspice run with the register (Icarus through d_cosim) driving the macro's trim pins, loading codes 1, 2, 4, 8 and 16 and checking the DAC current against the code table | the `logic` bench | fixed, run L1: 0 of 7 d_cosim checks failed (a copy with the word reversed failed 6 of 7) |

Runs **L1** and **F1** are `signoff sim signoff/semlina.toml logic` and `flow` (doc/trim_reg.md);
**M1**, **M1S** and **H1** are the model bench, `make model-sweeps` and the hd3 bench at the
four corners (doc/model.md).

Checked and found sound: one second pole carries the cell's excess phase (-2.99 deg at 1 MHz
on the extracted cell at tt puts it at 19.2 MHz, within 0.15 deg up to 3.2 MHz); the buffer's
own HD3 is -106 dBc or lower, and its gain is 0.989. The model bench repeats the trim and, at
tt, the transistor transient (benches share no results), 200 to 360 s of CPU a corner; so the
transistor comparison runs at tt alone, where the locked model rows are, and the other corners
run the sweeps and the fit.
