v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb_amp} -800 -560 0 0 0.6 0.6 {}
T {Common-mode feedback of one integrating node pair. Two lvt pairs compare xp and xn with vcm; their vcm-side} -800 -510 0 0 0.25 0.25 {}
T {drains share the PMOS diode MD1 + MD2, whose gate vcmc drives the loads of the cells on the pair. A common mode} -800 -485 0 0 0.25 0.25 {}
T {above vcm takes current from the diode, vcmc rises and the loads give less. CCP and CCN set the dominant pole.} -800 -460 0 0 0.25 0.25 {}
C {iopin.sym} -800 -60 0 0 {name=p1 lab=xp}
C {iopin.sym} 800 -60 0 1 {name=p2 lab=xn}
C {iopin.sym} 0 20 0 0 {name=p3 lab=vcm}
C {iopin.sym} 800 -140 0 1 {name=p4 lab=vcmc}
C {iopin.sym} 0 160 0 0 {name=p5 lab=vbn}
C {iopin.sym} -800 260 0 0 {name=p6 lab=vtrk}
C {iopin.sym} -800 -320 0 0 {name=p7 lab=vdd}
C {iopin.sym} -800 200 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 -60 0 0 {name=M1 W=32 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -480 -60 0 1 {name=l_M1_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -60 0 1 {name=M2 W=32 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -220 -60 0 0 {name=l_M2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -60 0 1 {name=M3 W=32 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -60 0 0 {name=l_M3_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -60 0 0 {name=M4 W=32 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -60 0 1 {name=l_M4_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 100 0 1 {name=M5 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 100 0 0 {name=l_M5_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M6 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 100 0 1 {name=l_M6_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -500 100 0 0 {name=M7 W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 100 0 1 {name=l_M7_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 1 {name=M8 W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 100 0 0 {name=l_M8_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -220 0 1 {name=MD1 W=23.2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -120 -220 0 0 {name=l_MD1_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -220 0 0 {name=MD2 W=23.2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -220 0 1 {name=l_MD2_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} -680 0 0 0 {name=CCP W=28.3 L=28.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 0 0 0 {name=CCN W=28.3 L=28.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N -800 -320 -480 -320 {lab=vdd}
N -480 -320 -120 -320 {lab=vdd}
N -120 -320 120 -320 {lab=vdd}
N 120 -320 480 -320 {lab=vdd}
N -480 -90 -480 -320 {lab=vdd}
N -120 -250 -120 -320 {lab=vdd}
N 120 -250 120 -320 {lab=vdd}
N 480 -90 480 -320 {lab=vdd}
N -80 -220 0 -220 {lab=vcmc}
N 0 -220 80 -220 {lab=vcmc}
N 0 -220 0 -140 {lab=vcmc}
N -220 -140 -120 -140 {lab=vcmc}
N -120 -140 0 -140 {lab=vcmc}
N 0 -140 120 -140 {lab=vcmc}
N 120 -140 220 -140 {lab=vcmc}
N 220 -140 800 -140 {lab=vcmc}
N -220 -90 -220 -140 {lab=vcmc}
N 220 -90 220 -140 {lab=vcmc}
N -120 -190 -120 -140 {lab=vcmc}
N 120 -190 120 -140 {lab=vcmc}
N -800 -60 -680 -60 {lab=xp}
N -680 -60 -520 -60 {lab=xp}
N -680 -60 -680 -30 {lab=xp}
N 800 -60 680 -60 {lab=xn}
N 680 -60 520 -60 {lab=xn}
N 680 -60 680 -30 {lab=xn}
N -180 -60 0 -60 {lab=vcm}
N 0 -60 180 -60 {lab=vcm}
N 0 -60 0 20 {lab=vcm}
N -480 -30 -480 0 {lab=t1}
N -480 0 -480 70 {lab=t1}
N -220 -30 -220 0 {lab=t1}
N -220 0 -220 70 {lab=t1}
N -480 0 -350 0 {lab=t1}
N -350 0 -220 0 {lab=t1}
C {lab_wire.sym} -350 0 0 0 {name=l_t1 sig_type=std_logic lab=t1}
N 480 -30 480 0 {lab=t2}
N 480 0 480 70 {lab=t2}
N 220 -30 220 0 {lab=t2}
N 220 0 220 70 {lab=t2}
N 480 0 350 0 {lab=t2}
N 350 0 220 0 {lab=t2}
C {lab_wire.sym} 350 0 0 0 {name=l_t2 sig_type=std_logic lab=t2}
N -180 100 0 100 {lab=vbn}
N 0 100 180 100 {lab=vbn}
N 0 100 0 160 {lab=vbn}
N -800 260 -540 260 {lab=vtrk}
N -540 260 540 260 {lab=vtrk}
N -540 260 -540 100 {lab=vtrk}
N -540 100 -520 100 {lab=vtrk}
N 540 260 540 100 {lab=vtrk}
N 540 100 520 100 {lab=vtrk}
N -800 200 -680 200 {lab=vss}
N -680 200 -480 200 {lab=vss}
N -480 200 -220 200 {lab=vss}
N -220 200 220 200 {lab=vss}
N 220 200 480 200 {lab=vss}
N 480 200 680 200 {lab=vss}
N -680 30 -680 200 {lab=vss}
N 680 30 680 200 {lab=vss}
N -480 130 -480 200 {lab=vss}
N -220 130 -220 200 {lab=vss}
N 220 130 220 200 {lab=vss}
N 480 130 480 200 {lab=vss}
T {lvt, W=32 L=1: weak inversion,} -760 -180 0 0 0.2 0.2 {}
T {most gm per uA} -760 -160 0 0 0.2 0.2 {}
T {M1, M3 drains to vdd: only the} 560 -260 0 0 0.2 0.2 {}
T {vcm sides feed the diode} 560 -240 0 0 0.2 0.2 {}
T {MD1 + MD2: 8 (0.5 uA + 1.5 I0) at balance; the loads} -300 -300 0 0 0.2 0.2 {}
T {(W=8.4 L=5.6) copy 0.065 of it. L = 2 keeps vcmc fast} -300 -280 0 0 0.2 0.2 {}
T {M5, M6: 4 uA fixed, W=8 L=8,} -420 320 0 0 0.2 0.2 {}
T {keeps the loop alive at code 0} -420 340 0 0 0.2 0.2 {}
T {M7, M8: 12 I0 from vtrk, W=8 L=4,} 60 320 0 0 0.2 0.2 {}
T {eight times bias_sf MRT} 60 340 0 0 0.2 0.2 {}
T {1.6 pF each: dominant pole, sized for} -800 60 0 0 0.2 0.2 {}
T {loop X at ss_cold, code 31, low MIM; C/2 adds to C1, C2} -800 80 0 0 0.2 0.2 {}
