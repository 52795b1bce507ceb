# cmfb_amp: common-mode feedback of one integrating node pair

Leaf cell, `xschem/cmfb_amp.sch`. Ports `xp xn vcm vcmc vbn vtrk vdd vss`. One instance on X
(the loads of G1, G2 and G4: six PMOS) and one on Y (the loads of G3: two).

## What it must hold

The cell must sense the pair's common mode without loading the difference, and drive only
the gates of the cells' own loads, with no injecting devices of its own (DR-6). Its range
must cover the cells' common-mode current errors at every code and corner. The loop's phase
margin must meet the cmfb_pm row (at least 55 deg) at every corner, with 60 deg as the design
target. Its supply current was budgeted at 10 uA for the first loads; with the loads at eight
times their area it carries eight times the current (46 uA at tt, run L5), and the macro's
power row (at most 0.75 mW, design target 0.6 mW) holds at 0.510 mW (run R9).

## How it works and why each size

Two nfet_01v8_lvt pairs, xp against vcm (M1, M2) and xn against vcm (M3, M4), W = 32, L = 1
(weak inversion, the most gm per uA). The vcm-side drains feed the PMOS diode MD1 + MD2
(pfet_01v8_lvt, 2 x W = 23.2, L = 2), whose gate is vcmc; each load (W = 8.4, L = 5.6) copies
1.5/23.2 = 0.065 of its current. The x-side drains go to vdd. A common mode above vcm takes
current from the diode, vcmc rises and the loads give less: negative feedback with one
high-impedance node (the integrating nodes); the diode node is low-impedance, so the loop has
one dominant pole, set on purpose by CCP and CCN, 1.6 pF of MIM (28.3 um square) from each
sensed node to vss. The floating C1 and C2 leave the common mode only parasitics, and the
differential mode sees CCP and CCN as 0.8 pF in parallel with C1 or C2.

Each tail is 4 uA fixed (M5, M6 at vbn, W = 8, L = 8, 0.4 times the W/L of the 10 uA diode)
plus 12 I0 from vtrk (M7, M8, W = 8, L = 4, eight times bias_sf's MRT, which carries the
replica's 1.5 I0 at every code and corner). At balance the diode carries 4 uA + 12 I0 and the
loads about I0; with the nodes stuck high (power-up) all the tail current leaves the diode
and the loads are cut off (doc/notes/cm-stuck-high.md).

The cell was resized with the loads. The offset row asked for eight times their gate area at
the same W/L (3/2 became 8.4/5.6), which puts eight times the gate capacitance on vcmc. Every
device here therefore grew eight times in W (and the tails in current), so the diode's gm
and the pairs' gm rise eight times too. The vcmc pole (gm of the diode over the gates on
vcmc) and the loop gain through the loads stay where they were. The dominant-pole caps grew
from 1.0 to 1.6 pF (22.3 to 28.3 um square). At 1.3 pF loop X's margin at ss_cold and code 31
went from 53.6 deg (run D4, schematic, the dual cell with 1.0 pF caps) to 58.0 deg on the
drawn core (run R8), but the crossing of slow transistors at -40 C with low MIM capacitance
read 53.98 deg (run X3), because the caps themselves were smaller there; at 1.6 pF it reads
58.24 deg (run X4) (doc/notes/cmfb-phase-margin.md). The price is current: in its bench the cell draws 46.0 uA at tt (run L5).

## What it measured

The cell's own bench, `benches/cells/cmfb_amp_gain.sp`, drives the common mode of xp and xn
about an ideal vcm (0.9 V) and loads vcmc with the diode and the six gates that vcmc drives on
node X (G1, G2 and the damping pair of gm_dual, pfet_01v8_lvt W = 8.4, L = 5.6). vbn comes
from a 10 uA diode and vtrk from an MRT-like diode at 1.8 uA. The bandwidth from the common
mode to vcmc is the second pole of both loops and must stay above 10 MHz. In run L5, on the
extracted cell:

| Extracted, run L5 | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| vcmc bandwidth (MHz) | 19.5 | 26.1 | 17.0 | 15.0 | >= 10 |
| gain, common mode to vcmc (dB) | 1.68 | 1.44 | 0.98 | 1.27 | |
| vcmc at balance (V) | 1.148 | 0.783 | 1.037 | 1.563 | |

The schematic gives 20.5 MHz at tt with the same bench (run L5), so the layout costs about
5 %. The cell draws 46.0 uA at tt in this bench, both for the schematic and for the
extracted cell (run L5).

In the macro, the loop gain is measured by Middlebrook's double injection at the macro's
loop-break probes (cmloop bench, method in benches/cmloop.sp). The figures below are from
the previous sizes (an eighth of the W and of the tail currents, loads W = 3, L = 2, 1.0 pF
caps) and have not been repeated at the present ones. Run C2 at commit 87a81f9 took the
macro's operating point from a ramped supply (`python3 benches/cells/macro_op.py`), code 16:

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

At those sizes the integrator common modes ended -2.0 mV (tt) to +27.4 mV (ff_hot) from vcm
after the supply ramp (run R2, supply bench, core_cm), and the CMFB phase margin was 67.7 deg
(ff_hot) to 74.3 deg (ss_hot), loop X the worse (R2, cmloop).

## Layout

`layout/cmfb_amp.tcl` draws the cell in Magic with the kit's own device generators, and `make
layout` runs it into `build/gds/cmfb_amp.gds` (picture: `doc/layout/cmfb_amp.png`, from
`make layout-png`). The cell is 3949 um2 (run L7). The transistors sit in a
column in the middle, with CCP on the left and CCN on the right. The fixed tails are the
widest row, so they sit at the bottom and the caps stand on their guard ring.

| Row, bottom to top | Devices, left to right | Guard ring |
|---|---|---|
| fixed tails | dummy, M5, M6, dummy (W = 8, L = 8) | p-tap, vss |
| tracking tails | dummy, M7, M8, dummy (W = 8, L = 4) | p-tap, vss |
| input quad | dummy, M1 M2 M4 M3 M3 M4 M2 M1 M1 M2 M4 M3 M3 M4 M2 M1, dummy (fingers W = 8, L = 1) | p-tap, vss |
| diode | dummy, MD1 MD2 MD2 MD1 MD1 MD2 MD2 MD1, dummy (fingers W = 5.8, L = 2) | n-tap in the n-well, vdd |

Each input device is split into four fingers, two in each half of the row, placed
symmetrically about the row's centre. All four devices share one centroid, so a linear
gradient along the row shifts none of them against another. The fingers share diffusion:
the M1 and M3 drains (vdd), the vcmc drains and the tail nodes t1 and t2 each sit between
two fingers of the same net. The tails are matched pairs sharing their middle diffusion
(vss), with a dummy at each end. MD1 and MD2 are interleaved in the same way, although they
are in parallel and their mismatch only moves vcmc. Every dummy has its gate tied to its own
diffusion net, so LVS drops it. The input and diode dummies are tied to vdd, which keeps
their junctions off vcmc, and the tail dummies to t1 or t2.

Routing uses metal2 across the rows and metal3 up and down. The input gates rise on metal2
from their pads into a channel under the diode, with one metal3 line for each of xn, xp and
vcm. The ports are labelled on metal3 at the top edge (vdd, xp, vcm, xn, vcmc) and at the
bottom edge (vbn, vtrk), and vss on metal2 at the bottom edge. The caps' top plates are
reached on metal4 from the ends of the xp and xn lines. Their bottom plates drop through
short metal3 tabs onto the fixed-tail ring. The ring's metal1 covers only 90 % of each side,
so the tabs must land inside that span, or the bottom plates float.

Run L7: `signoff run signoff/cmfb_amp.toml -j 3` at commit 3370ac4, with the caps at 28.3 um
(placed 1.4 um further out so their inner edge stays where it was), ends SIGNOFF PASS with
vcmc_bw 19.54 / 26.11 / 16.96 / 15.03 MHz at tt / ss_cold / ss_hot / ff_hot, the same as
L5 within 0.01 MHz. Run L5: `make build/gds/cmfb_amp.gds` and `signoff run signoff/cmfb_amp.toml -j 2`, on top of
commit 894ffd4 with 1.32 pF caps, ended SIGNOFF PASS. DRC finds no violation in the kit's
KLayout deck or in Magic's full rules. LVS matches 12 devices and 8 ports. The extraction adds
253.7 fF of wiring capacitance, of which 29.7 fF is on vcmc and 63 fF lies between each
cap's top plate and vss.
