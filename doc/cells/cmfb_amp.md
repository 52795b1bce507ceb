# cmfb_amp: common-mode feedback of one integrating node pair

Leaf cell, `xschem/cmfb_amp.sch`. Ports `xp xn vcm vcmc vbn vtrk vdd vss`. One instance on X
(the loads of G1, G2 and G4: six PMOS) and one on Y (the loads of G3: two).

## What it must hold (architecture Section 4)

Sense the pair's common mode without loading the difference; drive only the gates of the
cells' own loads (no injecting devices, DR-6); range over the cells' common-mode current
errors at every code and corner; loop phase margin >= 55 deg at every corner (row cmfb_pm,
design target 60); supply current <= 10 uA.

## How it works and why each size

Two nfet_01v8_lvt pairs, xp against vcm (M1, M2) and xn against vcm (M3, M4), W = 4, L = 1
(weak inversion, the most gm per uA). The vcm-side drains feed the PMOS diode MD1 + MD2
(pfet_01v8_lvt, 2 x W = 2.9, L = 2), whose gate is vcmc; the loads (W = 3, L = 2) copy 0.52 of
its current. The x-side drains go to vdd. A common mode above vcm takes current from the
diode, vcmc rises and the loads give less: negative feedback with one high-impedance node
(the integrating nodes); the diode node is low-impedance, so the loop has one dominant pole,
set on purpose by CCP and CCN, 1.0 pF of MIM from each sensed node to vss (the floating C1 and
C2 leave the common mode only parasitics; the macro takes their 0.5 pF differential share off
C1 and C2).

Each tail is 0.5 uA fixed (M5, M6 at vbn, W = 1, L = 8) plus 1.5 I0 from vtrk (M7, M8, W = 1,
L = 4): bias_sf's replica of the controlled pair makes 1.5 I0 at every code and corner, so at
balance the diode carries 0.5 uA + 1.5 I0 and the loads about I0; with the nodes stuck high
(power-up) all the tail current leaves the diode and the loads are cut off
(doc/notes/cm-stuck-high.md). L = 2 for the diode and the loads keeps the gate load of vcmc
small: its pole sits above 10 MHz (doc/notes/cmfb-phase-margin.md).

## What it measured

Loop gain by Middlebrook's double injection at the macro's loop-break probes (cmloop bench,
method in benches/cmloop.sp), filter closed at code 16; and the macro's operating point from
a ramped supply (run C2: `python3 benches/cells/macro_op.py`), code 16:

Run C2 at commit 87a81f9:

| quantity | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| vcm (V) | 0.903 | 1.057 | 0.794 | 0.710 |
| X common mode (V) | 0.901 | 1.036 | 0.806 | 0.737 |
| Y common mode (V) | 0.901 | 1.036 | 0.806 | 0.737 |
| output common mode (V) | 0.472 | 0.535 | 0.421 | 0.397 |
| vcmc of loop X (V) | 1.191 | 0.780 | 1.139 | 1.669 |
| I_ref into the DAC (uA) | 2.046 | 2.221 | 1.576 | 1.760 |
| I_DAC a shifter (uA) | 4.151 | 4.471 | 3.177 | 3.597 |
| I_f of MD (uA) | 1.346 | 1.412 | 1.245 | 1.267 |
| follower It (uA) | 10.439 | 11.178 | 9.817 | 9.723 |
| I0 of ME1 in G1 (uA) | 1.124 | 1.829 | 0.667 | 0.642 |
| load ML1 of G1 (uA) | 1.124 | 1.811 | 0.672 | 0.652 |
| replica 1.5 I0 (uA) | 1.787 | 2.784 | 1.099 | 1.086 |
| CMFB X diode (uA) | 2.136 | 3.554 | 1.260 | 1.169 |
| supply current (uA) | 228.329 | 252.012 | 199.766 | 205.088 |

The integrator common modes end -2.0 mV (tt) to +27.4 mV (ff_hot) from vcm after the supply ramp (run R2, supply bench, core_cm); the CMFB phase margin is 67.7 deg (ff_hot) to 74.3 deg (ss_hot), loop X the worse (R2, cmloop).
Supply current: the two tails, 1 + 3 I0, 4 to 8 uA a CMFB.


## Layout

`layout/cmfb_amp.tcl` draws the cell in Magic with the kit's own device generators, and `make
layout` runs it into `build/gds/cmfb_amp.gds` (picture: `doc/layout/cmfb_amp.png`, from
`make layout-png`). The cell is 69.4 um by 27.6 um. The transistors sit in a column in the
middle with a MIM cap on each side, CCP on the left and CCN on the right.

| Row, bottom to top | Devices, left to right | Guard ring |
|---|---|---|
| fixed tails | dummy, M5, M6, dummy (W = 1, L = 8) | p-tap, vss |
| tracking tails | dummy, M7, M8, dummy (W = 1, L = 4) | p-tap, vss |
| input quad | dummy, M1 M2 M4 M3 M3 M4 M2 M1, dummy (fingers W = 2, L = 1) | p-tap, vss |
| diode | dummy, MD1, MD2, dummy (W = 2.9, L = 2) | n-tap in the n-well, vdd |

Each input device is split into two fingers placed symmetrically about the row's centre, so
all four share one centroid and a linear gradient along the row shifts none of them against
another. The fingers share diffusion: the M1 and M3 drains (vdd), the vcmc drains and the
tail nodes t1 and t2 each sit between two fingers of the same net. The tails and the diode
halves are matched pairs sharing their middle diffusion (vss, or vcmc for the diode). Every
dummy has its gate tied to its own diffusion net, so LVS drops it. The dummies of the input
row are tied to vdd and those of the tails to t1 or t2.

Routing uses metal2 across the rows and metal3 up and down. The ports are labelled on metal3
at the top edge (xp, vcm, xn, vdd, vcmc) and at the bottom edge (vbn, vtrk), and vss on
metal2 at the bottom edge. The caps' top plates are reached on metal4 from the column's side.
Their bottom plates drop through short metal3 tabs onto the fixed-tail ring.

Run L1: `make netlist layout` and `signoff run signoff/cmfb_amp.toml -j 2` end SIGNOFF PASS.
Run L2, the same at commit b1c9789 after the loads and the diode went back to these sizes,
gave the same figures.
DRC finds no violation in the kit's KLayout deck or in Magic's full rules. LVS matches 12
devices and 8 ports, and the extraction adds 155.6 fF of wiring capacitance. The cell's own
row is the bandwidth from the common mode of xp and xn to vcmc (`benches/cells/cmfb_amp_gain.sp`),
with the six loads of node X and the diode on vcmc. This is the loops' second pole, and it must
stay above 10 MHz:

| Extracted, run L1 | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| vcmc bandwidth (MHz) | 15.6 | 19.7 | 13.6 | 12.8 | >= 10 |
| gain, common mode to vcmc (dB) | 1.44 | 1.00 | 0.65 | 1.19 | |
| vcmc at balance (V) | 1.195 | 0.837 | 1.086 | 1.598 | |

The schematic gives 16.3 MHz at tt with the same bench.
