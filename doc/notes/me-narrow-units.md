# G 8.5 % low once the controlled pair was drawn in units

**Seen.** gm_obccp drawn with each controlled-pair device (nfet_01v8 W=2.4 L=6) as two
interdigitated W=1.2 units gave G at code 16's bias of 12.16 uS extracted against 13.29 uS
for the schematic (runs L3 and the cell's G deck on the schematic). The wiring was not the
cause: the schematic with each ME split into two W=1.2 devices gave 12.14 uS.

**Cause.** At W=1.2 the nfet_01v8 model's narrow-width threshold shift is no longer small,
so two W=1.2 units carry less current than one W=2.4 device at the same Vb. LVS merges the
parallel units and so did not show it.

**Fix.** The schematic now draws each ME as the layout does, W=1.2 with mult=2 (and
bias_sf's replica MRE as three such units), so schematic and extracted runs agree. C2 and C1
were set on the drawn core afterwards: the trim at tt lands on code 16 (run E12).
