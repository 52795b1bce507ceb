# Upward trim span short at ss_cold with the dual cell

**Seen.** With G3 and G4 on one front end and the shifter sources at W=64 L=20, trimscan at
ss_cold on the schematic gave an upward span of 24.53 % against the trim_span_up row's 25 %
(run E3; the same cells in four separate instances had given 26.2 % or more). The steps and
the downward span held.

**Cause.** The dual cell and G2 take their input at the core common mode, 1.06 V at ss_cold,
where G1 takes the pins' 0.9 V. Their level shifters then sit higher (g1 = sa + Vgs(MD1) +
R I_DAC, with MD1 an nfet_01v8), and at code 31 the shifter source MS1P had 0.28 V across it
against a saturation voltage of 0.18 V, where G1's had 0.44 V (run O1). The cell swept alone
at ss_cold shows the law's top end following the source's headroom (run K3, G(31)/G(16) - 1):

| Cell at ss_cold | input at 0.9 V | input at 1.06 V |
|---|---|---|
| shifter sources W=64 L=20 | 25.60 % | 22.35 % |
| shifter sources W=96 L=15 | | 24.30 % |
| shifter sources W=640 L=20 (for comparison) | | 25.33 % |
| ME and MD back to lvt (for comparison) | | 28.32 % |

The DAC's currents themselves stayed linear (its vshp diode carries 4.66 and 5.91 uA at
codes 16 and 31, 83.2 nA a code at ss_cold), so the loss is in the cell, not in the DAC.

**Fix.** The shifter sources, and the vshp diode, the loop copy MPC and bias_sf's MRS that
they mirror, at W=96 L=15 (W/L 6.4, 1440 um2 each, area kept for the offset). The pedestal
stays at 40, so the step under mismatch is not traded for the span. trimscan afterwards on
the schematic: upward span 26.13 % at ss_cold (run E7), 25.92 % at tt (run E8), 26.77 % at
ss_hot and 26.06 % at ff_hot (run E10); the drawn core's figures are in the README.
