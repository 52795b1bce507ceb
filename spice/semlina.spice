* Semlina: trimmed second-order Butterworth gm-C lowpass, 1.00 MHz (architecture Sections 1 and 2).
* Hand-written top level over the xschem leaf cells (build/netlist/*.spice).
*
*   C1 s VX = G Vin - G VY - G VX      C2 s VY = G VX
*   w0 = G / sqrt(C1 C2) = 2 pi 1 MHz,  Q = sqrt(C1/C2) = 0.707
*
* G is the cell's transconductance into a floating capacitor: (I1 - I2) / 2 per volt of
* input, 12.57 uS at the trimmed code (see docs/cells/gm_obccp.md).  One code drives the
* four identical cells, so Q rests on the capacitor ratio alone.
*
* Pins: inp inn (input, 0.9 V common mode, 1 kOhm per side at the bench), outp outn
* (buffered outputs into 1 pF each), ibias (10 uA in; its diode's gate is vbn for every
* block), trim0..trim4 (LSB first, code 16 mid), vdd, vss (substrate).
.subckt semlina inp inn outp outn ibias trim0 trim1 trim2 trim3 trim4 vdd vss
* bias: vbn is the ibias node itself (the diode MN0 in bias_sf)
xbias ibias vcm vbp viref vshp vshn vtrk vdd vss bias_sf
xdac  trim0 trim1 trim2 trim3 trim4 viref vshp vshn vdd vss trim_dac
* integrator X: G1 from the input, G2 from Y with its sign swapped, G4 damping (X onto itself, swapped)
xg1 inp inn xp xn vshp vshn vcmx ibias vbp vdd vss gm_obccp
xg2 yn  yp  xp xn vshp vshn vcmx ibias vbp vdd vss gm_obccp
xg4 xn  xp  xp xn vshp vshn vcmx ibias vbp vdd vss gm_obccp
* integrator Y: G3 from X
xg3 xp  xn  yp yn vshp vshn vcmy ibias vbp vdd vss gm_obccp
* one common-mode loop per integrating node pair; each drives the loads of the cells on it
xcmx xp xn vcm vcmxa ibias vtrk vdd vss cmfb_amp
xcmy yp yn vcm vcmya ibias vtrk vdd vss cmfb_amp
* loop-break probes (0 V): the cmloop bench injects here (benches/cmloop.sp)
vbrkx vcmx vcmxa 0
vbrky vcmy vcmya 0
* output buffer
xbuf yp yn outp outn ibias vdd vss out_buf
* C1 = 1.414 pF across X, C2 = 2.828 pF across Y in all. Each cmfb_amp grounds its two
* nodes with 1.0 pF (its loop's dominant pole), which the differential sees as 0.5 pF in
* parallel, so the floating parts are C1f = 0.914 pF and C2f = 2.328 pF, each as two
* anti-parallel halves of cap_mim_m3_1 (2.0 fF/um2, W = L) so that bottom-plate parasitics
* load both sides alike.  First cut: the other node parasitics are left to the trim.
xc1a xp xn sky130_fd_pr__cap_mim_m3_1 W=15.1 L=15.1 MF=1 m=1
xc1b xn xp sky130_fd_pr__cap_mim_m3_1 W=15.1 L=15.1 MF=1 m=1
xc2a yp yn sky130_fd_pr__cap_mim_m3_1 W=24.1 L=24.1 MF=1 m=1
xc2b yn yp sky130_fd_pr__cap_mim_m3_1 W=24.1 L=24.1 MF=1 m=1
.ends semlina
