* Semlina: trimmed second-order Butterworth gm-C lowpass, 1.00 MHz.
* Hand-written top level over the xschem leaf cells (build/netlist/*.spice).
*
*   C1 s VX = G Vin - G VY - G VX      C2 s VY = G VX
*   w0 = G / sqrt(C1 C2) = 2 pi 1 MHz,  Q = sqrt(C1/C2) = 0.707
*
* G is a pair's transconductance into a floating capacitor: (I1 - I2) / 2 per volt of
* input, about 12.6 uS at the trimmed code (doc/cells/gm_obccp.md).  One code drives the
* four pairs alike, so Q rests on the capacitor ratio and the pairs' excess phase.
*
* Pins: inp inn (input, 0.9 V common mode, 1 kOhm per side at the bench), outp outn
* (buffered outputs into 1 pF each), ibias (10 uA in; its diode's gate is vbn for every
* block), trim0..trim4 (LSB first, code 16 mid), vdd, vss (substrate).
.subckt semlina inp inn outp outn ibias trim0 trim1 trim2 trim3 trim4 vdd vss
* bias: vbn is the ibias node itself (the diode MN0 in bias_sf)
xbias ibias vcm vbp viref vshp vshn vtrk vdd vss bias_sf
xdac  trim0 trim1 trim2 trim3 trim4 viref vshp vshn vdd vss trim_dac
* integrator X: G1 from the input, G2 from Y with its sign swapped
xg1 inp inn xp xn vshp vshn vcmx ibias vbp vdd vss gm_obccp
xg2 yn  yp  xp xn vshp vshn vcmx ibias vbp vdd vss gm_obccp
* G3 onto Y and G4 damping X (sign swapped) share one front end on X, so its offset leaves the output at DC
xg34 xp xn yp yn xp xn vshp vshn vcmy vcmx ibias vbp vdd vss gm_dual
* one common-mode loop per integrating node pair; each drives the loads of the cells on it
xcmx xp xn vcm vcmx ibias vtrk vdd vss cmfb_amp
xcmy yp yn vcm vcmy ibias vtrk vdd vss cmfb_amp
* output buffer
xbuf yp yn outp outn ibias vdd vss out_buf
* C1 and C2 are set on the drawn core.  C2 holds the trimmed codes at 14, 25 and 5 (tt, ss,
* ff), and C1 sets the Q of the response's complex pole pair as the cutoff bench fits it:
* 0.707 to 0.710 at every corner at 1.62 and 1.98 V (runs Q2, Q3).  Each cmfb_amp grounds its
* two nodes with 1.6 pF (its loop's dominant pole), 0.8 pF across the pair, and the cells'
* drains and wires add to it; each is two anti-parallel halves of cap_mim_m3_1, so that
* bottom-plate parasitics load both sides alike.
xc1a xp xn sky130_fd_pr__cap_mim_m3_1 W=11.5 L=11.5 MF=1 m=1
xc1b xn xp sky130_fd_pr__cap_mim_m3_1 W=11.5 L=11.5 MF=1 m=1
xc2a yp yn sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 MF=1 m=1
xc2b yn yp sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 MF=1 m=1

* wire loads between blocks
* Estimates from the floorplan sketch in doc/floorplan.md: metal2 at 0.3 um with one
* neighbour, 0.15 fF/um (the kit's extraction rules: 17.5 aF/um2 area, 37.8 aF/um per
* edge to substrate, 50 aF/um sidewall at 0.3 um).  Each goes when the macro is drawn.
* integrating nodes: G1, G2 and G4 drains, the dual cell's input, C1, cmfb X (360 um)
cwxp xp vss 54f
cwxn xn vss 54f
* G3 drains, G2 gates, C2, cmfb Y, out_buf (300 um)
cwyp yp vss 45f
cwyn yn vss 45f
* CMFB outputs to the loads: three pairs of loads on X (320 um), one on Y (150 um)
cwvcmx vcmx vss 48f
cwvcmy vcmy vss 23f
* trim DAC to the three transconductor cells' shifters (400 um); the runs inside the DAC are
* in its extraction
cwvshp vshp vss 60f
cwvshn vshn vss 60f
* bias to the cells, the CMFBs, the DAC and the buffer; viref only across the abutting edge
* of bias_sf and trim_dac (60 um)
cwvbp vbp vss 53f
cwvbn ibias vss 68f
cwvcm vcm vss 45f
cwvtrk vtrk vss 45f
cwviref viref vss 9f
* pins to G1 (50 um)
cwinp inp vss 8f
cwinn inn vss 8f
* buffer to the pins (50 um)
cwoutp outp vss 8f
cwoutn outn vss 8f
* out_buf's followers sit in isolated p-wells (on outp, outn) in deep n-well (on vdd). The
* extraction carries that junction only as a linear area capacitance (33 fF a side); the
* kit's pw2dn junction of the drawn pocket (275 um2, 70 um of edge) is 71 to 115 fF over the
* corners, so the part left out is added here at its largest (ss_hot, doc/cells/out_buf.md)
cjoutp outp vdd 82f
cjoutn outn vdd 82f
.ends semlina
