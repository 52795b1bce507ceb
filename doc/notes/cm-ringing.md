# Common-mode ringing from the replica follower

**Seen.** In offset attempt 5 the macro with larger followers oscillated near 70 MHz, with
vcmx and vcmy at 17 and 32 mVpp (run S10), and in attempt 6 the supply run at ss_cold rang
at 220 MHz at 1.5 and 3.2 mVpp with a constant amplitude from about 33 us (run D3). That run
was quiet with `method=gear`, so D3 pointed at the trapezoidal method without proving it
(doc/notes/offset.md).

**Cause.** bias_sf's replica follower (MRF1, MRF2 with MRB on rf and rs) oscillated. Without
a capacitor on rf its closed loop has a right-half-plane pole pair. The ring reaches vcm (the
replica's gate is on the vcm diode) and vtrk (made from rs through MRE), and both feed the
two cmfb_amp, so vcmx and vcmy carry it. The runs below show that the frequency is the circuit's
and does not follow the time step. Only the onset depends on the step: with 20 ns or 50 ns
steps the trapezoidal rule lets the mode grow slowly until the step control sees it, and with
a fine step it is there as soon as the supply is up. Gear-2 is stable over most of the right
half-plane at steps that long, so in D3 it damped a real oscillation.

**Fix.** A MIM capacitor from rf to vss damps the loop, the same way CFA and CFB damp the
cells' loops. With 200 fF (CRF, now in bias_sf) the supply run at ss_cold is quiet. That is
not enough for the follower_peak row, though. The replica peaks at +0.85 dB at tt and
+0.90 dB at ff_hot (run V1 in doc/cells/gm_obccp.md). With 500 fF on rf (15.8 um square)
and 400 fF on fa and fb (14.1 um square) every loop peaks at +0.24 dB or less at the four
corners (run V2), under the 0.28 dB target. The larger followers of S10 (W=16 L=4) peak at
+2.15 dB even with 200 fF on rf, so they need more again.

## Runs

Every run is on the schematic netlists of commit 3f2ea7a (CRF, CFA and CFB at 200 fF,
shifter sources W=96 L=15) with signoff's corner headers. The decks are `benches/supply.sp`
and `benches/offset.sp` written out by hand with vcmx and vcmy saved, with ngspice's default
trapezoidal method unless the table says otherwise. "Larger followers" means MA1, MA2, MB1
and MB2 in gm_obccp and gm_dual and bias_sf's MRF1 and MRF2 at W=16 L=4, as in S10. Offset
runs are seed 1 at tt with mismatch on.

| Run | Deck and circuit | Step | vcmx, vcmy | Frequency |
|---|---|---|---|---|
| F1 | supply, ss_cold, the schematic as it is | largest 20 ns (default) | settle, 15 uVpp at 24 to 26 us and under 0.2 uVpp from 28 us | no ring |
| F2 | F1 | largest 2 ns | as F1, same end values | no ring |
| F3 | F1 without CRF | 20 ns, 0.43 ns once ringing | 1.5 and 3.1 mVpp, steady from 32 us to 60 us | 220.0 MHz |
| F4 | F3, 30 us | largest 0.216 ns | present from 11 us, 1.9 and 3.9 mVpp steady from 24 us | 220.5 MHz |
| F5 | offset, larger followers | largest 50 ns (default) | under 0.1 uVpp over 60 us | no ring |
| F6 | F5 with a 10 mV supply step at 1 us, 3 us | largest 0.1 ns | 70 and 47 uVpp in the first 100 ns, under 0.5 uVpp after 300 ns | fa near 73 MHz, decays |
| F7 | F6 | largest 0.05 ns | as F6 within 0.2 uV | as F6 |
| F8 | F5 without CRF, 20 us | 50 ns, 0.35 ns once ringing | rf grows threefold every 2 us from 4 us; at 18 to 20 us rf 0.74 Vpp, vcm 64, vcmx 17, vcmy 31 mVpp | 70.5 MHz |
| F9 | F8 | largest 0.175 ns | the same amplitudes from the start | 69.5 MHz |

F3 repeats D3's ring and F8 repeats S10's, and halving the step that the ring ran at (F4,
F9) leaves its frequency where it was. A ring that belonged to the trapezoidal rule would
alternate from step to step and move with the step.

The follower bench (`benches/follower.py`) on the same netlists agrees. Without CRF the
replica's response peaks at +14.2 dB at 248 MHz at ss_cold and +14.3 dB at 206 MHz at tt,
and it leads in phase by 111 to 116 deg where a stable loop lags, so the pole pair is in the
right half-plane. With the larger followers and no CRF it leads by 23 deg. With CRF at 200 fF
every loop lags (by 22 to 36 deg at the present sizes, 30 to 69 deg with the larger
followers). The bench now refuses a loop that leads, because the magnitude of a pole pair's
peak is the same for damping z and -z. Note that D3's AC scan of the common-mode impedance
at yp, vcmx and vcmy could not see this, because the loop lies inside bias_sf.

S12's ring near 186 MHz was not rerun. Its replica had no capacitor on rf either, which fits
the cause above, but no run here shows it.

## Integration method of each transient

The remaining benches (cutoff, noise, spread, dacloop, follower, trimscan, cmloop and the
trim procedure) run AC or `.noise` only, and flow runs no SPICE.

| Bench | Transient | Method now | Proposed | Reason |
|---|---|---|---|---|
| supply.sp | `tran 20n 60u uic` | trapezoidal (default) | trapezoidal, written in the deck | The rows read settling and final values. The trapezoidal rule adds no damping, so a circuit ring stays visible (F3), where gear hid it (D3). |
| offset.sp | `.tran 50n 60u` | trapezoidal (default) | trapezoidal, written in the deck | As supply. Its 50 mismatch samples then also check every loop for oscillation (F8). |
| power.sp | `.tran 50n 40u` | trapezoidal (default) | trapezoidal, written in the deck | An oscillation draws supply current, and the row must count it. |
| hd3.py | fixed 5 ns step, `tester/model.py` TranSettings | gear-2 | gear-2 | The DFT needs a uniform step, and at 5 ns every internal pole above about 30 MHz is stiff. The trapezoidal rule leaves a stiff pole's error alternating from step to step, and gear-2 damps it. floor_dbc bounds the method's own error, and the loops' stability is judged by the follower and cmloop rows and by the three trapezoidal benches above. |
| model.py | the hd3 record on the transistors and on the Verilog-A model | gear-2 | gear-2 | As hd3. Both records must use the same method and step to be compared. |
| logic.py | d_cosim run, `tran 10n` with a 20 ns largest step | gear | gear | The bridges' 0.2 ns edges are steps, which the trapezoidal rule answers with a step-to-step ringing. The figure is the DAC current averaged over windows. |

Writing `.options method=trap` into the three trapezoidal decks keeps them from changing
silently if a default or the `[spice]` options ever change.
