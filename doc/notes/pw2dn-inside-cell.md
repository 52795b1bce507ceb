# The well junction as a kit diode inside out_buf

**Seen.** To carry the isolated p-well of each output follower (BR-6), we placed the kit's
`sky130_fd_pr__model__parasitic__diode_pw2dn` (anode on the output, cathode on `vdd`, 420 um2,
88 um) in `xschem/out_buf.sch`. The buffer's ac deck at tt then read gain 0.942, output CM
0.441 V and 79 fF of input capacitance, against 0.989, 0.471 V and 39 fF without it, and MFP
carried 25.6 uA against MFN's 13.2 uA. The diode's own current in the operating point was
1.4 pA. The same diode at the top level of a deck, between two sources, changed nothing.

**Cause.** Not found. The follower behaved as if its body had left its source, which only
happened with the diode inside the subcircuit.

**Fix.** The junction is carried as a linear capacitor at the bias it sees (150 fF from each
output to `vdd`, the kit model's value at 1.3 V of reverse bias, ngspice ac at tt) in the
macro's wire-load section. At 100 kHz and 50 mV per side its voltage dependence is far below
the buffer's own HD3.
