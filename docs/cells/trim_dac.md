# trim_dac: binary-weighted trim DAC for the shifter bias

Source `xschem/trim_dac.sch` (leaf cell); benches `benches/cells/trim_dac_*.sp`. Architecture
Sections 3 (trim law) and 4. All figures are from the schematic (the DAC is not drawn).

I_DAC = (38 + code) x Iu, Iu = 75 nA, from the 2.0 uA reference that the bias block feeds into
`viref`: 2.85 / 4.05 / 5.18 uA at codes 0 / 16 / 31. The linear law with a pedestal of 38 gives
spans of 29.6 % down and 27.8 % up and steps of 1/54 = 1.85 % against code 16, the plan's
figures for Vb = R I_DAC.

## Ports and how to instantiate it

`trim0 trim1 trim2 trim3 trim4 viref vshp vshn vdd vss`

| Port | What the DAC does there | What the rest must do |
|---|---|---|
| `trim0..4` | gate of one steering switch each, and of a small inverter on `vdd` for the complement (no static current) | drive 0 V or VDD, `trim0` the LSB; code 16 is mid |
| `viref` | sinks the reference in its own diode (3 in series of nfet_01v8 W=0.5 L=16.2, 20 in parallel): 0.82 to 0.90 V over the corners | source 2.0 uA into it (a PMOS at the vdd side). About 20 pF of unit gates hang on this node: start-up time constant about 1.2 us |
| `vshp` | diode MDP, pfet_01v8_lvt W=8 L=8 (source vdd, gate = drain), carries I_DAC: vshp = 0.56 to 1.34 V | copy it 1:1 with pfet_01v8_lvt W=8 L=8 sources (gates on vshp) |
| `vshn` | diode MDN, nfet_01v8 W=1 L=8 (source vss, gate = drain), carries a 1:1 copy of I_DAC: vshn = 1.02 to 1.32 V | copy it 1:1 with nfet_01v8 W=1 L=8 sinks whose drains sit near 0.8 V. Keep extra wiring on vshn under 0.3 pF (loop phase margin, below) |
| `vdd`, `vss` | 1.62 to 1.98 V; 14.4 to 14.7 uA at code 16 (reference excluded) | one supply, `vss` the substrate |

**Interface differs from the task brief.** The brief fixed a pfet_01v8 W=2 L=2 diode on vshp and
an nfet_01v8 W=1 L=2 diode on vshn. While the DAC was being built the cells and the bias replica
moved to pfet_01v8_lvt W=8 L=8 sources and nfet_01v8 W=1 L=8 sinks (`docs/notes/pmos-vth-ss-cold.md`,
DR-8), and the DAC's diodes follow them: the copies must be the same device as the diode they
copy. MDP, MPC (vshp side) and MDN, MNC (vshn side) change together if the interface moves again.

## Circuit

```
 viref --MD (3 x 20 stacks)          vdd ---MDP (diode)---+--- vshp (I_DAC) --> cells' sources
          | gates                                         |
   69 units (4-stacks, 75 nA) --> c_k --MSO_k(trim_k)---->+        vdd --MSD_k(trim_k')--> c_k (dump)
   pedestal 38 --> cp --MSP (always on) ----------------->+
 vshn side: MPC (copy of vshp) --> vx <-- MNC (copy of vshn);  vx --MNG--> vgp --MPG (diode)
            vgp --MPN--> vshn --MDN (diode) --> cells' sinks;  MCX (5 pF) on vx
```

The units steer straight into the vshp diode: 38 always on (through MSP, so their drains sit one
switch below vshp like the bits'), and bits of 1, 2, 4, 8, 16 units each steered by an nfet pair
to vshp or to a dump at vdd. The units never turn off, so their drains stay put and vshp steps
cleanly. KCL at vshp makes MDP's current the units' current exactly.

The vshn diode is fed by a loop, not by a plain copy from vshp (note 3 below says why): MPC is a
copy of the cells' vshp sources and MNC a copy of their vshn sinks; they meet at vx. If MNC
carries less than MPC, vx rises, MNG pulls vgp down and MPN feeds MDN more until MNC carries what
MPC does. MNG's Vgs at I_DAC/4 holds vx near 0.8 V, the drain voltage of the cells' sinks, so the
cells' sinks copy MNC at its own operating point.

| Device | Size | Why |
|---|---|---|
| MD0..2 | nfet_01v8 W=0.5 L=16.2, 3 in series, m=20 | reference diode at the units' width; 20 stacks of 3 against units of 4 give 3/80 of 2.0 uA = 75 nA; L 16.2 (not 16) trims the stack-composition error (Iu 74.1 nA at L=16); m shares one mismatch draw, which is right for a diode whose average only scales all codes |
| MU (69 units) | nfet_01v8 W=0.5 L=16, 4 in series, each unit its own 4 instances | 32 um2 of gate a unit at 75 nA: unit sigma 0.55 to 0.59 %; 0.4 V drain compliance. W=0.42 L=20 has no valid model at ss, -40 C ("Pclm is not positive"), hence W=0.5 L=16 |
| MSP | nfet_01v8 W=1 L=0.15, gate on vdd | pedestal's always-on switch, 2.85 uA |
| MSO0..4, MSD0..4 | nfet_01v8 W=0.42 L=0.15 | steering pair a bit; in triode, under 30 mV drop, which the units' output resistance ignores |
| MIP, MIN (5 inverters) | pfet_01v8 W=0.84 L=0.15 / nfet_01v8 W=0.42 L=0.15 | complement of each trim bit, on vdd |
| MDP | pfet_01v8_lvt W=8 L=8 | vshp diode, the cells' source size |
| MDN | nfet_01v8 W=1 L=8 | vshn diode, the cells' sink size |
| MPC | pfet_01v8_lvt W=8 L=8 | reference copy of I_DAC for the vshn loop |
| MNC | nfet_01v8 W=1 L=8 | sense copy of vshn, drain at vx 0.74 to 0.93 V |
| MNG | nfet_01v8 W=1 L=8 | error amplifier at I_DAC/4; its Vgs sets vx |
| MPG, MPN | pfet_01v8_lvt W=4 L=2, W=16 L=2 | 1:4 mirror into MDN; W/L 8 keeps MPN working with 0.3 V across (ss, 125 C, 1.62 V, code 31) |
| MCX | nfet_01v8 W=30 L=20 (MOS capacitor, about 5 pF) | dominant pole of the vshn loop at vx |

Area (gate): units 2210 um2, reference diode 490 um2, MCX 600 um2, the rest about 200 um2.

## Must hold, and measured

Every bench drives the trim word at 0 V / VDD and feeds `viref` 2.0 uA from an ideal source on
a separate supply (so `i(vdd)` is the cell alone). I_DAC is read through a test
pfet_01v8_lvt W=8 L=8 on vshp at 0.9 V drain-source (as the cells copy it); eight more such
copies at 1.0 V and eight nfet_01v8 W=1 L=8 sinks on vshn at 0.8 V drain stand for the four
transconductors. Each deck is run from `benches/cells` after the netlist is made
(`make build/netlist/trim_dac.spice`), e.g. `cd benches/cells && ngspice -b trim_dac_codes_tt.sp`.
Corners: tt (tt, 1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C), ss_hot (ss, 1.62 V, 125 C), ff_hot
(ff, 1.98 V, 125 C).

| Figure | Must hold | tt | ss_cold | ss_hot | ff_hot | Deck, printed name |
|---|---|---|---|---|---|---|
| I_DAC code 0 (uA) | 2.85 | 2.855 | 2.856 | 2.841 | 2.853 | `trim_dac_codes_<corner>.sp`, `i0_ua` |
| I_DAC code 16 (uA) | 4.05 | 4.054 | 4.056 | 4.034 | 4.050 | same, `i16_ua` |
| I_DAC code 31 (uA) | 5.18 | 5.178 | 5.181 | 5.152 | 5.172 | same, `i31_ua` |
| span down, 100 (1 - I(0)/I(16)) (%) | >= 27 (law: 29.6) | 29.58 | 29.59 | 29.57 | 29.56 | same, `span_down_pct` |
| span up, 100 (I(31)/I(16) - 1) (%) | >= 27 (law: 27.8) | 27.72 | 27.73 | 27.70 | 27.69 | same, `span_up_pct` |
| largest step, against I(16) (%) | <= 1.85 | 1.850 | 1.850 | 1.850 | 1.849 | same, `step_max_pct` |
| smallest step (%) | > 0 (monotonic) | 1.845 | 1.847 | 1.842 | 1.841 | same, `step_min_pct` |
| vshn sink / vshp test copy, code 16 | 1 | 1.0003 | 0.9970 | 0.9971 | 1.0032 | same, `copy16` |
| same, range over the 32 codes | 1 | 0.9992 to 1.0016 | 0.9962 to 0.9979 | 0.9929 to 0.9996 | 1.0010 to 1.0048 | same, `copy_min`, `copy_max` |
| supply current, code 16 (uA) | <= 20 | 14.52 | 14.67 | 14.38 | 14.53 | same, `isup16_ua` |
| supply current, code 0 / code 31 (uA) | <= 20 | 11.8 / 17.1 | 11.9 / 17.3 | 11.7 / 16.9 | 11.7 / 17.7 | same, column `isup_ua` of the table |
| vshp at code 0 / 31 (V) | units need >= 0.45 | 0.974 / 0.863 | 0.650 / **0.559** | 0.841 / 0.711 | 1.336 / 1.199 | same, `vshp0_v`, `vshp31_v` |
| vshn at code 0 / 31 (V) | - | 1.020 / 1.196 | 1.024 / 1.172 | 1.088 / **1.321** | 1.021 / 1.241 | same, `vshn0_v`, `vshn31_v` |

The plan's figures come out to the third digit: the ideal law gives 29.63 % / 27.78 % / 1.852 %.
The spans fall short of it by at most 0.1 %: vshp drops 0.11 to 0.14 V from code 0 to 31, and
the units see that through their output resistance.

I_DAC (uA) at every code, test copy at 0.9 V drain-source (`idac_ua` of the codes decks):

| code | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
|  0 | 2.8550 | 2.8557 | 2.8531 | 2.8413 |
|  1 | 2.9300 | 2.9307 | 2.9280 | 2.9160 |
|  2 | 3.0050 | 3.0058 | 3.0029 | 2.9906 |
|  3 | 3.0800 | 3.0808 | 3.0778 | 3.0652 |
|  4 | 3.1550 | 3.1559 | 3.1527 | 3.1399 |
|  5 | 3.2300 | 3.2309 | 3.2276 | 3.2145 |
|  6 | 3.3050 | 3.3059 | 3.3025 | 3.2892 |
|  7 | 3.3800 | 3.3810 | 3.3774 | 3.3638 |
|  8 | 3.4549 | 3.4559 | 3.4522 | 3.4384 |
|  9 | 3.5299 | 3.5309 | 3.5271 | 3.5130 |
| 10 | 3.6049 | 3.6059 | 3.6019 | 3.5876 |
| 11 | 3.6798 | 3.6809 | 3.6768 | 3.6622 |
| 12 | 3.7548 | 3.7559 | 3.7517 | 3.7368 |
| 13 | 3.8297 | 3.8309 | 3.8265 | 3.8114 |
| 14 | 3.9046 | 3.9059 | 3.9013 | 3.8860 |
| 15 | 3.9795 | 3.9809 | 3.9762 | 3.9605 |
| 16 | 4.0543 | 4.0560 | 4.0502 | 4.0343 |
| 17 | 4.1293 | 4.1310 | 4.1250 | 4.1088 |
| 18 | 4.2042 | 4.2059 | 4.1998 | 4.1833 |
| 19 | 4.2791 | 4.2809 | 4.2746 | 4.2578 |
| 20 | 4.3540 | 4.3558 | 4.3493 | 4.3323 |
| 21 | 4.4289 | 4.4308 | 4.4241 | 4.4068 |
| 22 | 4.5038 | 4.5058 | 4.4989 | 4.4813 |
| 23 | 4.5786 | 4.5807 | 4.5736 | 4.5557 |
| 24 | 4.6535 | 4.6556 | 4.6484 | 4.6302 |
| 25 | 4.7284 | 4.7306 | 4.7231 | 4.7046 |
| 26 | 4.8033 | 4.8055 | 4.7978 | 4.7790 |
| 27 | 4.8782 | 4.8804 | 4.8726 | 4.8535 |
| 28 | 4.9530 | 4.9554 | 4.9473 | 4.9279 |
| 29 | 5.0279 | 5.0303 | 5.0220 | 5.0023 |
| 30 | 5.1028 | 5.1052 | 5.0968 | 5.0771 |
| 31 | 5.1782 | 5.1808 | 5.1716 | 5.1518 |

### Supply

`trim_dac_supply.sp`, code 16, VDD 1.62 / 1.80 / 1.98 V; test copy at VDD - 0.9 V, the vshn sink
at 0.8 V. Other corners: the same deck with its `.lib` and `.temp` lines edited.

| Figure | tt, 27 C | ss, -40 C | ss, 125 C | ff, 125 C | ff, -40 C |
|---|---|---|---|---|---|
| I_DAC 1.62 V -> 1.98 V (%) (`dsup_pct`) | **+0.13** | +0.15 | +0.10 | +0.11 | +0.18 |
| vshn sink, 1.62 V -> 1.98 V (%) (`dsup_n_pct`) | +0.49 | +0.58 | +0.46 | +0.44 | +0.56 |

At tt I_DAC reads 4.0515 / 4.0543 / 4.0570 uA at 1.62 / 1.80 / 1.98 V; the cell draws 14.5 uA
at each. I_DAC moves only through the units' output resistance (their drains follow vshp, which
follows VDD). The vshn sink moves 0.49 %: MPC, its reference, has its drain at vx, which is fixed
against vss, so its source-drain voltage and current follow VDD. A cell's vshp source whose drain
is fixed against vss follows VDD the same way, so the source and the sink of a cell stay paired.

### Mismatch

`trim_dac_mc.sp`: tt_mm, 1.80 V, 27 C, 30 samples from `setseed 12`, all 32 codes a sample.

| Figure | Value | Printed name |
|---|---|---|
| unit sigma, from the five bit weights (MDP's current, the units' own) | **0.55 %** | `sigma_unit_pct` |
| unit sigma, from the 15-to-16 carry (31 units against 1) | 0.59 % | `sigma_unit_carry_pct` |
| 15-to-16 step on the test copy, mean and sigma | 1.844 % +- 0.059 % | `step1516_mean_pct`, `step1516_sigma_pct` |
| largest step in any sample | 1.97 % | `step_max_pct` |
| smallest step in any sample | 1.73 % (monotonic) | `step_min_pct` |
| I(16), mean and sigma | 4.050 uA, 0.69 % | `i16_mean_ua`, `i16_sigma_pct` |

The plan asks for a unit sigma of 0.7 % at most; the 4-stack gives 0.55 to 0.59 %. A direct
reading of all 552 unit currents of the same unit array in 8 samples (scratch deck, `@m...[id]`
of each stack, on the first cut of note 1) gave 0.58 %. Over the unit structure (tt_mm scratch runs of 40 units x 5 seeds at 75 nA): one
W=0.5 L=16 device (8 um2) 2.0 %, two in series 1.07 %, three 0.78 %, four 0.58 %, so 0.7 % needs
about 27 um2 of gate a unit at this current (sigma falls faster than 1/sqrt(area) here because
the longer stack also runs at a higher overdrive). At 3 sigma the 15-to-16 step reaches 2.02 %.
The test copy's own mismatch makes the copy a gain that varies a little with the code (its gm/I
moves with the current), which is why the unit sigma is read on MDP and the steps on the copy.

### vshn loop

`trim_dac_loop.sp` (loop opened at MNG's gate; the header gives the `sed` line that makes the
netlist copy it needs). Corners and codes by editing `.lib`, `.param vdd`, `.temp`, `.param code`,
`.param cw` (extra wiring on vshn).

| Corner | code 0: fu, PM | code 31: fu, PM | code 31, +0.3 pF on vshn: PM | loop gain at 1 kHz |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0.82 MHz, 72.9 deg | 1.08 MHz, 72.6 deg | 67.3 deg | 47 to 49 dB |
| ss, 1.62 V, -40 C | 0.89 MHz, 75.1 deg | 1.21 MHz, 74.4 deg | 69.4 deg | 48 to 49 dB |
| ss, 1.62 V, 125 C | 0.68 MHz, 71.9 deg | 0.77 MHz, 75.3 deg | 70.6 deg | 39 to 46 dB |
| ff, 1.98 V, 125 C | 0.75 MHz, 70.4 deg | 0.95 MHz, 70.7 deg | 65.1 deg (64.7 at code 0) | 41 to 46 dB |
| ff, 1.98 V, -40 C | 0.98 MHz, 73.6 deg | 1.33 MHz, 72.6 deg | 67.5 deg | 49 to 50 dB |

Non-dominant poles: vshn (MDN's gm against the eight sinks' gates, about 5 MHz) and vgp. The
loop's DC gain only sets where vx sits; KCL at vx makes MNC's current equal MPC's whatever it is.

### Transients

`trim_dac_tran.sp`, tt: VDD ramps 0 to 1.8 V in 10 us with the reference and the trim word
(code 15) following it; then code 16 at 40 us, 15 at 60 us, 0 at 80 us, 31 at 100 us (1 ns
edges). Settling to within 0.1 % of the final value (4 nA):

| Event | I_DAC (test copy) | vshn sink |
|---|---|---|
| after the supply ramp ends | 7.1 us (`settle_ramp_us`) | 7.3 us (`settle_n_ramp_us`) |
| 15 -> 16 (the major carry) | 0.54 us, overshoot 0.03 % of the step | |
| 16 -> 15 | 0.53 us | |
| 15 -> 0 | 1.31 us | |
| 0 -> 31 | 1.10 us, no overshoot | 1.28 us, no overshoot |

vshp moves at most 3.6 mV from its final value in the 2 us after the 15-to-16 step
(`glitch_vshp_mv`). Start-up is set by `viref`: the reference's 2 uA charges about 20 pF of
unit and diode gates through the diode's 1/gm (time constant about 1.2 us; 1 % after about
4 us, 0.1 % after 7 us). In this ramp I_DAC appears only as VDD passes about 1.55 V, because viref
lags the reference on that capacitance.

### In the macro

`benches/cells/macro_op.py` (code 16, end of a 40 us ramped transient, the specification's
corners with their res and cap corners), run on a scratch copy of the tree with this netlist and
seven probes added for G1's shifter: the vshp source MS1P and the vshn sink MS1N of a cell agree
within 0.2 % at every corner, and I_DAC follows the bias block's reference (Vgs / RREF) at
2.02 to 2.04 times it.

| | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| I_ref into viref (uA) | 2.046 | 2.221 | 1.576 | 1.760 |
| MS1P source, G1 (uA) | 4.151 | 4.471 | 3.177 | 3.597 |
| MS1N sink, G1 (uA) | 4.152 | 4.468 | 3.179 | 3.604 |
| vshp / vshn (V) | 0.907 / 1.124 | 0.583 / 1.134 | 0.818 / 1.129 | 1.286 / 1.095 |
| sink drain h1 / DAC's vx (V) | 0.813 / 0.849 | 0.821 / 0.911 | 0.795 / 0.818 | 0.799 / 0.769 |
| source drain g1 (V) | 0.941 | 0.969 | 0.909 | 0.902 |

## Design notes

1. **First cut (brief's interface): vshp too low for a unit array.** A pfet_01v8 W=2 L=2 diode
   needs Vsg 1.34 V at tt and 1.46 V at ss, -40 C, 5.2 uA (its threshold is about 1 V at L=2),
   so vshp sat at 0.16 V at ss_cold, 1.62 V: no unit and no plain NMOS mirror works there
   (sky130's nfet_01v8 W=16 L=4 still gains 4 % from 0.2 V to its Vgs). That cut put the units
   on a node vo fed by a W=2 L=2 copy of vshp, and a loop (an lvt PMOS gain stage and an NMOS
   mirror) drove the vshp diode's sink until the copy carried the units' current; it met every
   row above (spans 29.6 / 27.7 %, steps 1.85 %, 14.3 uA, 0.16 % over the supply, PM 76 deg).
   **Fix:** the interface moved to pfet_01v8_lvt W=8 L=8 (for the same reason, cell-wide), vshp
   now sits at 0.56 V or more, and the units steer straight into it; the vshp loop is gone.
2. **The first vshp loop lost its margin on the new interface.** With nine W=8 L=8 gates on vshp
   (about 4 pF) the vshp pole fell near 1 MHz and the phase margin to 29 deg. Not needed once
   the units steer directly (note 1).
3. **vshn feed in triode at 1.62 V and 125 C.** A plain pfet_01v8_lvt W=8 L=8 copy from vshp into
   the W=1 L=8 vshn diode: the diode needs up to 1.32 V (ss, 125 C, code 31), which leaves 0.34 V
   for the copy, under its 0.43 V saturation voltage. The vshn copy read 3 % low at code 16 and
   10 % low at code 31 there (0.92 to 0.98 at tt and ff, 1.62 V, 125 C). In a cell that
   difference flows into the fixed-current shifter diode (1 uA) and moves Vsh. **Fix:** the vshn
   loop (MPC, MNC, MNG, MPG, MPN, MCX): the copy is now within 0.8 % at every code at the four
   corners, and within 0.5 % at tt and ff, 1.62 V, 125 C (codes deck, lines edited).
4. **W=0.42 L=20 nfet_01v8 has no valid model at ss, -40 C** (BSIM4 fatal "Pclm is not
   positive" in the L 8 to 20.2 bin). **Fix:** units at W=0.5 L=16.
5. **Mismatch deck pitfalls.** `.option seed` in a deck re-seeds on every `mc_source`, so all
   samples came out equal: the seed is set once with `setseed` in `.control`. The first unit
   sigma estimate, read on the test copy, came out 0.72 %: the copy's own mismatch is a
   code-dependent gain; the deck now reads the units on MDP.

## Open items

- The reference diode's mismatch and the test copy's set I(16) within 0.69 % (sigma); the trim
  covers it, but it is part of the untrimmed spread.
- Start-up: 7 us to 0.1 % after the supply ramp (viref's gate load). The `cm_settle` row allows
  20 us for the whole macro; if it needs less, a follower on the unit gate line would cut it.
- The vshn side assumes the cells' sinks sit near 0.8 V drain (MNC at vx copies them there).
