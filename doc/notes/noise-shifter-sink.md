# Noise 263 uVrms at tt

**Seen.** noise bench at tt: 262.8 uVrms against 250, with a 35 % 1/f share.

**Cause.** The shifter's current sink (nfet_01v8 W=1 L=2) sends its noise current through the
shifter diode MD (about 28 uS at 1 uA), which turns it into gate voltage of ME; as a 2 um2
device it also carried a large 1/f share. The followers (W=4 L=1) added more 1/f.

**Fix.** Sinks W=1 L=8 (a quarter of the gm for the same current, 16 times the area; the DAC's
vshn diode matches), followers W=8 L=2. noise at tt afterwards: 163 uVrms, 9.4 % 1/f.
