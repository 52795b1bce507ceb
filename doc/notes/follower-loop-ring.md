# Larger followers make the flipped-follower loop ring

**Seen.** With the input followers MA1, MA2, MB1, MB2 at W = 16, L = 4 (four times the area,
tried for offset and 1/f), a plain transient of the macro at tt with the inputs at rest showed
fa swinging 0.77 Vpp at 68 MHz and X 68 mVpp. An offset sample took 788 s in place of about 9 s,
and two HD3 attempts read on that state (-42.3 and -42.6 dBc at ff_hot) were void. One commit
(7115db0) carried the size into the layout before the ringing was found.

**Cause.** The flipped voltage follower is a two-pole loop: fa (the follower's drain, high
impedance) and sa (its source, loaded by MFA's drain, MD's source and ME's source). A four
times larger follower adds gate-source capacitance across the loop and lowers its second
pole until the loop's margin is gone.

**Fix.** The followers went back to W = 8, L = 2 (bias_sf's replicas MRF1, MRF2 with them),
and the layout followed. With the drawn cells extracted, fa then moves by 6 uV over 10 to
20 us of the same rest transient at tt (`ngspice` on the power bench's deck, run by hand),
and an offset sample takes about 10 s again. The followers' share of the offset (16 % of the
variance) stays where it is.

**Later (offset attempt 5, doc/notes/offset.md).** `python3 benches/cells/gm_obccp_char.py
--fvf` now reads the loop from the follower's closed-loop response |v(sa)/v(inp)|. The present
cell peaks by +8.7 dB at tt and +12.3 dB at ss_cold on the schematic (run K1), and by +5.9
and +7.2 dB drawn and extracted (run K2, the extraction of `signoff extract` at commit
22b373f). For a two-pole loop that is about 25 to 30 deg of phase margin, little room for
a larger follower. A 200 fF capacitor from fa to vss damps it to +0.4 dB or less with the
followers at W=16 L=2 (run S8), and the macro's offset samples then end in seconds. At W=16
L=4, though, the macro still oscillates near 70 MHz with 400 fF on fa (run S10), with
vcmx and vcmy swinging 17 and 32 mVpp and fa under 1 mV. So the cause given above is not
the whole of it at that size. The cause is not found, and the followers stay at W=8 L=2.

**Now.** The cells carry CFA and CFB (200 fF MIM on fa and fb) and bias_sf's replica CRF
(500 fF on rf). The follower bench opens each loop inside the macro; on the drawn core the
worst loop peaks 0.71 dB (gm_obccp at ff_hot, run R8), inside the follower_peak row's 0.82 dB
(55 deg) but over its 0.28 dB design target, which 400 fF on fa and fb would meet
(doc/notes/cm-ringing.md). The 70 MHz oscillation at W=16 L=4 (run S10) was bias_sf's undamped replica
follower, not the cells' loops (runs F8, F9 in the same note).
