# Floorplan sketch and wire loads

The macro itself is not drawn yet, but its schematic must carry the wires between its blocks.
We placed the blocks on paper at their drawn sizes, with the three transconductor cells in one
row. We then measured
the length of each net between blocks and put one capacitor to `vss` on each net at the end
of `spice/semlina.spice`.

```
    +-------------------+--------------------------------------------+
    | bias_sf 99 x 175  | trim_dac 264 x 178 (73 units and dummies)  |
    +-------------------+--------------------------------------------+
    +--------------+--------------+---------------+
    |  G1          |  G2          |  G3, G4       |   gm_obccp 98 x 122 each, gm_dual
    |  gm_obccp    |  gm_obccp    |  gm_dual      |   99 x 130 (drawn)
    +--------------+--------------+---------------+
    +--------+----------------+---------------------+--------+---------+
    | cmfb X | C1 2 x 11.5 um | C2 2 x 25.0 um      | cmfb Y | out_buf |
    +--------+----------------+---------------------+--------+---------+
     cmfb_amp 90 x 44, out_buf 50 x 25; inp, inn enter at the left (G1); outp, outn leave at the right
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
| vshp | trim_dac to the three cells' shifters | 400 | 60 |
| vshn | trim_dac to the three cells' shifters | 400 | 60 |
| vbp | bias_sf to the three cells | 350 | 53 |
| ibias (vbn) | bias_sf to the cells, both CMFBs and out_buf | 450 | 68 |
| vcm, vtrk | bias_sf to both CMFBs | 300 | 45 each |
| viref | bias_sf to trim_dac across their common edge | 60 | 9 |
| inp, inn | pins to G1 | 50 | 8 each |
| outp, outn | out_buf to the pins | 50 | 8 each |

Every leaf cell is drawn, so the runs inside trim_dac along its units (130 um on vshp and on
viref in the earlier estimate) are now in its extraction and left out of the table. trim_dac
came out at about four times the area first sketched (doc/cells/trim_dac.md), which lengthens
vshp and vshn.

Each output also carries the junction of its follower's isolated p-well against the deep
n-well on `vdd` (out_buf keeps the follower's body on its source). The drawn pocket is 275 um2
with 70 um of edge; the kit's pw2dn junction there is 71 to 115 fF over the corners
(doc/cells/out_buf.md, run B2). Magic's extraction carries only a linear area part of it, 33 fF
a side, so the macro places the rest at its largest, 82 fF (ss_hot), from each output to `vdd`
beside the wire. The buffer's bandwidth at ss_hot with it is 25.4 MHz, well above the 10 MHz it
needs.

The drawn cells bring their own wiring through their extracted netlists, so they carry no
estimate inside. The nets between blocks keep theirs until the
macro itself is drawn.
