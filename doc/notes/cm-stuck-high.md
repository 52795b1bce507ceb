# A second operating point with the integrators stuck near VDD

**Seen.** trimscan at ss_cold, code 14 only: fc = 78 kHz. Its operating point had X at 1.42 V
and Y at 1.52 V with vcm at 1.05 V (design review SR-1, found in a simulation).
Before that, at code 31 the X common mode sat 140 mV under vcm.

**Cause.** The loads' current at the CMFB's balance was fixed, while the controlled pair's I0
moves by 0.56 to 1.54 times over the codes and more over the corners, so the CMFB ran out of
range; and with the nodes high, the cells fed from them lose headroom in their shifters and
pull down less, while the loads could not be cut below a fixed share.

**Fix.** `bias_sf` carries a replica of one cell's follower, shifter and controlled device at
the same DAC current; 1.5 I0 from it becomes an extra tail current in each CMFB pair (vtrk).
At balance the diode carries 0.5 uA + 1.5 I0, and the loads copy about I0 at every code and
corner; with the nodes high, all the tail current leaves the diode and the loads are cut off.
The supply bench gained the project's row core_cm (integrator common modes within 50 mV of
vcm at the end of the ramp). Afterwards: no broken code at any corner; supply at ss_cold ends
with X 13.6 mV under vcm.
