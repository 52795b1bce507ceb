v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drafted with tools/sch_draft.py (every pin carries a net label); this schematic is the cell's source and is edited in place.} 0 -1000 0 0 0.3 0.3 {}
T {cmfb_amp} 0 -410 0 0 0.6 0.6 {}
T {Continuous-time common-mode feedback of one integrating node pair (architecture Section 4).} 0 -370 0 0 0.3 0.3 {}
T {Each tail is 0.5 uA fixed (vbn) plus 1.5 I0 from vtrk (bias_sf replica), so the balanced diode current tracks the cells' I0 and} 0 -340 0 0 0.3 0.3 {}
T {with the nodes stuck high (power-up) all tail current leaves the diode and the loads are cut off (second review, case 1).} 0 -310 0 0 0.3 0.3 {}
T {Two lvt pairs, xp against vcm and xn against vcm; the vcm-side drains feed the diode MD whose gate vcmc drives the cells' PMOS loads.} 0 -280 0 0 0.3 0.3 {}
T {The common mode of xp, xn rising takes current from MD, vcmc rises and the loads give less: negative feedback with one high-impedance node (the integrating nodes).} 0 -250 0 0 0.3 0.3 {}
T {No injecting devices of its own: it moves only the gates of the cells' loads (DR-6).} 0 -220 0 0 0.3 0.3 {}
T {CCP and CCN ground each sensed node: the dominant pole of the loop. They add C/2 to the differential node, which semlina.spice takes off C1 and C2.} 0 -190 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=xp}
C {iopin.sym} -300 40 0 0 {name=p2 lab=xn}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vcm}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vcmc}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vbn}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vtrk}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_M1_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 1 {name=l_M1_G sig_type=std_logic lab=xp}
C {lab_pin.sym} 20 30 0 0 {name=l_M1_S sig_type=std_logic lab=t1}
C {lab_pin.sym} 20 0 0 0 {name=l_M1_B sig_type=std_logic lab=vss}
T {senses xp; weak inversion for the most gm per uA} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M2 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l_M2_D sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 580 0 0 1 {name=l_M2_G sig_type=std_logic lab=vcm}
C {lab_pin.sym} 620 30 0 0 {name=l_M2_S sig_type=std_logic lab=t1}
C {lab_pin.sym} 620 0 0 0 {name=l_M2_B sig_type=std_logic lab=vss}
T {reference side of pair 1} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M3 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l_M3_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 1 {name=l_M3_G sig_type=std_logic lab=xn}
C {lab_pin.sym} 1220 30 0 0 {name=l_M3_S sig_type=std_logic lab=t2}
C {lab_pin.sym} 1220 0 0 0 {name=l_M3_B sig_type=std_logic lab=vss}
T {senses xn} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=M4 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l_M4_D sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 1780 0 0 1 {name=l_M4_G sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1820 30 0 0 {name=l_M4_S sig_type=std_logic lab=t2}
C {lab_pin.sym} 1820 0 0 0 {name=l_M4_B sig_type=std_logic lab=vss}
T {reference side of pair 2} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M5 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l_M5_D sig_type=std_logic lab=t1}
C {lab_pin.sym} -20 300 0 1 {name=l_M5_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 330 0 0 {name=l_M5_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l_M5_B sig_type=std_logic lab=vss}
T {fixed tail 0.5 uA, keeps the loop alive at the lowest code} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M6 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l_M6_D sig_type=std_logic lab=t2}
C {lab_pin.sym} 580 300 0 1 {name=l_M6_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 330 0 0 {name=l_M6_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l_M6_B sig_type=std_logic lab=vss}
T {fixed tail 0.5 uA} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M7 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l_M7_D sig_type=std_logic lab=t1}
C {lab_pin.sym} 1180 300 0 1 {name=l_M7_G sig_type=std_logic lab=vtrk}
C {lab_pin.sym} 1220 330 0 0 {name=l_M7_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l_M7_B sig_type=std_logic lab=vss}
T {tracking tail 1.5 I0 (1:1 of bias_sf MRT)} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M8 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l_M8_D sig_type=std_logic lab=t2}
C {lab_pin.sym} 1780 300 0 1 {name=l_M8_G sig_type=std_logic lab=vtrk}
C {lab_pin.sym} 1820 330 0 0 {name=l_M8_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l_M8_B sig_type=std_logic lab=vss}
T {tracking tail 1.5 I0} 1840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MD1 W=2.9 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l_MD1_D sig_type=std_logic lab=vcmc}
C {lab_pin.sym} -20 600 0 1 {name=l_MD1_G sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 20 570 0 0 {name=l_MD1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l_MD1_B sig_type=std_logic lab=vdd}
T {diode half: 0.5 uA + 1.5 I0 at balance; loads W=3 L=2 copy 0.52 of it, about I0} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 600 0 0 {name=MD2 W=2.9 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l_MD2_D sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 580 600 0 1 {name=l_MD2_G sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 620 570 0 0 {name=l_MD2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 600 0 0 {name=l_MD2_B sig_type=std_logic lab=vdd}
T {diode half, separate instance} 640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=CCP W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l_CCP_c0 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1200 630 0 0 {name=l_CCP_c1 sig_type=std_logic lab=vss}
T {1.0 pF: sets the loop's dominant pole at the sensed node (floating C1, C2 leave the common mode only parasitics)} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 600 0 0 {name=CCN W=22.3 L=22.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l_CCN_c0 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1800 630 0 0 {name=l_CCN_c1 sig_type=std_logic lab=vss}
T {1.0 pF on xn, equal so the differential sees C/2 more (taken off the floating caps)} 1840 640 0 0 0.2 0.2 {}
