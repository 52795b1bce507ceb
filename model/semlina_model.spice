* Semlina behavioural model: the biquad of spice/semlina.spice with each transconductor pair
* and out_buf as Verilog-A models (obccp.va, out_buf.va).  C1 and C2 are the design's own
* values; the wire loads are read from spice/semlina.spice by tester/model.py.  The deck that
* uses it loads both .osdi files and gives the fitted cards obccp_g1..obccp_g4 and outbuf_fit and the parameters ccmx, ccmy.
.subckt semlina_model inp inn outp outn ibias trim0 trim1 trim2 trim3 trim4 vdd vss

* bias and trim pins end here: the fitted cards already hold the trimmed code
rbias ibias vss 60k
rtrim0 trim0 vss 1meg
rtrim1 trim1 vss 1meg
rtrim2 trim2 vss 1meg
rtrim3 trim3 vss 1meg
rtrim4 trim4 vss 1meg

* integrator X: G1 from the input, G2 from Y swapped, G4 damping (the dual cell's second pair)
ng1 inp inn xp xn vss obccp_g1
ng2 yn  yp  xp xn vss obccp_g2
ng4 xn  xp  xp xn vss obccp_g4

* integrator Y: G3, the dual cell's first pair
ng3 xp  xn  yp yn vss obccp_g3

* cmfb_amp at each node pair as its input capacitance (its 1 pF MIM included)
ccmxp xp vss {ccmx}
ccmxn xn vss {ccmx}
ccmyp yp vss {ccmy}
ccmyn yn vss {ccmy}

nbuf yp yn outp outn vss outbuf_fit

* floating parts of C1 and C2, as in the macro
xc1a xp xn sky130_fd_pr__cap_mim_m3_1 W=11.5 L=11.5 MF=1 m=1
xc1b xn xp sky130_fd_pr__cap_mim_m3_1 W=11.5 L=11.5 MF=1 m=1
xc2a yp yn sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 MF=1 m=1
xc2b yn yp sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 MF=1 m=1

* wire loads: the macro's own lines go here
.ends semlina_model
