# Register's d_cosim check failed after the shifter sources grew

**Seen.** With the shifter sources at W=96 L=15, the logic bench's d_cosim run read 2
failures (run R8): code 16 after reset read 56.92 units of 58 and code 1 read 44.58 of 43,
each window being 4 us long with the last microsecond averaged. An earlier run (R7) had
also read a unit of 11.9 nA, because the bench's copy of the vshp diode was still W=8 L=8.

**Cause.** vshp carries the gates of every shifter source and their copies (MS1P, MS2P in
three cells, bias_sf's MRS, the DAC's MDP and MPC), about 110 pF at W=96 L=15 against 5 pF
before. After a code change it settles with a time constant of about 1.3 us (code 1 was still
1.6 units off after 3 us), so the windows read the previous code. The circuit is right; the
bench sampled too early.

**Fix.** The bench's I_DAC copy is the vshp diode's size (W=96 L=15), and its windows are
12 us with the last 2 us averaged (benches/logic.py). Run E18: 0 failures, unit 77.3 nA; the
clean-clone CI runs (R9 and the last one) read 0 too. A tester that trims this macro must
likewise wait about 10 us after each code before it measures.
