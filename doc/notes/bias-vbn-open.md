# The CMFB tails had a floating gate

**Seen.** First closed filter at tt: both integrating nodes at 1.42 V, vcmc high, no cutoff.

**Cause.** `bias_sf` had a port `vbn` separate from `ibias`, with nothing on it; the
`cmfb_amp` tails hung from that open net.

**Fix.** The ibias diode's own node is vbn: `bias_sf` has no `vbn` port, and the macro wires
`ibias` to every block's vbn. Recorded in `spice/semlina.spice`.
