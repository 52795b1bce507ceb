v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drafted with tools/sch_draft.py (every pin carries a net label); this schematic is the cell's source and is edited in place.} 0 -1000 0 0 0.3 0.3 {}
T {bias_sf} 0 -470 0 0 0.6 0.6 {}
T {Bias generator (architecture Section 4): sinks the bench's 10 uA in the diode MN0 at ibias, whose gate is the macro's vbn,} 0 -430 0 0 0.3 0.3 {}
T {and makes vbp, the DAC reference current into viref, vcm, and vtrk, the gate of the load-tracking tails of cmfb_amp.} 0 -400 0 0 0.3 0.3 {}
T {vcm: two stacked lvt diodes fed 2 uA, so it follows the threshold and the output buffer (vcm minus one Vgs) keeps its common mode.} 0 -370 0 0 0.3 0.3 {}
T {Source-follower replica: MRF, MRP, MRB copy one side of gm_obccp's flipped voltage follower with its input at vcm; MRS, RR, MRN, MRI, MRD} 0 -340 0 0 0.3 0.3 {}
T {copy its level shifter at the same DAC current, so MRE (1.5 times ME) carries 1.5 I0 at every code and corner. MRL, MRM and MRT turn} 0 -310 0 0 0.3 0.3 {}
T {it into vtrk: each cmfb_amp tail adds 1.5 I0, so at balance its loads give I0, and with the nodes high they are cut off entirely.} 0 -280 0 0 0.3 0.3 {}
T {The DAC reference is Vgs/RREF, not the bench current (second review, case 3): R cancels from Vb = R I_DAC, so fc goes as K Vgs / C, and a slow} 0 -250 0 0 0.3 0.3 {}
T {process (low K) has a high Vgs: the untrimmed spread narrows to what the trim covers.} 0 -220 0 0 0.3 0.3 {}
T {Differs from the plan: vsh comes from trim_dac (vshp, vshn), and vtrk is a new port.} 0 -190 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=ibias}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vcm}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vbp}
C {iopin.sym} -300 120 0 0 {name=p4 lab=viref}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vshp}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vshn}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vtrk}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 320 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MN0_D sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 1 {name=l_MN0_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l_MN0_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l_MN0_B sig_type=std_logic lab=vss}
T {reference diode: 10 uA from the bench, 2 uA per um} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN1 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l_MN1_D sig_type=std_logic lab=vbp}
C {lab_pin.sym} 580 0 0 1 {name=l_MN1_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 30 0 0 {name=l_MN1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l_MN1_B sig_type=std_logic lab=vss}
T {4 uA into the PMOS reference; L=8 holds it over the supply (DR-8)} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MP0 W=16 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l_MP0_D sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1180 0 0 1 {name=l_MP0_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 -30 0 0 {name=l_MP0_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l_MP0_B sig_type=std_logic lab=vdd}
T {vbp diode: W/L = 2 per 4 uA; every vbp source is L=8 so currents hold over the supply (DR-8)} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=MVI W=60 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l_MVI_D sig_type=std_logic lab=vir}
C {lab_pin.sym} 1780 0 0 1 {name=l_MVI_G sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1820 30 0 0 {name=l_MVI_S sig_type=std_logic lab=vr}
C {lab_pin.sym} 1820 0 0 0 {name=l_MVI_B sig_type=std_logic lab=vss}
T {follower at MV1's current density: its source vr sits one diode (MV2's Vgs) above vss} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 300 0 0 {name=RREF L=206 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l_RREF_P sig_type=std_logic lab=vr}
C {lab_pin.sym} 0 330 0 0 {name=l_RREF_M sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 300 0 1 {name=l_RREF_B sig_type=std_logic lab=vss}
T {225 kOhm: I_ref = Vgs(MV2) / RREF = 2 uA, the same poly as the cells' R, so G goes as Vgs R / RREF} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=MPR W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l_MPR_D sig_type=std_logic lab=vir}
C {lab_pin.sym} 580 300 0 1 {name=l_MPR_G sig_type=std_logic lab=vir}
C {lab_pin.sym} 620 270 0 0 {name=l_MPR_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 300 0 0 {name=l_MPR_B sig_type=std_logic lab=vdd}
T {diode for I_ref} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MP1 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l_MP1_D sig_type=std_logic lab=viref}
C {lab_pin.sym} 1180 300 0 1 {name=l_MP1_G sig_type=std_logic lab=vir}
C {lab_pin.sym} 1220 270 0 0 {name=l_MP1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l_MP1_B sig_type=std_logic lab=vdd}
T {I_ref (2 uA) into the DAC; L=8 holds it over the supply. I_DAC, hence Vb = R I_DAC, no longer rests on the poly sheet resistance} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 300 0 0 {name=MP2 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 330 0 0 {name=l_MP2_D sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1780 300 0 1 {name=l_MP2_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1820 270 0 0 {name=l_MP2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 300 0 0 {name=l_MP2_B sig_type=std_logic lab=vdd}
T {2 uA into the vcm stack} 1840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MV1 W=60 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l_MV1_D sig_type=std_logic lab=vcm}
C {lab_pin.sym} -20 600 0 1 {name=l_MV1_G sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 630 0 0 {name=l_MV1_S sig_type=std_logic lab=vm}
C {lab_pin.sym} 20 600 0 0 {name=l_MV1_B sig_type=std_logic lab=vss}
T {upper diode of the vcm stack: 0.9 V in all at tt; L=4 so MVI copies its Vgs without DIBL} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 600 0 0 {name=MV2 W=60 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l_MV2_D sig_type=std_logic lab=vm}
C {lab_pin.sym} 580 600 0 1 {name=l_MV2_G sig_type=std_logic lab=vm}
C {lab_pin.sym} 620 630 0 0 {name=l_MV2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l_MV2_B sig_type=std_logic lab=vss}
T {lower diode of the vcm stack} 640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=MRF1 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l_MRF1_D sig_type=std_logic lab=rf}
C {lab_pin.sym} 1180 600 0 1 {name=l_MRF1_G sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1220 630 0 0 {name=l_MRF1_S sig_type=std_logic lab=rs}
C {lab_pin.sym} 1220 600 0 0 {name=l_MRF1_B sig_type=std_logic lab=vss}
T {replica follower half (as MA1 of gm_obccp), input at vcm} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 600 0 0 {name=MRF2 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l_MRF2_D sig_type=std_logic lab=rf}
C {lab_pin.sym} 1780 600 0 1 {name=l_MRF2_G sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1820 630 0 0 {name=l_MRF2_S sig_type=std_logic lab=rs}
C {lab_pin.sym} 1820 600 0 0 {name=l_MRF2_B sig_type=std_logic lab=vss}
T {replica follower half (as MA2)} 1840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=MRP W=32 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l_MRP_D sig_type=std_logic lab=rf}
C {lab_pin.sym} -20 900 0 1 {name=l_MRP_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 870 0 0 {name=l_MRP_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l_MRP_B sig_type=std_logic lab=vdd}
T {replica It = 8 uA (as MPA)} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 900 0 0 {name=MRB W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l_MRB_D sig_type=std_logic lab=rs}
C {lab_pin.sym} 580 900 0 1 {name=l_MRB_G sig_type=std_logic lab=rf}
C {lab_pin.sym} 620 930 0 0 {name=l_MRB_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=l_MRB_B sig_type=std_logic lab=vss}
T {replica FVF feedback (as MFA)} 640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 900 0 0 {name=MRS W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l_MRS_D sig_type=std_logic lab=rg}
C {lab_pin.sym} 1180 900 0 1 {name=l_MRS_G sig_type=std_logic lab=vshp}
C {lab_pin.sym} 1220 870 0 0 {name=l_MRS_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 900 0 0 {name=l_MRS_B sig_type=std_logic lab=vdd}
T {replica I_DAC source (as MS1P)} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 900 0 0 {name=RR L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 870 0 0 {name=l_RR_P sig_type=std_logic lab=rg}
C {lab_pin.sym} 1800 930 0 0 {name=l_RR_M sig_type=std_logic lab=rh}
C {lab_pin.sym} 1780 900 0 1 {name=l_RR_B sig_type=std_logic lab=vss}
T {replica shifter resistor (as R1)} 1840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MRN W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l_MRN_D sig_type=std_logic lab=rh}
C {lab_pin.sym} -20 1200 0 1 {name=l_MRN_G sig_type=std_logic lab=vshn}
C {lab_pin.sym} 20 1230 0 0 {name=l_MRN_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l_MRN_B sig_type=std_logic lab=vss}
T {replica I_DAC sink (as MS1N)} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1200 0 0 {name=MRI W=4 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1230 0 0 {name=l_MRI_D sig_type=std_logic lab=rh}
C {lab_pin.sym} 580 1200 0 1 {name=l_MRI_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 1170 0 0 {name=l_MRI_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1200 0 0 {name=l_MRI_B sig_type=std_logic lab=vdd}
T {replica I_f (as MF1)} 640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1200 0 0 {name=MRD W=14 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l_MRD_D sig_type=std_logic lab=rh}
C {lab_pin.sym} 1180 1200 0 1 {name=l_MRD_G sig_type=std_logic lab=rh}
C {lab_pin.sym} 1220 1230 0 0 {name=l_MRD_S sig_type=std_logic lab=rs}
C {lab_pin.sym} 1220 1200 0 0 {name=l_MRD_B sig_type=std_logic lab=vss}
T {replica shifter diode (as MD1)} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1200 0 0 {name=MRE W=3.3 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l_MRE_D sig_type=std_logic lab=rd}
C {lab_pin.sym} 1780 1200 0 1 {name=l_MRE_G sig_type=std_logic lab=rg}
C {lab_pin.sym} 1820 1230 0 0 {name=l_MRE_S sig_type=std_logic lab=rs}
C {lab_pin.sym} 1820 1200 0 0 {name=l_MRE_B sig_type=std_logic lab=vss}
T {1.5 times ME at ME's bias: 1.5 I0} 1840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=MRL W=3 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l_MRL_D sig_type=std_logic lab=rd}
C {lab_pin.sym} -20 1500 0 1 {name=l_MRL_G sig_type=std_logic lab=rd}
C {lab_pin.sym} 20 1470 0 0 {name=l_MRL_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1500 0 0 {name=l_MRL_B sig_type=std_logic lab=vdd}
T {diode for the replica current} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1500 0 0 {name=MRM W=3 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1530 0 0 {name=l_MRM_D sig_type=std_logic lab=vtrk}
C {lab_pin.sym} 580 1500 0 1 {name=l_MRM_G sig_type=std_logic lab=rd}
C {lab_pin.sym} 620 1470 0 0 {name=l_MRM_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1500 0 0 {name=l_MRM_B sig_type=std_logic lab=vdd}
T {1:1 copy into the vtrk diode} 640 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MRT W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l_MRT_D sig_type=std_logic lab=vtrk}
C {lab_pin.sym} 1180 1500 0 1 {name=l_MRT_G sig_type=std_logic lab=vtrk}
C {lab_pin.sym} 1220 1530 0 0 {name=l_MRT_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1500 0 0 {name=l_MRT_B sig_type=std_logic lab=vss}
T {vtrk diode: cmfb_amp's tracking tails are W=1 L=4 copies} 1240 1540 0 0 0.2 0.2 {}
