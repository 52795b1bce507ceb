# out_buf: source-follower output buffer

Source `xschem/out_buf.sch` (leaf cell), layout `layout/out_buf.tcl`; benches
`benches/cells/out_buf_*.sp`. The tables under "Must hold, and measured" are from the
schematic, and the extracted cell's figures are under "Layout". Noise is a `.noise` estimate.

Ports `inp inn outp outn vbn vdd vss`. `inp`/`inn` come from the Y node pair (core CM 0.90 V
+-50 mV). `outp`/`outn` go to the pins, and the 1 pF loads are outside the cell. `vbn` is the gate of
the bias block's reference diode (nfet_01v8 W=5 L=2 at 10 uA). In `spice/semlina.spice` that is `ibias`.

| Device | Size | Why |
|---|---|---|
| MFP, MFN | nfet_01v8_lvt W=120 L=1.5 nf=12, body on its own source | W/L 80 runs it near threshold (Vgs 0.50 V at ss, -40 C) for output CM; L for offset (WL 180 um2); W for Cin (Cgd dominates) |
| MSP0..5, MSN0..5 | nfet_01v8 W=5 L=2, each side 3 strings of 2 in series | the diode's own device, so the ratio (3/2 x 10 uA) is set by count; the series pair cuts the sinks' 1/f power about 5x |

## Must hold, and measured

The buffer's budgets are its shares of the macro's rows. HD3 must stay at -58 dBc or less
against the hd3 row (at most -40 dBc), noise at 30 uVrms or less against the noise row (at most
250 uVrms), and offset sigma at 0.6 mV or less against the offset row (at most 12 mV at
3 sigma). Its supply current is 30 uA of the power row (at most 0.75 mW). The output common
mode must meet the out_cm row (at least 0.3 V), with 0.33 V at ss_cold as the design target,
and the input capacitance of at most 50 fF a side is part of C2.

Corners: tt (tt, 1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C), ss_hot (ss, 1.62 V, 125 C), ff_hot
(ff, 1.98 V, 125 C). Each bench has ideal input sources and vbn from the W=5 L=2 diode fed 10 uA
from its own source. Each output has 1 pF to ground.

| Figure | Must hold | tt | ss_cold | ss_hot | ff_hot | Deck |
|---|---|---|---|---|---|---|
| output CM, 0.90 V in (V) | >= 0.33 at ss_cold (row >= 0.3) | 0.471 | **0.400** | 0.514 | 0.558 | dc `outcm_v` |
| output CM, 0.85 V in (V) | >= 0.3 | 0.421 | **0.351** | 0.464 | 0.509 | dc `outcm_lo_v` |
| output CM, 0.95 V in (V) | - | 0.520 | 0.450 | 0.563 | 0.608 | dc `outcm_hi_v` |
| supply current, both sides (uA) | <= 30 | 26.5 | 26.7 | 26.1 | 26.2 | dc `isup_ua` |
| gain, 1 kHz, differential | about 0.85 or better | 0.989 | 0.988 | 0.989 | 0.989 | ac `gain` |
| -3 dB bandwidth into 1 pF (MHz) | >= 10 | 35.0 | 40.1 | **28.2** | 28.5 | ac `f3db_mhz` |
| input capacitance per side, 1 MHz (fF) | <= 50 | 39.1 | 39.1 | 38.5 | **40.0** | ac `cin_ff` |
| HD3, 50 mV pk per side, 100 kHz (dBc) | <= -58 | -110.2 | **-106.5** | -107.8 | -112.1 | hd3 `hd3_dbc` |
| HD3 of the linear reference, same run (dBc) | <= HD3 - 20 | -275.6 | -275.6 | -275.6 | -275.6 | hd3 `floor_dbc` |
| output noise, differential, 1 kHz-2 MHz (uVrms) | <= 30 | 22.2 | 18.2 | **28.5** | 28.5 | noise `noise_uvrms` |
| output offset sigma, 50 seeds, tt_mm (mV) | <= 0.6 (offset split) | 0.60 (mean 0.08) | | | | offset `vos_sigma_mv` |

Noise is this cell's tightest figure: 5 % under the budget at 125 C. At ss_hot each side has
15 uVrms of follower channel noise and 13 uVrms from its sinks. Offset: a second draw of the
same devices (a stand-alone deck with its instances in another order) read 0.73 mV. With 50
samples sigma is known to about 10 %, so take 0.6 to 0.7 mV, at the split. The sinks' share is
0.31 mV. Cin moves by under 0.3 fF from 0.80 to 1.00 V at the input (ac deck with `vcm` edited,
tt), so the buffer does not load the Y node non-linearly.

Run from `benches/cells` after `make build/netlist/out_buf.spice`. At tt:
`ngspice -b out_buf_dc.sp`. At another corner, edit the deck's `.lib` section, `.param vdd`
and `.temp` lines, for example ss_cold:

    sed -e 's/\.spice tt$/.spice ss/' -e 's/^\.param vdd=1\.8$/.param vdd=1.62/' \
        -e 's/^\.temp 27$/.temp -40/' out_buf_dc.sp | ngspice -b /dev/stdin

ss_hot is `ss`, 1.62, 125 and ff_hot is `ff`, 1.98, 125. At ff_hot the kit prints "Eta0 is negative"
warnings. They come from its models, not from the decks.

## Layout

`layout/out_buf.tcl` draws the cell in 50.2 x 25.3 um (1269 um2, `doc/layout/out_buf.png`).
The two followers sit side by side in the top row with the same orientation. Each is one
generated 12-finger device (W = 10 um a finger) in its own guard ring, and that ring is the
p-well tap, tied to the follower's source. One deep n-well lies under both. It is tied to vdd
through an n-tap in the n-well ring around its edge. A 0.9 um strip of n-well between the
followers splits the p-well into two pockets of 23.22 x 11.86 um (275 um2 and 70.2 um of edge
each), so each body sits on its own output. The sinks form the row below. Each string is a
two-finger device that runs from its output through its inner node to vss, and the strings
are placed in the order A B B D A A B (A on outp, B on outn, D a dummy with every terminal on
vss), so both sides share one centroid.

Run B1 (`signoff run signoff/out_buf.toml -j 2`, working tree) ended SIGNOFF PASS with zero
DRC markers (the kit's KLayout deck and Magic), an LVS match and the f3db row met on the
extracted cell. The bench is `out_buf_bw.sp`, which sets no temperature of its own, so that
signoff sets each corner's.

| Figure, extracted cell (run B1) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| -3 dB bandwidth into 1 pF (MHz), row f3db >= 10 | 33.5 | 38.5 | **27.0** | 27.3 |
| input capacitance per side, 1 MHz (fF), <= 50 | 48.3 | 48.2 | 47.7 | **49.1** |
| gain, 1 kHz, differential | 0.989 | 0.988 | 0.989 | 0.989 |

The bandwidth is 4 % below the schematic's. Cin rises by 9 fF, mostly the li beside the gates
on the drain side (Magic puts 7.1 fF from inp to vdd), which leaves 0.9 fF of the budget at
ff_hot. The row's limit is the bandwidth at which the buffer's pole lowers the filter's
1.00 MHz cutoff by 0.5 %.

Magic has no device for the p-well to deep n-well junction. Its extraction carries the
junction only as a linear area capacitance of 0.12 fF/um2 over the p-well that it derives
from the taps and diffusions (269 um2 a side). That is 33.1 fF of the 42.3 fF it puts from outp
to vdd (42.9 fF for outn). The remaining 9.2 fF is wiring, which is what Magic gives for the
same GDS with that one capacitance line taken out of a copy of its tech file. The kit's pw2dn
model gives the whole junction of one drawn pocket at the reverse bias of each corner, which
is vdd less the output level (run B2: `out_buf_well.sp` at the four corners).

| Junction of one pocket | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| reverse bias (V) | 1.33 | 1.22 | 1.11 | 1.42 |
| kit pw2dn, bottom and edge (fF) | 90.1 | 105.5 | 115.2 | 70.6 |
| of which the bottom (fF) | 70.5 | 82.0 | 90.4 | 55.1 |
| left out of the extraction (fF) | 57.0 | 72.5 | **82.2** | 37.5 |

So the extraction holds about a third of the junction. Once the macro simulates the extracted
cell, its 150 fF estimate (`cjoutp`, `cjoutn`) can become the part left out, 82 fF, which is
its largest value (ss_hot). With 82 fF added from each output to vdd in run B1's ss_hot deck, the
bandwidth is 25.4 MHz (run B3).

## Design notes (failures, cause, fix)

- **Body on vss** (the first cut). At ss_cold the same follower gives 0.341 V out at
  0.90 V in and 0.298 V at 0.85 V in. Its gain is 0.853 and its input capacitance 232 fF: the body's
  depletion charge is not bootstrapped. Fix: each follower's body is tied to its source, in its own
  isolated p-well in deep n-well (DNW on vdd). This gives 0.400 / 0.351 V, 39 fF and gain 0.988.
- **The isolated well loads the output.** The p-well that holds each follower sits on its
  output and faces the deep n-well on `vdd`: about 420 um2 and 88 um of edge, 150 fF at 1.3 V
  of reverse bias from the kit's pw2dn junction model. The macro carries it as a capacitor from
  each output to `vdd` beside the output's wire load (`spice/semlina.spice`, doc/floorplan.md).
  With it the bandwidth at ss_hot falls from 28.2 to 25.1 MHz (the ac deck above at ss, 1.62 V,
  125 C, 150 fF added on each output). We first placed the kit's pw2dn diode inside this cell's
  schematic, but in ngspice 45 that moved the followers' operating point (output CM 0.471 to
  0.441 V at tt, 13 uA more through MFP, while the diode itself reported 1.4 pA), so the
  junction is carried as its capacitance at the bias it sees.
- **Drain metal along the follower fingers** (the first layout). Cin read 51.3 fF at tt on the
  extracted cell, over the 50 fF budget, with 10.1 fF from inp to vdd in Magic's netlist
  (run B0: `signoff sim signoff/out_buf.toml` at tt on that layout). The generator runs metal1
  along the whole of every drain stripe, beside the gates. Fix: the drains keep metal1 only at
  the top of each stripe, where the via to the vdd track lands. This gives 7.1 fF and 48.3 fF.
- **Single L=2 sinks** (3 x W=2.5 L=2 a side, 13 uA). Sink 1/f noise gave 29.8 uVrms at tt and
  36.2 uVrms at ss_hot. Earlier one W=5 L=2 sink at 10 uA gave 33.7 uVrms at tt. Fix: 2-in-series
  strings of the diode's W=5 L=2 device: 22.2 / 28.5 uVrms at the same current and headroom.

## For the level above

- The output sits 0.50 V (ss_cold) to 0.34 V (ff_hot) below the input. vbn must be the gate of the
  nfet_01v8 W=5 L=2 diode carrying 10 uA: the sink current scales with it.
- Gain is 0.989, not 0.85. For 200 mVppd at the pins the Y pair swings 202 mVppd, not 235. The
  buffer's HD3 is under -106 dBc, at most G3/G1 = 1.9e-3 V^-2 on the differential input (ss_cold). The model
  can hold the buffer as a gain alone (DR-12 expected -53 to -55 dBc from it).
- Cin of 39 to 40 fF per side (48 to 49 fF extracted) is part of C2. Across the pair it is
  about half that, differential.
- Each output sinks only 13 uA. It slews down at 13 V/us into 1 pF, so a sampler's kickback
  recovers at that rate.
- Layout: each drawn p-well is 275 um2 with 70.2 um of edge, and its junction to the deep
  n-well on vdd is 71 to 115 fF over the corners, of which the extraction carries 33 fF (see
  "Layout").
