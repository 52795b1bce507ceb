v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 120 0 1 {name=p1 lab=ibias}
C {iopin.sym} 1850 250 0 0 {name=p2 lab=vcm}
C {iopin.sym} 1850 300 0 0 {name=p3 lab=vbp}
C {iopin.sym} 1850 350 0 0 {name=p4 lab=viref}
C {iopin.sym} -1200 300 0 1 {name=p5 lab=vshp}
C {iopin.sym} -1200 350 0 1 {name=p6 lab=vshn}
C {iopin.sym} 1850 -150 0 0 {name=p7 lab=vtrk}
C {iopin.sym} -1200 -450 0 1 {name=p8 lab=vdd}
C {iopin.sym} -1200 450 0 1 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1000 200 0 1 {name=MN0 W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -800 200 0 0 {name=MN1 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -760 -300 0 1 {name=MP0 W=16 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 0 0 0 {name=MVI W=60 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} -80 150 0 0 {name=RREF L=206 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -60 -300 0 1 {name=MPR W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -300 0 0 {name=MP1 W=4.5 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -460 -300 0 0 {name=MP2 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -460 0 0 0 {name=MV1 W=60 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -460 150 0 0 {name=MV2 W=60 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MRF1 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 0 0 0 {name=MRF2 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=MRP W=32 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 150 0 0 {name=MRB W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -300 0 0 {name=MRS W=96 L=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 -150 0 0 {name=RRA L=61 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=MRN W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 -300 0 0 {name=MRI W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 0 0 0 {name=MRD W=14 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 0 0 0 {name=MRE W=1.2 L=6 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 -300 0 1 {name=MRL W=3 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -300 0 0 {name=MRM W=3 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MRT W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -1200 -450 -780 -450 {lab=vdd}
N -780 -450 -440 -450 {lab=vdd}
N -440 -450 -80 -450 {lab=vdd}
N -80 -450 120 -450 {lab=vdd}
N 120 -450 420 -450 {lab=vdd}
N 420 -450 920 -450 {lab=vdd}
N 920 -450 1080 -450 {lab=vdd}
N 1080 -450 1400 -450 {lab=vdd}
N 1400 -450 1620 -450 {lab=vdd}
N 1620 -450 1700 -450 {lab=vdd}
N -1200 450 -1020 450 {lab=vss}
N -1020 450 -780 450 {lab=vss}
N -780 450 -440 450 {lab=vss}
N -440 450 -80 450 {lab=vss}
N -80 450 720 450 {lab=vss}
N 720 450 920 450 {lab=vss}
N 920 450 1620 450 {lab=vss}
N 1620 450 1700 450 {lab=vss}
N -1200 300 -1100 300 {lab=vshp}
N -1200 350 -1100 350 {lab=vshn}
N 1750 250 1850 250 {lab=vcm}
N 1750 300 1850 300 {lab=vbp}
N 1750 350 1850 350 {lab=viref}
N -1200 120 -1020 120 {lab=ibias}
N -1020 120 -1020 170 {lab=ibias}
N -1020 120 -960 120 {lab=ibias}
N -960 120 -960 200 {lab=ibias}
N -980 200 -960 200 {lab=ibias}
N -960 200 -820 200 {lab=ibias}
N -1020 230 -1020 450 {lab=vss}
N -780 -220 -780 170 {lab=vbp}
N -780 -270 -780 -220 {lab=vbp}
N -780 230 -780 450 {lab=vss}
N -780 -450 -780 -330 {lab=vdd}
N -740 -300 -720 -300 {lab=vbp}
N -720 -300 -720 -220 {lab=vbp}
N -780 -220 -720 -220 {lab=vbp}
N -720 -220 -620 -220 {lab=vbp}
N -440 -450 -440 -330 {lab=vdd}
N -440 -270 -440 -120 {lab=vcm}
N -440 -120 -440 -80 {lab=vcm}
N -440 -80 -440 -30 {lab=vcm}
N -500 -80 -440 -80 {lab=vcm}
N -500 -80 -500 0 {lab=vcm}
N -500 0 -480 0 {lab=vcm}
N -440 30 -440 75 {lab=vm}
N -440 75 -440 90 {lab=vm}
N -440 90 -440 120 {lab=vm}
N -500 90 -440 90 {lab=vm}
N -500 90 -500 150 {lab=vm}
N -500 150 -480 150 {lab=vm}
N -440 180 -440 450 {lab=vss}
N -440 -120 -300 -120 {lab=vcm}
N -300 -120 -140 -120 {lab=vcm}
N -140 -120 -140 0 {lab=vcm}
N -140 0 -120 0 {lab=vcm}
N -80 -160 -80 -30 {lab=vir}
N -80 -220 -80 -160 {lab=vir}
N -80 -270 -80 -220 {lab=vir}
N -80 30 -80 75 {lab=vr}
N -80 75 -80 120 {lab=vr}
N -80 180 -80 450 {lab=vss}
N -80 -450 -80 -330 {lab=vdd}
N -40 -300 -20 -300 {lab=vir}
N -20 -300 -20 -220 {lab=vir}
N -80 -220 -20 -220 {lab=vir}
N -20 -300 80 -300 {lab=vir}
N 120 -450 120 -330 {lab=vdd}
N 120 -270 120 -200 {lab=viref}
N 120 -200 220 -200 {lab=viref}
N 420 -450 420 -330 {lab=vdd}
N 420 -270 420 -100 {lab=rf}
N 420 -100 420 -30 {lab=rf}
N 420 30 420 80 {lab=rs}
N 420 80 500 80 {lab=rs}
N 500 80 580 80 {lab=rs}
N 580 80 720 80 {lab=rs}
N 720 80 720 120 {lab=rs}
N 420 -100 500 -100 {lab=rf}
N 500 -100 580 -100 {lab=rf}
N 580 -100 660 -100 {lab=rf}
N 660 -100 660 150 {lab=rf}
N 660 150 680 150 {lab=rf}
N 580 -100 580 -30 {lab=rf}
N 580 30 580 80 {lab=rs}
N 720 180 720 450 {lab=vss}
N 920 -450 920 -330 {lab=vdd}
N 920 -270 920 -230 {lab=rg}
N 920 -230 920 -180 {lab=rg}
N 920 -120 920 -60 {lab=rh}
N 920 -60 920 120 {lab=rh}
N 920 180 920 450 {lab=vss}
N 1080 -450 1080 -330 {lab=vdd}
N 1080 -270 1080 -60 {lab=rh}
N 920 -60 1080 -60 {lab=rh}
N 1080 -60 1140 -60 {lab=rh}
N 1140 -60 1200 -60 {lab=rh}
N 1200 -60 1200 -30 {lab=rh}
N 1140 -60 1140 0 {lab=rh}
N 1140 0 1160 0 {lab=rh}
N 1200 30 1200 80 {lab=rs}
N 1400 30 1400 80 {lab=rs}
N 1400 -450 1400 -330 {lab=vdd}
N 1400 -270 1400 -200 {lab=rd}
N 1400 -200 1400 -120 {lab=rd}
N 1400 -120 1400 -30 {lab=rd}
N 1440 -300 1460 -300 {lab=rd}
N 1460 -300 1460 -200 {lab=rd}
N 1400 -200 1460 -200 {lab=rd}
N 1460 -300 1580 -300 {lab=rd}
N 1620 -450 1620 -330 {lab=vdd}
N 1620 -270 1620 -150 {lab=vtrk}
N 1620 -150 1620 -80 {lab=vtrk}
N 1620 -80 1620 -30 {lab=vtrk}
N 1620 -150 1850 -150 {lab=vtrk}
N 1560 -80 1620 -80 {lab=vtrk}
N 1560 -80 1560 0 {lab=vtrk}
N 1560 0 1580 0 {lab=vtrk}
N 1620 30 1620 450 {lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 980 -150 0 0 {name=RRB L=61 model=res_high_po_0p35 spiceprefix=X mult=1}
N 980 -180 980 -230 {lab=rg}
N 980 -230 920 -230 {lab=rg}
N 980 -120 980 -60 {lab=rh}
C {lab_pin.sym} 960 -150 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 60 0 0 {name=CRF W=15.8 L=15.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 620 30 620 -20 {lab=rf}
N 620 -20 660 -20 {lab=rf}
C {lab_pin.sym} 620 90 0 0 {name=l91 sig_type=std_logic lab=vss}
T {bias_sf} -1200 -760 0 0 0.6 0.6 {}
T {Bias generator. The diode MN0 sinks the bench's 10 uA (its gate is the macro's vbn); MN1 and MP0 make vbp, the gate of every PMOS source.} -1200 -700 0 0 0.25 0.25 {}
T {vcm comes from two stacked lvt diodes fed 2 uA, so it follows the threshold and the output buffer (vcm minus one Vgs) keeps its common mode.} -1200 -675 0 0 0.25 0.25 {}
T {MVI copies MV2's Vgs onto RREF: 0.56 of Vgs / RREF goes to the DAC through MPR and MP1. R cancels from Vb = R I_DAC, so fc goes as K Vgs / C} -1200 -650 0 0 0.25 0.25 {}
T {and a slow process (low K) has a high Vgs. The replica on the right copies one side of gm_obccp's follower and shifter at the DAC's current,} -1200 -625 0 0 0.25 0.25 {}
T {so MRE (1.5 times ME) carries 1.5 I0 at every code and corner, and MRL, MRM and MRT turn it into vtrk for the CMFB amplifiers' tracking tails.} -1200 -600 0 0 0.25 0.25 {}
C {lab_pin.sym} -1100 300 0 0 {name=l1 sig_type=std_logic lab=vshp}
C {lab_pin.sym} -1100 350 0 0 {name=l2 sig_type=std_logic lab=vshn}
C {lab_pin.sym} 1750 250 0 1 {name=l3 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1750 300 0 1 {name=l4 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1750 350 0 1 {name=l5 sig_type=std_logic lab=viref}
T {reference diode W=5 L=2 at 10 uA} -1180 240 0 0 0.2 0.2 {}
C {lab_pin.sym} -1020 200 0 1 {name=l6 sig_type=std_logic lab=vss}
T {4 uA into vbp; L=8 holds it over the supply (DR-8)} -760 240 0 0 0.2 0.2 {}
C {lab_pin.sym} -780 200 0 0 {name=l7 sig_type=std_logic lab=vss}
T {vbp diode W=16 L=8: every vbp source is L=8} -1150 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} -780 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -620 -220 0 0 {name=l9 sig_type=std_logic lab=vbp}
T {2 uA into the vcm stack} -420 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} -480 -300 0 1 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -440 -300 0 0 {name=l11 sig_type=std_logic lab=vdd}
T {upper vcm diode: 0.9 V in all at tt; L=4 so MVI copies its Vgs without DIBL} -420 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} -440 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} -440 75 0 0 {name=l13 sig_type=std_logic lab=vm}
T {lower vcm diode} -420 160 0 0 0.2 0.2 {}
C {lab_pin.sym} -440 150 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -300 -120 0 0 {name=l15 sig_type=std_logic lab=vcm}
T {follower at MV1's density: vr sits one Vgs up} -60 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -160 0 0 {name=l17 sig_type=std_logic lab=vir}
C {lab_pin.sym} -80 75 0 0 {name=l18 sig_type=std_logic lab=vr}
C {lab_pin.sym} -100 150 0 1 {name=l19 sig_type=std_logic lab=vss}
T {225 kOhm, I_ref 2 uA; the cells' poly} -50 140 0 0 0.2 0.2 {}
T {I_ref diode; L=16: its match with MP1 sets most of I_ref's sigma} -200 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 -300 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {Vgs / RREF share into the DAC, 0.56 of MPR: 1.15 uA at tt} 140 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -300 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -200 0 0 {name=l22 sig_type=std_logic lab=viref}
T {It = 8 uA (as MPA)} 440 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -300 0 1 {name=l23 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 -300 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {follower halves (as MA1, MA2)} 260 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 0 0 1 {name=l25 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 420 0 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 80 0 0 {name=l27 sig_type=std_logic lab=rs}
C {lab_pin.sym} 540 0 0 1 {name=l28 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 580 0 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -100 0 0 {name=l30 sig_type=std_logic lab=rf}
T {FVF feedback (as MFA); CRF, 500 fF, damps the rf loop, which carries more load than fa} 600 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 150 0 0 {name=l31 sig_type=std_logic lab=vss}
T {I_DAC source (as MS1P)} 940 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 -300 0 1 {name=l32 sig_type=std_logic lab=vshp}
C {lab_pin.sym} 920 -300 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -230 0 0 {name=l34 sig_type=std_logic lab=rg}
C {lab_pin.sym} 900 -150 0 1 {name=l35 sig_type=std_logic lab=vss}
T {as R1A, R1B} 950 -160 0 0 0.2 0.2 {}
T {I_DAC sink (as MS1N)} 760 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 150 0 1 {name=l36 sig_type=std_logic lab=vshn}
C {lab_pin.sym} 920 150 0 0 {name=l37 sig_type=std_logic lab=vss}
T {I_f (as MF1)} 1100 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 -300 0 1 {name=l38 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1080 -300 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 -60 0 0 {name=l40 sig_type=std_logic lab=rh}
T {shifter diode (as MD1)} 1120 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 0 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 80 0 0 {name=l42 sig_type=std_logic lab=rs}
T {1.5 times ME at ME's bias (three of its W=1.2 units): 1.5 I0} 1320 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1360 0 0 1 {name=l43 sig_type=std_logic lab=rg}
C {lab_pin.sym} 1400 0 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 80 0 0 {name=l45 sig_type=std_logic lab=rs}
T {diode for 1.5 I0} 1250 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 -300 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 -120 0 0 {name=l47 sig_type=std_logic lab=rd}
T {1:1 into the vtrk diode} 1640 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -300 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {vtrk diode: cmfb_amp's tails are W=8 L=4, eight times it} 1500 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 0 0 0 {name=l49 sig_type=std_logic lab=vss}
N -1200 700 -980 700 {lab=vdd}
N -980 700 -780 700 {lab=vdd}
N -780 700 -520 700 {lab=vdd}
N -520 700 -280 700 {lab=vdd}
N -280 700 -80 700 {lab=vdd}
C {lab_pin.sym} -1200 700 0 0 {name=lt1 sig_type=std_logic lab=vdd}
N -1200 1250 -980 1250 {lab=vss}
N -980 1250 -780 1250 {lab=vss}
N -780 1250 -520 1250 {lab=vss}
N -520 1250 -280 1250 {lab=vss}
C {lab_pin.sym} -1200 1250 0 0 {name=lt2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 800 0 0 {name=MSP W=4 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1020 800 0 1 {name=lt3 sig_type=std_logic lab=nt2}
C {lab_pin.sym} -980 800 0 0 {name=lt4 sig_type=std_logic lab=vdd}
N -980 700 -980 770 {lab=vdd}
N -980 830 -980 900 {lab=su}
N -980 900 -980 1120 {lab=su}
C {lab_pin.sym} -980 900 0 1 {name=lt5 sig_type=std_logic lab=su}
C {sky130_fd_pr/nfet_01v8.sym} -1000 1150 0 0 {name=MSD W=0.42 L=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1020 1150 0 1 {name=lt6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -980 1150 0 0 {name=lt7 sig_type=std_logic lab=vss}
N -980 1180 -980 1250 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -800 800 0 0 {name=MSK W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 800 0 0 {name=lt8 sig_type=std_logic lab=vdd}
N -780 700 -780 770 {lab=vdd}
N -820 800 -880 800 {lab=su}
N -880 800 -880 900 {lab=su}
N -880 900 -980 900 {lab=su}
N -780 830 -780 880 {lab=nt1}
C {lab_pin.sym} -780 880 0 1 {name=lt9 sig_type=std_logic lab=nt1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 800 0 1 {name=MT4 W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 800 0 0 {name=MT3 W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -520 800 0 1 {name=lt10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 800 0 0 {name=lt11 sig_type=std_logic lab=vdd}
N -520 700 -520 770 {lab=vdd}
N -280 700 -280 770 {lab=vdd}
N -480 800 -400 800 {lab=nt2}
N -400 800 -320 800 {lab=nt2}
N -280 830 -280 860 {lab=nt2}
N -280 860 -280 1070 {lab=nt2}
N -400 800 -400 740 {lab=nt2}
N -400 860 -280 860 {lab=nt2}
N -400 800 -400 860 {lab=nt2}
N -520 830 -520 1000 {lab=nt1}
N -520 1000 -520 1070 {lab=nt1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 1100 0 1 {name=MT1 W=20 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 1100 0 0 {name=MT2 W=20 L=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -520 1100 0 1 {name=lt12 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 1100 0 0 {name=lt13 sig_type=std_logic lab=vss}
N -480 1100 -400 1100 {lab=nt1}
N -400 1100 -320 1100 {lab=nt1}
N -400 1100 -400 1000 {lab=nt1}
N -400 1000 -520 1000 {lab=nt1}
N -520 1130 -520 1250 {lab=vss}
N -280 1130 -280 1145 {lab=ntr}
N -280 1145 -280 1160 {lab=ntr}
C {lab_pin.sym} -520 1000 0 1 {name=lt14 sig_type=std_logic lab=nt1}
C {lab_pin.sym} -280 860 0 0 {name=lt15 sig_type=std_logic lab=nt2}
C {lab_pin.sym} -280 1145 0 0 {name=lt16 sig_type=std_logic lab=ntr}
C {sky130_fd_pr/res_high_po_0p35.sym} -280 1190 0 0 {name=RT L=125 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -300 1190 0 1 {name=lt17 sig_type=std_logic lab=vss}
N -280 1220 -280 1250 {lab=vss}
N -400 740 -160 740 {lab=nt2}
N -160 740 -160 800 {lab=nt2}
N -160 800 -120 800 {lab=nt2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 800 0 0 {name=MT5 W=13.5 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 800 0 0 {name=lt18 sig_type=std_logic lab=vdd}
N -80 700 -80 770 {lab=vdd}
N -80 830 -80 880 {lab=viref}
C {lab_pin.sym} -80 880 0 0 {name=lt19 sig_type=std_logic lab=viref}
T {Temperature shaping. MT1 and MT2 (eight times MT1) run the same current in weak inversion, so RT carries their Vgs difference, n kT/q ln 8,} -1200 560 0 0 0.25 0.25 {}
T {and MT5 adds that PTAT current to MP1's share of Vgs / RREF in viref (0.95 and 1.15 uA at 27 C): I_ref then moves -3 % to 125 C, where Vgs / RREF alone} -1200 585 0 0 0.25 0.25 {}
T {fell 19 % and left the cells at their lowest Vb when hot. RT is the cells' poly, so R still cancels from Vb. MSP, MSD and MSK start the core.} -1200 610 0 0 0.25 0.25 {}
T {core current into su, 0.27 uA} -1180 740 0 0 0.2 0.2 {}
T {1/90 of the ibias diode, 0.11 uA: su low only while the core is off} -1200 1190 0 0 0.2 0.2 {}
T {feeds nt1 while su is low} -760 740 0 0 0.2 0.2 {}
T {core mirror: 0.54 uA a side at tt, L=16 as MT5} -640 720 0 0 0.2 0.2 {}
T {x1 and x8 in weak inversion; L=4 for matching} -660 1160 0 0 0.2 0.2 {}
T {125 um, 140 kOhm: 0.54 uA at tt, so the core settles within 1 % in 5 us of power-up} -250 1200 0 0 0.2 0.2 {}
T {PTAT share, 1.7 x the core: 0.95 uA at tt; L=16 for the mirror's matching} -60 840 0 0 0.2 0.2 {}
