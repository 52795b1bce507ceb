=============
Design review
=============

The project's record of the faults found in its design reviews, each with its failing case,
what shows the fix and whether it holds now: DR-1 to DR-12 from the first design review,
SR-1 to SR-3 from the second, BR-1 to BR-10 from the review of run R2, MR-1 to MR-7 from the
review of the model and register, V2-1 to V2-3 from the review of the dual-cell revision,
that revision's own repairs (RD-1 to RD-7, R6-1 to R6-3), R-1 to R-3 from the review of the
reference shaped for temperature and that revision's repairs (TR-1 to TR-9), and the repair of
the pole pair's Q (Q-1). "Holds" means the named run was made
and met its figure; "pending" gives the figure and corner and stands in ``signoff/pending``.
Rows of the older tables name the runs of their time; the present figures are those of the
README's run.

Runs: **R2** is ``signoff run signoff/semlina.toml`` at commit 87a81f9 (figures in the README, from its
``build/signoff/semlina/spec/table.md``); **C1** is ``python3 benches/cells/gm_obccp_char.py``
(doc/cells/gm_obccp.md); **C2** is ``python3 benches/cells/macro_op.py`` (doc/cells/bias_sf.md,
cmfb_amp.md); the trim_dac and out_buf decks are named in their cell notes; **T** is
``make test`` (tests/). All on the schematic.

.. list-table::
   :header-rows: 1

   * - ID
     - Fault
     - Shown by
     - Status
   * - DR-1
     - OBCCP stack under 0.9 V
     - C1 stack tables at tt and ss_cold: sa 0.323 / 0.275 V, ME1's gate 0.948 / 0.964 V
     - holds
   * - DR-2
     - trimming the input tails cancels out of G
     - the DAC sets the shifter current (Vb = R I_DAC); C1 trim law: G(0)/G(16)/G(31) = 8.73/12.52/16.17 uS at tt
     - holds
   * - DR-3
     - square-root trim law breaks step and span
     - R2 trimscan at the four corners: spans >= 26.5 %, steps <= 1.92 % (ss_cold); C1 32-code table; trim_dac decks: the DAC alone 1.85 % steps
     - holds, thin margins (doc/notes/trim-law-corners.md)
   * - DR-4
     - no tail headroom at ss_cold
     - C1 stack at ss_cold; R2 hd3 and cutoff at ss_cold
     - holds (README)
   * - DR-5
     - offset area on signal mirrors puts a pole near 1 MHz
     - no mirror on a signal node (ME drains straight into X, Y); C1 excess phase at 1 MHz -1.76 to -2.25 deg (budget 1 deg, absorbed by the trim at 27 C); R2 offset
     - excess phase over budget, offset pending (README)
   * - DR-6
     - CMFB correction devices break the offset row
     - cmfb_amp moves only the loads' gates, no injecting device; R2 offset, 50 seeds
     - offset pending (README)
   * - DR-7
     - binary search keeps the wrong neighbour
     - T: tests/test_trim.py (finals 19 and 20, out of range both ends, failed step); R2's trim log at tt (cutoff bench): trials 16, 8, 12, 10, 11, then code 10 against code 11, 10 kept (0.012 dB off)
     - holds
   * - DR-8
     - supply moves the shifter, and G
     - C1 G at 1.62/1.98 V: -0.72/+0.53 % at tt (budget 0.5 %); R2 cutoff at 1.62 and 1.98 V at every corner
     - cutoff holds (README); the cell's 0.5 % budget is missed by 0.2 %
   * - DR-9
     - flicker budget 10x off
     - R2 noise with flicker_pct at every corner
     - holds (README)
   * - DR-10
     - HD3 split with the wrong swing
     - R2 hd3 at every corner; the hd3 bench prints the cells' and the buffer's shares from their cubic fits at the macro's .op (hd3_cells_dbc, hd3_buffer_dbc)
     - fixed, run H1: cells -61.1 to -40.8 dBc, buffer -95.1 dBc or lower (doc/model.md)
   * - DR-11
     - model has no excess phase
     - a second pole fitted to each cell's transadmittance (19.3 MHz at tt, -2.99 deg at 1 MHz, within 0.12 deg up to 3.2 MHz at every corner; doc/model.md)
     - fixed, run M1: model_fc -0.34 % at tt
   * - DR-12
     - model misses the buffer's distortion
     - the buffer model carries its fitted gain (0.989) and cubic; its HD3 is -106 dBc or better (doc/cells/out_buf.md)
     - fixed, run M1


Second design review (cases from a reading, each run here)
----------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - ID
     - Case
     - What was run
     - Status
   * - SR-1
     - a common mode stuck near VDD after power-up passes both supply rows
     - held for the design: trimscan at ss_cold found a second operating point with X at 1.42 V and Y at 1.52 V (doc/notes/cm-stuck-high.md). Fixed in cmfb_amp and bias_sf (the loads follow a replica of I0 through the CMFB tails, and are cut off when the nodes are high); the project's row core_cm (R2 supply: integrator common modes within 50 mV of vcm at the end of the ramp)
     - fixed, holds (README)
   * - SR-2
     - G defined on I1 - I2 gives half the transconductance a floating capacitor needs
     - held for the design's definition. The cell is specified and measured as G = (I1 - I2) / 2 per volt (C1), and the filter's trimmed cutoff at 1.00 MHz (R2 cutoff) confirms it with C1 = 1.414 pF, C2 = 2.828 pF
     - fixed, holds
   * - SR-3
     - trim range checked only where R and C errors cancel
     - held for the design: benches/spread.py with res and cap at independent extremes for each process, at 1.8 V and 27 C: 615 to 1352 kHz at code 16, five of 27 dies untrimmable (doc/notes/rc-spread.md). Fixed: the DAC reference is Vgs/RREF with RREF the cells' poly, so R cancels; the project's row rc_spread (R2)
     - fixed, holds (README)


Review of run R2 (repairs BR-1 to BR-10)
----------------------------------------

Runs: **R5** is ``signoff run signoff/semlina.toml -j 6`` at commit a3a8efc, with gm_obccp and
cmfb_amp drawn and extracted in every instance (figures in the README). **G2** and **L2** are
``signoff run signoff/gm_obccp.toml`` and ``signoff run signoff/cmfb_amp.toml`` at commit
b1c9789. **X2** is ``make crossings`` at commit a3a8efc (doc/crossings.md).

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Shown by
     - Status
   * - BR-1
     - offset 20.2 mV at 3 sigma against 12 mV (R2)
     - binding row missed
     - a linear split by device group (``gm_obccp_char.py --offset``, doc/cells/gm_obccp.md): loads 47 %, followers and shifter sources 16 % each, controlled pair 11 %. ME went to 2.2/5. Larger loads cost the CM loop's second pole and smaller W/L its headroom, and six attempts are recorded in doc/notes/offset.md. The controlled pair and the followers alone take 3.53 of the 3.64 mV of sigma the row allows, and every lever at once would reach about 11.3 mV by the linear split (runs S1 to S5), which takes a new transconductor. Attempt 5 took them together on the schematic: 12.6 mV over the 50 seeds with the loads at eight times the area (run S8), 11.3 mV with every lever (run S11), which misses dac_loop_pm and leaves hd3 at ff_hot 0.35 dB from its limit at 0.667 mW, with common-mode ringing in some sizes (runs S10, S12; run D3 points to the trapezoidal method, not proven). Attempt 6 serves G3 and G4 from one front end (gm_dual): 8.3 mV on the schematic (run D1) but three other rows missed there (run D4), not drawn
     - R5 offset, 50 seeds on the extracted core: mean + 3 sigma +18.1 mV, mean - 3 sigma -15.9 mV (sigma 5.67 mV; run R4 at commit 6a9047b, with one DAC unit fewer and so other mismatch draws on the cells, gave 6.88 mV); the linear split at these sizes gives sigma 6.85 mV
     - met by the dual-cell revision (V2 below): run R9 offset, 50 seeds on the drawn core, mean + 3 sigma +8.13 mV, mean - 3 sigma -7.45 mV
   * - BR-2
     - HD3 -41.2 dBc at ff_hot, 1.2 dB from the row (R2)
     - thin margin on a binding row
     - ME 2.2/5 in slightly stronger inversion; the stronger-inversion lever costs offset, the other (a reference whose I R rises with temperature) needs a self-biased reference with start-up and was not started. Attempts in doc/notes/hd3-hot.md
     - R5 hd3 at every corner on the extracted core: -60.2 / -68.2 / -52.6 / -41.8 dBc at tt / ss_cold / ss_hot / ff_hot; noise 149.7 uVrms or less
     - row met; the -43 dBc aim met in run R9 (-44.1 dBc at ff_hot, RD-4)
   * - BR-3
     - cmloop measured at code 16 only
     - a loop at the trim extremes unchecked
     - cmloop prints each code's margin (pm_c0, pm_c16, pm_c31) and the worst as pm_deg
     - R5 cmloop: worst code 31 at every corner: 61.0 / 63.3 / 67.8 / 59.6 deg at tt / ss_cold / ss_hot / ff_hot (codes 0 and 16 higher by 2 to 6 deg)
     - fixed, holds
   * - BR-4
     - corners never crossed (slow and cold with typical passives, fast and hot at low supply, passives against transistors)
     - untested operating points
     - ``make crossings`` (benches/crossings.toml), each block's shortest bench at five crossings
     - X2: 9 of 9 rows met at every crossing (doc/crossings.md)
     - holds
   * - BR-5
     - gm_obccp.sch and cmfb_amp.sch were label grids, and the header spoke of weighted sums
     - the LVS reference unreadable
     - both redrawn with wires, mirrored halves, rails at top and bottom and size reasons; the header says what the circuit does
     - ``make netlist`` gives the same netlists as before the redraw; G2 and L2 LVS match
     - fixed
   * - BR-6
     - out_buf's body-tied followers need isolated p-wells whose junction loads the output
     - output load underestimated
     - 150 fF from each output to vdd (the kit's pw2dn junction at 1.3 V reverse, 420 um2 and 88 um) beside the output wire in ``spice/semlina.spice``; doc/cells/out_buf.md
     - out_buf ac deck at ss_hot with it: 25.1 MHz bandwidth (was 28.2, needs 10)
     - fixed
   * - BR-7
     - four copies of one trim_dac deck; five plain decks repeat one fixture
     - duplicated benches
     - one ``benches/cells/trim_dac_codes.sp`` with a corner header; ``benches/fixture.inc`` shared by power, offset, cmloop, supply and trimscan
     - the decks print the same figures as before (power 0.411 mW at tt)
     - fixed
   * - BR-8
     - no wire on any net between blocks
     - parasitics left out of the schematic run
     - a floorplan sketch (doc/floorplan.md) and one wire capacitor on each net between blocks in ``spice/semlina.spice``
     - every R5 row runs with them; dac_loop_pm and cmfb_pm are measured with them
     - fixed
   * - BR-9
     - vbrkx and vbrky, 0 V sources, stood between cmfb_amp and the loads inside the macro
     - ideal source in the product
     - removed; ``tools/probe_macro.py`` writes a probed copy of the top level at build time for cmloop
     - R5 cmloop on the probed copy
     - fixed
   * - BR-10
     - largest trim step at mean + 3 sigma 2.07 % over 20 seeds (binary DAC, schematic)
     - binding row missed
     - upper three bits as seven thermometer segments of 4 units (2.04 % on the schematic, 2.006 % on the extracted core), a 39-unit pedestal (2.026 %, run R4), then 40 units (step 1.78 % of I(16) nominal; spans 26.4 % or more at every corner)
     - R5 trim_step_mismatch: mean 1.847 %, sigma 0.038 %, mean + 3 sigma 1.960 %; R5 trimscan at the four corners
     - fixed at the time; missed again on the dual-cell core and fixed by RD-2


Review of the model and register (MR-1 to MR-7)
----------------------------------------------------

Before the model and the trim register were built, a reviewer with no part in them read the
design and the work at commit 4344762 and worked cases through it. Runs: **V1** is that review's
set of decks (``signoff sim signoff/semlina.toml hd3`` at tt and ff_hot on the extracted cells and
at tt on the schematic; one extracted cell swept at the macro's own bias; quasi-static biquads
built from those sweeps; a replay of the trim search through a register; Icarus reset cases).
The hd3 bench took 169 s of CPU at tt on the extracted cells (126 s of it the transient).

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Shown by
     - Status
   * - MR-1
     - a cubic's HD3 depends on its fit window: at tt, code 12, extracted (transistors -60.2 dBc) a cubic over +-50 mV reads -68.6 dBc, over +-200 mV -54.5, over +-120 mV (the input cell's peak at 200 mVppd) -59.3; G1 and G3 from the characterisation's 5th-order fit read -66.3
     - model_hd3 missed
     - fit window set at the input cell's peak input and printed, with the residual
     - the ``model`` bench at tt
     - fixed: window +-101.5 mV at tt, printed with the residual (0.055 %); run M1 model_hd3 -0.34 dB
   * - MR-2
     - the cell swept with ideal DAC currents: G1 10.6 uS against 12.52 uS at the macro's own bias, model HD3 -49.9 against -54.9 dBc (schematic, code 7)
     - model_hd3 missed
     - bias pins and output common mode from the macro's operating point at the trimmed code, on the same netlist that was trimmed
     - the ``model`` bench prints the bias it used
     - fixed, run M1
   * - MR-3
     - a cubic fitted at 200 mVppd misses HD3 at 50 and 400 mVppd by +6.4 and -4.8 dB and HD5 by 25 dB
     - the long records wrong
     - an odd fifth-order term fitted over +-0.25 V for the long records
     - ``make model-sweeps``, model against transistors at 50 and 400 mVppd at tt
     - fixed otherwise: a fifth-order term over +-0.25 V still missed by 12 to 16 dB, so each long record refits G1, G3, G5 over its own peak input (doc/notes/model-fit-window.md); run M1S: -95.6 and -42.2 dBc against the transistors' -96.8 and -42.5
   * - MR-4
     - the input cell sits at the pins' 0.9 V, the other three at the core common mode (0.76 V at ff_hot): G3/G1 4.35 against 5.24 V^-2; a one-CM cubic reads -43.3 against -41.8 dBc at ff_hot
     - fit row margin at ff_hot
     - the input cell's instance takes parameters from a sweep at its own common mode
     - the model's fit row at ff_hot
     - fixed: each instance has its own card; at ff_hot G1's G3/G1 4.47 against 5.32 V^-2 (run M1)
   * - MR-5
     - the trim search ends with the register on the last code tried, not the chosen one: R5 at tt loads 16, 8, 12, 10, 11, chooses 12 and leaves 11; 181 of 400 dies end one code away (up to 2.2 %, about 3.8 % with the supply)
     - cutoff missed on those dies
     - the tester writes the chosen code after the search and reads it back
     - the register's self-checking bench, with cases chosen 6 after 7 and chosen 8 after 7 and both out-of-range ends; tests/test_logic.py replays the review's 400 dies
     - fixed (``tester/trim.py`` takes a ``load`` callback), run L1: 0 of 156 checks failed
   * - MR-6
     - an asynchronous reset driven from time 0 (``logic rst_n = 1'b0``) makes no edge, and a synchronous reset without a clock edge leaves the outputs x: ``unknown_outputs`` = 5 in Icarus 12
     - logic_reset missed
     - asynchronous active-low reset to 16; the bench drives rst_n from 1 to 0 after time 0 with the clock stopped; rst_n gets an input delay in the SDC so recovery and removal are timed
     - the ``logic`` bench; the flow's slack
     - fixed, run L1: unknown_outputs 0; run F1: rst_n removal 9.5 ns at the fast corner
   * - MR-7
     - the register never drives the macro in any run, so a register wired MSB first to trim0..4 passes every bench while code 16 reaches the DAC as code 1 (-27 % at tt)
     - the whole circuit's logic unshown
     - one short ngspice run with the register (Icarus through d_cosim) driving the macro's trim pins, loading codes 1, 2, 4, 8 and 16 and checking the DAC current against the code table
     - the ``logic`` bench
     - fixed, run L1: 0 of 7 d_cosim checks failed (a copy with the word reversed failed 6 of 7)


Runs **L1** and **F1** are ``signoff sim signoff/semlina.toml logic`` and ``flow`` (doc/trim_reg.md);
**M1**, **M1S** and **H1** are the model bench, ``make model-sweeps`` and the hd3 bench at the
four corners (doc/model.md).

Checked and found sound: one second pole carries the cell's excess phase (-2.99 deg at 1 MHz
on the extracted cell at tt puts it at 19.2 MHz, within 0.15 deg up to 3.2 MHz); the buffer's
own HD3 is -106 dBc or lower, and its gain is 0.989. The model bench repeats the trim and, at
tt, the transistor transient (benches share no results), 200 to 360 s of CPU a corner; so the
transistor comparison runs at tt alone, where the locked model rows are, and the other corners
run the sweeps and the fit.

Review of the dual-cell revision (V2-1 to V2-3)
-----------------------------------------------

G3 and G4 take their input from one front end, the cell gm_dual, so the front end's offset
leaves the output at DC (doc/notes/offset.md, attempts 6 and 7). A reviewer with no part in
that change read it and reported three faults.

Runs: **R9** is ``bash .ci/run`` on a clean clone at commit 3370ac4 and **R8** is ``signoff run
signoff/semlina.toml -j 8`` at commit 04647d2 (1.3 pF CMFB capacitors), both with gm_obccp,
gm_dual and cmfb_amp drawn and extracted in every instance (README). **X3** and **X5** are
``signoff run benches/crossings.toml`` before and after the 1.6 pF capacitors, **X4** its
cmloop alone at ss_cold_rc_low (doc/crossings.md). **E1** to **E18** are
``signoff sim signoff/semlina.toml BENCH`` at one or two corners while the revision was built
(doc/notes/, each named where it is used); **F1** to **F9** are the ringing runs of
doc/notes/cm-ringing.md; **L3** to **L6** are the drawn cells' own sign-off runs.

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Shown by
     - Status
   * - V2-1
     - bias_sf's replica follower (vtrk, both CMFB tails) was an undamped copy of the loop the cells needed damped; the unexplained common-mode ringing of runs D3, S10 and S12 tracked its size
     - a loop that oscillates feeds both CM loops
     - CRF, a MIM capacitor from rf to vss, 500 fF (15.8 um square), as CFA and CFB damp the cells' loops
     - F3, F4 (D3's 220 MHz ring comes back without CRF, at the same frequency with the step halved) and F8, F9 (S10's 70 MHz oscillation likewise), so the ring was the circuit's, not the trapezoidal method's; F1, F2, F5 quiet with CRF; R9 follower_peak: the replica peaks 0.19 to 0.24 dB at the four corners
     - fixed, holds
   * - V2-2
     - the pedestal cannot close both trim misses of the dual (span up 24.4 % at ss_cold, step under mismatch 2.05 %)
     - two binding rows missed
     - the shifter sources (and the vshp diode, MPC and MRS they mirror) at W=96 L=15, so that they stay saturated at code 31 with the core at 1.06 V (doc/notes/trim-span-shifter-headroom.md); the pedestal then moved to 42 for the drawn core's steeper law (RD-2)
     - E3 24.53 % and E7 26.13 % at ss_cold on the schematic; the shifter sources' Vds at code 31 tabulated in doc/cells/gm_dual.md (run O2); R9 spans 26.5 % or more at every corner, trim_step_mismatch 1.909 %
     - fixed, holds
   * - V2-3
     - a 1 dB closed-loop peak is 53.6 deg, less margin than the loop rows' 55 deg
     - the follower row would pass a loop under the locked margin
     - the project's row follower_peak at 0.82 dB (55 deg), design target 0.28 dB (60 deg); benches/follower.py opens every follower loop inside a copy of the macro
     - R9 follower_peak: 0.60 to 0.71 dB at the four corners on the drawn core (gm_obccp 0.71 dB at ff_hot)
     - row met; the 0.28 dB target missed by the drawn cells (RD-7)

Repairs of the dual-cell revision (RD-1 to RD-7)
------------------------------------------------

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Shown by
     - Status
   * - RD-1
     - trim_span_up 24.4 % at ss_cold on the dual cell (run D4; E3 24.53 %)
     - binding row missed
     - as V2-2
     - R9 trim_span_up 26.9 % or more at every corner
     - fixed, holds
   * - RD-2
     - trim_step_mismatch 2.012 % on the drawn core with the pedestal at 40 (run R7); nominal step 1.98 % at ss_hot
     - binding row missed
     - the controlled pair drawn as W=1.2 units steepened the law (RD-6), and the spans had room, so the pedestal went to 42 units (doc/cells/trim_dac.md, note 7)
     - E13 (19 of 20 seeds, 1.924 %); R9 trim_step_mismatch 1.909 % (mean 1.830 %, sigma 0.026 %), trim_step 1.91 % at ss_hot
     - fixed, holds with 0.09 % of room
   * - RD-3
     - cmfb_pm 53.6 deg on loop X at ss_cold and code 31 (run D4; E4 53.57 deg)
     - binding row missed
     - CMFB capacitors from 1.0 to 1.3 pF on each sensed node, then to 1.6 pF (28.3 um square) when the crossing of ss at -40 C with low MIM read 53.98 deg (run X3); C1 and C2 set again (doc/notes/cmfb-phase-margin.md)
     - E5 57.4 deg (1.2 pF), E6 59.3 deg (1.3 pF) on the schematic; R8 58.0 deg at ss_cold, code 31, on the drawn core (1.3 pF); X4 58.24 deg at the crossing (1.6 pF); R9 cmfb_pm 62.1 deg or more at the four corners; X5 at every crossing (doc/crossings.md)
     - fixed, holds (design target 58 deg)
   * - RD-4
     - hd3 -40.85 dBc at ff_hot on the schematic (run D2), 0.85 dB from the row
     - thin margin on a binding row
     - C2 centres the trim at tt on the drawn core (code 16), which lifts ff's code from 2 to 8 and its Vb; the pedestal of 42 lifts every die's I_DAC; a reference shaped for temperature was not needed
     - R9 hd3 -44.1 dBc at ff_hot, -56.8 dBc or lower elsewhere
     - fixed, holds with 4.1 dB of room
   * - RD-5
     - C1 and C2 set on the schematic left tt at code 24 and Q at 0.780 on the drawn core (run E11)
     - the trim off centre and Q 10 % high
     - C2 set on the drawn core for the trim centre, then C1 for the Q of the response's complex pole pair, which the cutoff bench fits (row pair_q; Q-1)
     - Q2, Q3: C1 halves 11.5 um and C2 halves 25.0 um, codes 14, 25 and 5, pair Q 0.707 to 0.710 at every corner at 1.62 and 1.98 V
     - fixed, holds
   * - RD-6
     - the controlled pair drawn as two W=1.2 units gave G 8.5 % under the schematic's single W=2.4 device (12.16 against 13.29 uS, run L3), which LVS cannot see
     - schematic and drawn core disagree
     - the schematic draws each ME as W=1.2 with mult=2 (bias_sf's replica MRE as three units) (doc/notes/me-narrow-units.md)
     - L3, L4 LVS match with the new schematics; R9 G at code 16: 12.58 and 12.56 uS
     - fixed
   * - RD-7
     - the drawn cells' follower loops peak at 0.60 to 0.71 dB (R9), over the 0.28 dB design target
     - thin margin on a project row
     - 400 fF on fa and fb (14.1 um square) gives 0.24 dB or less at every corner on the schematic (doc/notes/cm-ringing.md, run V2); it needs gm_obccp and gm_dual redrawn and C1 set again
     - R9 follower_peak 0.71 dB at ff_hot
     - row met; the design target open (not in pending: it is not a row)

Review of run R6 (R6-1 to R6-3)
-------------------------------

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Shown by
     - Status
   * - R6-1
     - the review table was Markdown in ``docs/``, beside the other documents in two folders
     - the table not where the project's documents are looked for
     - this file, ``doc/design_review.rst``, in reStructuredText; ``docs/`` became ``doc/``, the project's one documents folder
     - the tree
     - fixed
   * - R6-2
     - documents cited documents that are not in the project
     - the project did not stand alone
     - each document states the budget it uses and cites the specification by its rows and the reviews by their IDs
     - a search of the tree finds no such citation
     - fixed
   * - R6-3
     - README, datasheet and figures came from runs on the four-cell core
     - stale figures
     - README and datasheet from run R9 on the drawn dual-cell core, each figure marked extracted or schematic; the plots, crossings and long model records that were not run again say so
     - README, doc/datasheet.md
     - fixed for the rows and the crossings (X5); plots and long records not rerun

Review of the reference shaped for temperature (R-1 to R-3)
-----------------------------------------------------------

Runs: **F1** to **F4** are ``python3 benches/cells/ref_slope.py`` (the macro with the drawn
cells extracted and viref fed from a bench current, doc/notes/drift.md) on the working tree
over commit 9380627; **R11** is ``signoff run signoff/semlina.toml -j 8`` with all six leaf
cells drawn and extracted and the reference of this revision (SIGNOFF PASS, 4 of 4 faults
caught); **R12** is the clean-clone CI run at commit ef63891 with the start-up's MSI widened
and the DAC wire loads re-estimated (SIGNOFF PASS on all seven configurations); **R14** is the
clean-clone CI run at commit 5f1355e with the current-sensing start-up (TR-8), whose figures the README gives; **T1** and **M2** are ``benches/cells/bias_sf_temp.py`` and
``bias_sf_mc.sp``.

.. list-table::
   :header-rows: 1

   * - ID
     - Fault
     - Failing case
     - Fix
     - Shown by
     - Status
   * - R-1
     - the slope came from K ~ T^-1.5, not from the macro
     - the cutoff goes as I_DAC less about 0.18 uA, so T^-1.5 overshoots
     - the shape read from the macro: F1 finds 0.750 to 0.763 of the 27 C current at -40 C and 1.375 to 1.391 at 125 C for the three processes, close to T - 21 K; a plain PTAT shape gives drift +3.4 / -4.7 %
     - F1 (doc/notes/drift.md)
     - holds as a finding; no reference of that shape was built (TR-1)
   * - R-2
     - holding G moves the low-Vb point from the hot corners to ss_cold
     - a full PTAT shape drops ss_cold's Vb by a quarter, into ME's moderate inversion
     - not needed by the shape built: I_ref moves +3.2 % at -40 C and -2.7 % at 125 C (T1), so ss_cold keeps its Vb; ME and R1 are unchanged
     - R11 hd3 at ss_cold -58.7 dBc, and -48.6 dBc at ff_hot (hd3_stretch met at every corner)
     - holds
   * - R-3
     - a reference without a threshold term spreads the processes further apart untrimmed
     - rc_spread fails at tt codes above 17
     - 0.56 of Vgs/RREF stays in I_ref beside the PTAT share: ss and ff stand 4.9 % from tt (7 % before, T1); rc_spread takes the reference's own 3 sigma (0.67 %, M2, times the law's slope: 2.1 %) at both signs
     - R11 rc_spread 3.70 % with the reference's error (tt code 14)
     - holds (design margin 3 %)

Repair of the pole pair's Q (Q-1)
---------------------------------

Runs: **Q0** is ``signoff sim signoff/semlina.toml cutoff --corner tt --at vdd=1.62`` at commit
5d85acc (the fit on the earlier C1 and C2), and **Q2** and **Q3** are ``signoff sim
signoff/semlina.toml cutoff`` at tt (Q2) and at ss_cold and ff_hot (Q3) with C1 and C2 set
again, every cell extracted.

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Shown by
     - Status
   * - Q-1
     - Q read as the gain at -90 deg printed 0.705; the fitted pole pair had Q 0.595 (Q0)
     - not a Butterworth, no row
     - pair_q fit and row; C1, C2 set on the pair (doc/notes/pair-q.md)
     - Q2, Q3 pair_q
     - fixed

Repairs of the reference revision (TR-1 to TR-9)
------------------------------------------------

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Shown by
     - Status
   * - TR-1
     - a reference with the drift row's shape costs the upward span at the hot corners: F1 (PTAT) 23.0 % at ss_hot and 17.1 % at ff_hot; F2 (vcm held at 0.9 V) 24.2 % at ss_hot; F3 (125 C ratio 1.29) 24.7 % at ss_hot with ff's drift at -10.9 %
     - a binding row (trim_span_up) against a stretch row
     - the flattest shape that keeps the span: I_ref within +3.2 / -2.7 % over temperature; the drift row's next lever is the transconductor's linear range in Vb and a vcm held over temperature (doc/notes/drift.md)
     - R11 drift +38.4 % at -40 C and -31.0 % at 125 C (ff_hot), from +55.7 / -43.3 % (R9)
     - pending (drift_stretch), three recorded attempts
   * - TR-2
     - the PTAT core settled 4.3 % off 5 us after VDD passed 1.62 V (run ST1, core at 0.27 uA)
     - a project row (ref_startup) missed
     - core at 0.54 uA (RT 125 um) and MT5 at W = 13.5, so nt2 carries half the gate (doc/notes/ptat-startup.md)
     - R11 ref_startup -0.86 % at ff_hot, +0.18 % or less elsewhere
     - fixed, then TR-8
   * - TR-3
     - ngspice stopped at ss on the start-up's pfet_01v8 W = 0.42 L = 20 ("Pclm is not positive" in its ss bin)
     - no figure at ss
     - MSU1 to MSU4 at L = 15, a bin that passes at every process
     - R11 ss_cold and ss_hot rows measured
     - fixed
   * - TR-4
     - I_ref sigma 1.27 % at tt with the mirrors at L = 8 (50 samples), 3.8 % at 3 sigma
     - eats rc_spread's margin
     - MPR, MP1 and the PTAT mirror at L = 16
     - M2 sigma 0.67 %
     - fixed
   * - TR-5
     - dacloop and follower gave no value once trim_dac and bias_sf were extracted (run R10)
     - two rows not measured
     - both find their devices by topology, with diodes left out of the follower search (doc/notes/extracted-bench-names.md)
     - R11 dac_loop_pm 65.7 deg, follower_peak 0.67 dB
     - fixed
   * - TR-6
     - the flat reference lifts Vb at ff_hot, where G bends at code 31: trim_span_up 25.96 % at ff_hot (27.1 % in R9)
     - a binding row above its limit but under the 26 % design target
     - none in this revision; the shape was chosen not to rise at 125 C for this reason (TR-1)
     - R11
     - row met; design target missed by 0.04 %
   * - TR-7
     - the PTAT core's mirror sees the supply across one side: I_ref moves -1.0 / +1.0 % from 1.8 to 1.62 / 1.98 V (the earlier reference -0.5 / +0.5 %)
     - thin margin on a binding row
     - none in this revision; a cascoded core mirror is the next lever
     - R11 cutoff -2.45 % at ss_cold, 1.62 V (design target +-2.5 %)
     - row met with 0.55 % of room
   * - TR-8
     - the start-up sensed nt1's voltage through an lvt device, which leaks at ff and 125 C: with every cell extracted ref_startup read -0.86 % at ff_hot (R11), and at the crossing of ff, 1.62 V and 125 C the reference came up on leakage alone, -6.8 % at the check (run X6)
     - a project row missed at a crossing inside the specification's ranges
     - the start-up senses current: MSP copies the core into su against MSD, a small copy of the ibias diode, and MSK feeds nt1 only while su is low (doc/notes/ptat-startup.md)
     - R14 ref_startup within 0.05 % at every corner; run X7 at the crossings
     - fixed
   * - TR-9
     - Magic's extraction carries the followers' p-well junction only as an area capacitance (33 fF a side, no edge, no bias)
     - the macro would lose 38 to 82 fF a side
     - the macro keeps the rest at its largest, 82 fF from each output to vdd (doc/cells/out_buf.md)
     - out_buf's own row at ss_hot with it: 25.4 MHz (>= 10)
     - fixed
