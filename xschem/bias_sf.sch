v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_sf} 0 -290 0 0 0.6 0.6 {}
T {Bias generator (architecture Section 4): sinks the bench's 10 uA in the diode MN0 at ibias, whose gate is the macro's vbn, and makes vbp, the DAC reference current into viref and vcm.} 0 -250 0 0 0.3 0.3 {}
T {vcm is two stacked lvt diodes fed 2 uA: it tracks the threshold, so the output buffer's level (vcm minus one Vgs) holds its common mode at ss and cold.} 0 -220 0 0 0.3 0.3 {}
T {Differs from the plan: the cells' shifter replica is inside each cell (MD at a fixed 1 uA), so no vsh port here; vsh comes from trim_dac.} 0 -190 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=ibias}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vcm}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vbp}
C {iopin.sym} -300 120 0 0 {name=p4 lab=viref}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MN0_D sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 1 {name=l_MN0_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l_MN0_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l_MN0_B sig_type=std_logic lab=vss}
T {reference diode: 10 uA from the bench, 2 uA per um} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN1 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l_MN1_D sig_type=std_logic lab=vbp}
C {lab_pin.sym} 580 0 0 1 {name=l_MN1_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 30 0 0 {name=l_MN1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l_MN1_B sig_type=std_logic lab=vss}
T {4 uA into the PMOS reference} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP0 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l_MP0_D sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1180 0 0 1 {name=l_MP0_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 -30 0 0 {name=l_MP0_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l_MP0_B sig_type=std_logic lab=vdd}
T {vbp diode: 1 uA per um at L=2 for the cells' sources} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP1 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l_MP1_D sig_type=std_logic lab=viref}
C {lab_pin.sym} 1780 0 0 1 {name=l_MP1_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1820 -30 0 0 {name=l_MP1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l_MP1_B sig_type=std_logic lab=vdd}
T {2 uA reference into the DAC} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP2 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l_MP2_D sig_type=std_logic lab=vcm}
C {lab_pin.sym} -20 300 0 1 {name=l_MP2_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 270 0 0 {name=l_MP2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l_MP2_B sig_type=std_logic lab=vdd}
T {2 uA into the vcm stack} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=MV1 W=30 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l_MV1_D sig_type=std_logic lab=vcm}
C {lab_pin.sym} 580 300 0 1 {name=l_MV1_G sig_type=std_logic lab=vcm}
C {lab_pin.sym} 620 330 0 0 {name=l_MV1_S sig_type=std_logic lab=vm}
C {lab_pin.sym} 620 300 0 0 {name=l_MV1_B sig_type=std_logic lab=vss}
T {upper diode of the vcm stack} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=MV2 W=30 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l_MV2_D sig_type=std_logic lab=vm}
C {lab_pin.sym} 1180 300 0 1 {name=l_MV2_G sig_type=std_logic lab=vm}
C {lab_pin.sym} 1220 330 0 0 {name=l_MV2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l_MV2_B sig_type=std_logic lab=vss}
T {lower diode of the vcm stack} 1240 340 0 0 0.2 0.2 {}
