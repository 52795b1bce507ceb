# Floorplan sketch and wire loads

The macro itself is not drawn yet, but its schematic must carry the wires between its blocks.
We placed the blocks on paper, the three drawn cells at their size and the other three at what
their device areas suggest, with the three transconductor cells in one row. We then measured
the length of each net between blocks and put one capacitor to `vss` on each net at the end
of `spice/semlina.spice`.

```
    +-------------------+  +---------------------------------+
    | bias_sf  80 x 60  |  | trim_dac  135 x 80 (73 units)   |
    +-------------------+  +---------------------------------+
    +--------------+--------------+---------------+
    |  G1          |  G2          |  G3, G4       |   gm_obccp 98 x 122 each, gm_dual
    |  gm_obccp    |  gm_obccp    |  gm_dual      |   99 x 130 (drawn)
    +--------------+--------------+---------------+
    +--------+---------------+----------------------+--------+---------+
    | cmfb X | C1 2 x 5.6 um | C2 2 x 24.6 um        | cmfb Y | out_buf |
    +--------+---------------+----------------------+--------+---------+
     cmfb_amp 90 x 44 (drawn); inp, inn enter at the left (G1); outp, outn leave at the right
```

A wire is metal2 at 0.3 um with one neighbour at minimum space: 0.15 fF/um from the kit's
extraction rules (17.5 aF/um2 of area, 37.8 aF/um of edge to substrate, 50 aF/um of sidewall
at 0.3 um).

| Net | Runs between | Length (um) | Load (fF) |
|---|---|---|---|
| xp, xn | G1, G2 drains; gm_dual's inputs and G4 drains; C1; cmfb X | 360 | 54 each |
| yp, yn | gm_dual's G3 drains; G2 gates; C2; cmfb Y; out_buf | 300 | 45 each |
| vcmx | cmfb X to the loads of G1, G2 and G4 | 320 | 48 |
| vcmy | cmfb Y to the loads of G3 | 150 | 23 |
| vshp | trim_dac to the three cells' shifters, plus 130 um along the DAC's units | 480 | 72 |
| vshn | trim_dac to the three cells' shifters | 350 | 53 |
| vbp | bias_sf to the three cells | 350 | 53 |
| ibias (vbn) | bias_sf to the cells, both CMFBs and out_buf | 450 | 68 |
| vcm, vtrk | bias_sf to both CMFBs | 300 | 45 each |
| viref | bias_sf to trim_dac, plus 130 um along the units' gates | 190 | 29 |
| inp, inn | pins to G1 | 50 | 8 each |
| outp, outn | out_buf to the pins | 50 | 8 each |

The cells that stay schematic (bias_sf, trim_dac, out_buf) have no long net of their own
beyond the two DAC lines folded into vshp and viref above.

Each output also carries the junction of its follower's isolated p-well against the deep
n-well on `vdd` (out_buf keeps the follower's body on its source). The well is 30 x 14 um
around the twelve fingers and their tap ring: the kit's pw2dn junction over 420 um2 and 88 um
of edge is 150 fF at 1.3 V of reverse bias (ngspice, the kit's model at tt), placed from each
output to `vdd` beside the wire. It adds 15 % to the 1 pF sampler load: the buffer's
bandwidth at ss_hot falls from 28.2 to 25.1 MHz (benches/cells/out_buf_ac.sp at ss, 1.62 V,
125 C with 150 fF from each output to `vdd` added), still well above the 10 MHz it needs.

The drawn cells, gm_obccp, gm_dual and cmfb_amp, bring their own wiring through their
extracted netlists, so they carry no estimate inside. The nets between blocks keep theirs until the
macro itself is drawn.
