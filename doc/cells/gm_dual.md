# gm_dual: G3 and G4 on one front end

Leaf cell, `xschem/gm_dual.sch`. G3 and G4 both take node X as their input, so one cell
serves both: gm_obccp's front end (the follower quad, the flipped-follower feedback and the
two level shifters) drives two offset-biased cross-coupled pairs. ME1 and ME2 drive G3's
outputs outp and outn as in gm_obccp. ME4 (gate g1, source sb) and ME3 (gate g2, source sa)
sit on the same nodes and drive dmp and dmn, so G4 has the opposite sign. An offset of the
shared front end reaches G3 and G4 alike and leaves the filter's output at DC (offset
attempt 6, doc/notes/offset.md). The sizes are gm_obccp's (see doc/cells/gm_obccp.md). The front end now carries two
controlled pairs' currents on sa and sb, so MFA and MFB sink It + 2 I0 + I_f.

| Port | In the macro | Use |
|---|---|---|
| `inp`, `inn` | xp, xn | inputs (node X) |
| `outp`, `outn` | yp, yn | G3's drains, loads ML1, ML2 on `vcmy` |
| `dmp`, `dmn` | xp, xn | G4's drains, loads ML4, ML3 on `vcmx` |
| `vshp`, `vshn` | vshp, vshn | shifter bias from the trim DAC |
| `vcmy`, `vcmx` | vcmy, vcmx | load gates from the two CMFB loops |
| `vbp` | vbp | follower and I_f sources |
| `vbn` | ibias | not used in the cell |
| `vdd`, `vss` | vdd, vss | supply |

## Shifter headroom

The dual cell takes its input at the core common mode, which is 1.06 V at ss_cold (G1 takes
the pins' 0.9 V), so its level shifters sit higher and its shifter sources have the least
room at code 31 and ss_cold. The law's top end follows that room (doc/notes/trim-span-shifter-headroom.md),
so the sources are pfet_01v8_lvt W=96 L=15, whose saturation voltage at code 31 is 0.14 V at
ss_cold. Operating points of the macro on the schematic at code 31 (run O2, `signoff` models,
the macro's own bias; |Vds| of each shifter source, V):

| Corner | X common mode | G1's MS1P | gm_dual's MS1P, MS2P | bias_sf's MRS | Vdsat | I_DAC |
|---|---|---|---|---|---|---|
| ss_cold, 1.62 V | 1.056 | 0.443 | 0.285 | 0.284 | 0.137 | 5.91 uA |
| ss_hot, 1.62 V | 0.809 | 0.503 | 0.596 | | 0.183 | 4.18 uA |

With the earlier W=64 L=20 sources the dual's had the same 0.28 V at ss_cold against a
saturation voltage of 0.18 V (run O1), and the upward trim span there was 24.5 %.

## Layout

`layout/gm_dual.tcl` uses the same row procedures of `layout/draw.tcl` as gm_obccp, so
rings, channels, spines, rails and port labels are drawn the same way
(`doc/layout/gm_dual.png`). The rows differ where the second pair needs room. Row 0 holds
R1A R2A R2B R1B between dummy strips and the shifter sinks. Row 1 holds all four controlled
devices in units of W = 1.2 as ME1 ME2 ME3 ME4 ME4 ME3 ME2 ME1, dummies at both ends, so
both pairs share one centroid, then MFA and MFB between dummies. Row 2 holds the follower
quad MA1 MB1 MB2 MA2 with dummies, the shifter diodes MD1 MD2 MD2 MD1 and the MIM caps CFA
and CFB on bare substrate. The pfet rows hold the four loads in units of W = 4.2 in the
pairs' order (ML1 ML2 ML3 ML4 ML4 ML3 ML2 ML1, dummies at both ends), then the follower
sources MPA MPB MPB MPA in units of W = 16 beside MF1 MF2, and the shifter sources MS1P
MS2P MS2P MS1P in units of W = 48 at the top. The cell is 99.0 um by 129.5 um
(12,816 um2), 6 % more than gm_obccp for a whole second pair.

Run L4: `signoff run signoff/gm_dual.toml -j 1` ends SIGNOFF PASS. DRC finds no violation
in the kit's KLayout deck or in Magic's full rules, LVS matches, and the extraction adds
1364 fF of wiring capacitance. The cell's row (`benches/cells/gm_dual_g.sp`, all four drains
held at 0.9 V, the loads off) reads G3 = 12.13 uS at code 16's shifter bias at tt, inside
the same 9.9 to 17.6 uS as gm_obccp's. The same deck gives 13.26 uS on the schematic. As in
gm_obccp, the difference is the controlled devices' split into W = 1.2 units.

| Net | Wiring C (fF) | Largest parts |
|---|---|---|
| outp, outn | 34.0, 36.3 | sa or sb about 8, vcmy 5 to 7 |
| dmp, dmn | 29.9, 32.8 | dmp to dmn 8.7 |
| fa, fb | 69.1, 68.1 | vss 17 to 23, fa to fb 13.5 |
| sa, sb | 48.6, 46.2 | vss 14 to 15 |
| g1, g2 | 93.1, 84.0 | vss 20 to 28, vdd 16 to 17, vshp 13 to 17 |

The 8.7 fF from dmp to dmn lies across node X in the macro, where it adds to C1 and is
trimmed out with the rest of the node's parasitics.

## Offset split

The macro's output offset split by device group (`python3 benches/cells/gm_obccp_char.py
--offset`, run S13, tt, code 16, on the schematic before ME was drawn as two W=1.2 units).
Each row sums its devices over gm_obccp's two instances (G1, G2) and the dual cell; the last
rows split the transconductors' share by cell. The front end of the dual cell reaches the
output only through G3's and G4's pairs and loads, so the dual cell's share is the smaller
although it holds two pairs. The offset bench over 50 seeds on the drawn core gives sigma
2.60 mV (run R8).

| group | sigma at the output (mV) | share of the variance (%) |
|---|---|---|
| followers MA1, MA2, MB1, MB2 | 1.35 | 21.9 |
| follower sources MPA, MPB | 0.42 | 2.1 |
| FVF feedback MFA, MFB | 0.06 | 0.0 |
| shifter sources MS1P, MS2P | 0.80 | 7.7 |
| shifter resistors R1A, R1B, R2A, R2B | 0.41 | 2.1 |
| shifter sinks MS1N, MS2N | 0.57 | 4.0 |
| I_f sources MF1, MF2 | 0.27 | 0.9 |
| shifter diodes MD1, MD2 | 0.43 | 2.2 |
| controlled pairs ME1 to ME4 | 1.21 | 17.7 |
| loads ML1 to ML4 | 1.73 | 36.3 |
| cmfb_amp (both) | 0.00 | 0.0 |
| out_buf | 0.64 | 5.0 |
| of which in gm_obccp (xg1, xg2) | 2.37 | 67.8 |
| of which in gm_dual (xg34) | 1.50 | 27.1 |
| all | 2.87 | 100 |

Device sigmas: MPA 0.68 mV, MA1 0.96 mV, MA2 0.96 mV, MFA 2.73 mV, MF1 0.96 mV, MD1 0.45 mV, MS1N 1.19 mV, MS1P 0.29 mV, R1A 282.62 ohm, ME1 0.88 mV, ML2 1.59 mV, MPB 0.68 mV, MB1 0.96 mV, MB2 0.96 mV, MFB 2.73 mV, MF2 0.96 mV, MD2 0.45 mV, MS2N 1.19 mV, MS2P 0.29 mV, R2A 282.62 ohm, ME2 0.88 mV, ML1 1.59 mV, R1B 282.62 ohm, R2B 282.62 ohm.
