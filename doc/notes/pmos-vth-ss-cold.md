# Standard PMOS had no headroom at ss, 1.62 V, -40 C

**Seen.** trimscan at ss_cold broke at the high codes (fc(31) = 122 kHz); the operating point
showed vshp at 0.16 V and vbp at 0.30 V: the PMOS diodes needed 1.3 to 1.46 V of Vsg, and the
shifter sources and the loads were in triode.

**Cause.** pfet_01v8's threshold is about 1.0 to 1.1 V at ss and -40 C (a W=4 L=2 device
carries 0.9 uA at Vsg = 1.22 V there), which leaves nothing under a 1.62 V supply.

**Fix.** Every PMOS of the core is pfet_01v8_lvt (|Vth| about 0.6 V: 1.9 uA at 0.72 V in the
same corner). trimscan then ran at ss_cold with no broken code.
