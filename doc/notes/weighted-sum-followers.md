# Weighted-sum followers were the cell's worst nonlinearity

**Seen.** First cut of `gm_obccp` with weighted sums at its inputs: va and vb from two lvt
follower pairs (3 units on one input, 1 on the other, sources tied). DC sweep of one cell at
tt (outputs held at 0.9 V): G3/G1 = -3.0 V^-2, HD3 = -39.6 dBc at 0.118 V peak; the sums
alone, va - vb against vin, had a relative cubic of -2.7 V^-2 and a gain of 0.43 (not 0.5).

**Cause.** Two devices on one source node share the tail as exponentials in weak and moderate
inversion, so the common source is a log-sum-exp of the gates, not their weighted mean; in
square law the weighting is exact only while both devices conduct, which needs an overdrive
above 1.15 times the differential swing (0.14 V for G1 and G2). Under a 0.9 V common mode
there is no headroom for that overdrive and the flipped-follower sink below it.

**Fix.** One flipped voltage follower per input (`MA1/MA2` on inp, `MB1/MB2` on inn), each at
a constant 8 uA, so its Vgs does not move with the signal; ME1 sits between the followed inp
(lifted by the shifter) and the followed inn, and sees the whole input. ME was made narrower
(G is gm x follower gain). Same sweep afterwards: G3/G1 = -0.62 V^-2 (-53.3 dBc at 0.118 V),
follower difference cubic -0.004 V^-2. The cell's header describes the present front end.
