v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drafted with tools/sch_draft.py (every pin carries a net label); this schematic is the cell's source and is edited in place.} 0 -1000 0 0 0.3 0.3 {}
T {gm_obccp} 0 -380 0 0 0.6 0.6 {}
T {Offset-biased cross-coupled pair transconductor (architecture Section 3).} 0 -340 0 0 0.3 0.3 {}
T {Weighted sums sa = 3/4 inp + 1/4 inn and sb = 1/4 inp + 3/4 inn from lvt follower pairs, each a flipped voltage follower.} 0 -310 0 0 0.3 0.3 {}
T {ME1 (gate sa + Vsh, source sb) drains outn; ME2 (gate sb + Vsh, source sa) drains outp: I(outp) - I(outn) rises with inp - inn.} 0 -280 0 0 0.3 0.3 {}
T {Vsh = Vgs(MD, fixed 1 uA) + R * I_DAC: MD sits at the extrapolated threshold of ME, so Vb = R * I_DAC.} 0 -250 0 0 0.3 0.3 {}
T {Differs from the plan: the shifter bias takes two ports (vshp sources I_DAC into R, vshn sinks it below R), so MD keeps a fixed current.} 0 -220 0 0 0.3 0.3 {}
T {Class-AB current feedback: MFA/MFB (the FVF's feedback devices) sink the controlled pair's currents, so the followers keep It.} 0 -190 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=inp}
C {iopin.sym} -300 40 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 80 0 0 {name=p3 lab=outp}
C {iopin.sym} -300 120 0 0 {name=p4 lab=outn}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vshp}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vshn}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vcmc}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vbn}
C {iopin.sym} -300 320 0 0 {name=p9 lab=vbp}
C {iopin.sym} -300 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 400 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MA1 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MA1_D sig_type=std_logic lab=fa}
C {lab_pin.sym} -20 0 0 1 {name=l_MA1_G sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l_MA1_S sig_type=std_logic lab=sa}
C {lab_pin.sym} 20 0 0 0 {name=l_MA1_B sig_type=std_logic lab=vss}
T {follower on inp, half of two: 4 uA each, constant current in the FVF; area for 1/f. Larger (W=16 L=4) makes the FVF loop ring} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MA2 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l_MA2_D sig_type=std_logic lab=fa}
C {lab_pin.sym} 580 0 0 1 {name=l_MA2_G sig_type=std_logic lab=inp}
C {lab_pin.sym} 620 30 0 0 {name=l_MA2_S sig_type=std_logic lab=sa}
C {lab_pin.sym} 620 0 0 0 {name=l_MA2_B sig_type=std_logic lab=vss}
T {second half, separate instance for matching} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MB1 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l_MB1_D sig_type=std_logic lab=fb}
C {lab_pin.sym} 1180 0 0 1 {name=l_MB1_G sig_type=std_logic lab=inn}
C {lab_pin.sym} 1220 30 0 0 {name=l_MB1_S sig_type=std_logic lab=sb}
C {lab_pin.sym} 1220 0 0 0 {name=l_MB1_B sig_type=std_logic lab=vss}
T {follower on inn} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=MB2 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l_MB2_D sig_type=std_logic lab=fb}
C {lab_pin.sym} 1780 0 0 1 {name=l_MB2_G sig_type=std_logic lab=inn}
C {lab_pin.sym} 1820 30 0 0 {name=l_MB2_S sig_type=std_logic lab=sb}
C {lab_pin.sym} 1820 0 0 0 {name=l_MB2_B sig_type=std_logic lab=vss}
T {second half} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MPA W=32 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l_MPA_D sig_type=std_logic lab=fa}
C {lab_pin.sym} -20 300 0 1 {name=l_MPA_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 270 0 0 {name=l_MPA_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l_MPA_B sig_type=std_logic lab=vdd}
T {It = 8 uA for the inp follower (vbp: W/L 2 per 4 uA, L=8 for the supply, DR-8)} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=MPB W=32 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l_MPB_D sig_type=std_logic lab=fb}
C {lab_pin.sym} 580 300 0 1 {name=l_MPB_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 270 0 0 {name=l_MPB_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 300 0 0 {name=l_MPB_B sig_type=std_logic lab=vdd}
T {It = 8 uA for the inn follower} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=MFA W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l_MFA_D sig_type=std_logic lab=sa}
C {lab_pin.sym} 1180 300 0 1 {name=l_MFA_G sig_type=std_logic lab=fa}
C {lab_pin.sym} 1220 330 0 0 {name=l_MFA_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l_MFA_B sig_type=std_logic lab=vss}
T {FVF feedback: sinks It + I0 + I_f, keeps sa low-impedance} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 300 0 0 {name=MFB W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l_MFB_D sig_type=std_logic lab=sb}
C {lab_pin.sym} 1780 300 0 1 {name=l_MFB_G sig_type=std_logic lab=fb}
C {lab_pin.sym} 1820 330 0 0 {name=l_MFB_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l_MFB_B sig_type=std_logic lab=vss}
T {FVF feedback for sb} 1840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MS1P W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l_MS1P_D sig_type=std_logic lab=g1}
C {lab_pin.sym} -20 600 0 1 {name=l_MS1P_G sig_type=std_logic lab=vshp}
C {lab_pin.sym} 20 570 0 0 {name=l_MS1P_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l_MS1P_B sig_type=std_logic lab=vdd}
T {I_DAC source into R1, 1:1 copy of the DAC's vshp diode; L=8 holds I_DAC, so Vb, within 0.5 % from 1.62 to 1.98 V (DR-8)} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 600 0 0 {name=R1 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 570 0 0 {name=l_R1_P sig_type=std_logic lab=g1}
C {lab_pin.sym} 600 630 0 0 {name=l_R1_M sig_type=std_logic lab=h1}
C {lab_pin.sym} 580 600 0 1 {name=l_R1_B sig_type=std_logic lab=vss}
T {33 kOhm: R * I_DAC = 0.13 V at code 16, where gm of ME is most nearly linear in Vb over the codes} 640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MS1N W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l_MS1N_D sig_type=std_logic lab=h1}
C {lab_pin.sym} 1180 600 0 1 {name=l_MS1N_G sig_type=std_logic lab=vshn}
C {lab_pin.sym} 1220 630 0 0 {name=l_MS1N_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l_MS1N_B sig_type=std_logic lab=vss}
T {sinks I_DAC below R1, 1:1 copy of the DAC's vshn diode; long and narrow: its noise current flows through MD1} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 600 0 0 {name=MF1 W=4 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 630 0 0 {name=l_MF1_D sig_type=std_logic lab=h1}
C {lab_pin.sym} 1780 600 0 1 {name=l_MF1_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1820 570 0 0 {name=l_MF1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 600 0 0 {name=l_MF1_B sig_type=std_logic lab=vdd}
T {I_f about 1 uA, fixed current of MD1; L=8 so that it holds over the supply (DR-8)} 1840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=MD1 W=14 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l_MD1_D sig_type=std_logic lab=h1}
C {lab_pin.sym} -20 900 0 1 {name=l_MD1_G sig_type=std_logic lab=h1}
C {lab_pin.sym} 20 930 0 0 {name=l_MD1_S sig_type=std_logic lab=sa}
C {lab_pin.sym} 20 900 0 0 {name=l_MD1_B sig_type=std_logic lab=vss}
T {at 1 uA its Vgs sits a little above ME's extrapolated threshold: the pedestal that keeps the code steps under 2 %} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 900 0 0 {name=MS2P W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l_MS2P_D sig_type=std_logic lab=g2}
C {lab_pin.sym} 580 900 0 1 {name=l_MS2P_G sig_type=std_logic lab=vshp}
C {lab_pin.sym} 620 870 0 0 {name=l_MS2P_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 900 0 0 {name=l_MS2P_B sig_type=std_logic lab=vdd}
T {I_DAC source into R2, as MS1P} 640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 900 0 0 {name=R2 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 870 0 0 {name=l_R2_P sig_type=std_logic lab=g2}
C {lab_pin.sym} 1200 930 0 0 {name=l_R2_M sig_type=std_logic lab=h2}
C {lab_pin.sym} 1180 900 0 1 {name=l_R2_B sig_type=std_logic lab=vss}
T {as R1} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=MS2N W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l_MS2N_D sig_type=std_logic lab=h2}
C {lab_pin.sym} 1780 900 0 1 {name=l_MS2N_G sig_type=std_logic lab=vshn}
C {lab_pin.sym} 1820 930 0 0 {name=l_MS2N_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 900 0 0 {name=l_MS2N_B sig_type=std_logic lab=vss}
T {sinks I_DAC below R2, as MS1N} 1840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MF2 W=4 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l_MF2_D sig_type=std_logic lab=h2}
C {lab_pin.sym} -20 1200 0 1 {name=l_MF2_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 1170 0 0 {name=l_MF2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l_MF2_B sig_type=std_logic lab=vdd}
T {I_f for MD2, as MF1} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1200 0 0 {name=MD2 W=14 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l_MD2_D sig_type=std_logic lab=h2}
C {lab_pin.sym} 580 1200 0 1 {name=l_MD2_G sig_type=std_logic lab=h2}
C {lab_pin.sym} 620 1230 0 0 {name=l_MD2_S sig_type=std_logic lab=sb}
C {lab_pin.sym} 620 1200 0 0 {name=l_MD2_B sig_type=std_logic lab=vss}
T {as MD1, on sb} 640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1200 0 0 {name=ME1 W=2.2 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l_ME1_D sig_type=std_logic lab=outn}
C {lab_pin.sym} 1180 1200 0 1 {name=l_ME1_G sig_type=std_logic lab=g1}
C {lab_pin.sym} 1220 1230 0 0 {name=l_ME1_S sig_type=std_logic lab=sb}
C {lab_pin.sym} 1220 1200 0 0 {name=l_ME1_B sig_type=std_logic lab=vss}
T {controlled pair: gm 14.5 uS at 1 uA, so G = gm x follower gain 0.87 = 12.6 uS into a floating cap; 11 um2 for matching, more puts the g1 pole under 10 MHz} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1200 0 0 {name=ME2 W=2.2 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l_ME2_D sig_type=std_logic lab=outp}
C {lab_pin.sym} 1780 1200 0 1 {name=l_ME2_G sig_type=std_logic lab=g2}
C {lab_pin.sym} 1820 1230 0 0 {name=l_ME2_S sig_type=std_logic lab=sa}
C {lab_pin.sym} 1820 1200 0 0 {name=l_ME2_B sig_type=std_logic lab=vss}
T {controlled pair, mirror image of ME1} 1840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=ML1 W=3.6 L=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l_ML1_D sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 1500 0 1 {name=l_ML1_G sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 20 1470 0 0 {name=l_ML1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1500 0 0 {name=l_ML1_B sig_type=std_logic lab=vdd}
T {load, about I0 at the CMFB's vcmc (0.52 of its diode); W/L 1.5 for headroom at ss_cold, code 31; 8.6 um2, more costs CMFB phase margin} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1500 0 0 {name=ML2 W=3.6 L=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1530 0 0 {name=l_ML2_D sig_type=std_logic lab=outn}
C {lab_pin.sym} 580 1500 0 1 {name=l_ML2_G sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 620 1470 0 0 {name=l_ML2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1500 0 0 {name=l_ML2_B sig_type=std_logic lab=vdd}
T {load on outn, as ML1} 640 1540 0 0 0.2 0.2 {}
