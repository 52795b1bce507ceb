v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1300 -200 0 1 {name=p1 lab=inp}
C {iopin.sym} 1300 -200 0 0 {name=p2 lab=inn}
C {iopin.sym} 80 0 0 1 {name=p3 lab=outp}
C {iopin.sym} -80 0 0 0 {name=p4 lab=outn}
C {iopin.sym} -1300 760 0 1 {name=p5 lab=vshp}
C {iopin.sym} -1300 800 0 1 {name=p6 lab=vshn}
C {iopin.sym} -1300 840 0 1 {name=p7 lab=vcmc}
C {iopin.sym} -1300 880 0 1 {name=p8 lab=vbn}
C {iopin.sym} -1300 920 0 1 {name=p9 lab=vbp}
C {iopin.sym} -1300 -640 0 1 {name=p10 lab=vdd}
C {iopin.sym} -1300 620 0 1 {name=p11 lab=vss}
N -1300 760 -1240 760 {lab=vshp}
C {lab_pin.sym} -1240 760 0 0 {name=l18 sig_type=std_logic lab=vshp}
N -1300 800 -1240 800 {lab=vshn}
C {lab_pin.sym} -1240 800 0 0 {name=l20 sig_type=std_logic lab=vshn}
N -1300 840 -1240 840 {lab=vcmc}
C {lab_pin.sym} -1240 840 0 0 {name=l22 sig_type=std_logic lab=vcmc}
N -1300 880 -1240 880 {lab=vbn}
C {lab_pin.sym} -1240 880 0 0 {name=l24 sig_type=std_logic lab=vbn}
N -1300 920 -1240 920 {lab=vbp}
C {lab_pin.sym} -1240 920 0 0 {name=l26 sig_type=std_logic lab=vbp}
N -1300 -640 1300 -640 {lab=vdd}
N -1300 620 1300 620 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1160 -480 0 0 {name=MPA W=32 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1160 -200 0 0 {name=MA1 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1040 -200 0 0 {name=MA2 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -880 100 0 0 {name=MFA W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -480 0 0 {name=MF1 W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -700 100 0 0 {name=MD1 W=14 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -560 420 0 0 {name=MS1N W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -460 -480 0 0 {name=MS1P W=96 L=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} -440 -300 0 0 {name=R1A L=61 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -240 250 0 0 {name=ME1 W=1.2 L=6 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -240 -200 0 0 {name=ML2 W=8.4 L=5.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -1140 -510 -1140 -640 {lab=vdd}
N -680 -510 -680 -640 {lab=vdd}
N -440 -510 -440 -640 {lab=vdd}
N -220 -230 -220 -640 {lab=vdd}
N -860 130 -860 620 {lab=vss}
N -540 450 -540 620 {lab=vss}
C {lab_pin.sym} -1140 -480 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -680 -480 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -440 -480 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 -200 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1140 -200 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1020 -200 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} -860 100 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} -680 100 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} -540 420 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 250 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} -460 -300 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1180 -480 0 1 {name=l57 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -720 -480 0 1 {name=l58 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -480 -480 0 1 {name=l59 sig_type=std_logic lab=vshp}
C {lab_pin.sym} -580 420 0 1 {name=l60 sig_type=std_logic lab=vshn}
C {lab_pin.sym} -260 -200 0 1 {name=l61 sig_type=std_logic lab=vcmc}
N -1300 -200 -1180 -200 {lab=inp}
N -1240 -200 -1240 -100 {lab=inp}
N -1240 -100 -1060 -100 {lab=inp}
N -1060 -100 -1060 -200 {lab=inp}
N -1140 -450 -1140 -230 {lab=fa}
N -1140 -260 -900 -260 {lab=fa}
N -900 -260 -900 100 {lab=fa}
N -1020 -260 -1020 -230 {lab=fa}
N -1140 -170 -1140 -140 {lab=sa}
N -1140 -140 -800 -140 {lab=sa}
N -800 -140 -800 160 {lab=sa}
N -800 160 -680 160 {lab=sa}
N -680 160 -680 130 {lab=sa}
N -1020 -170 -1020 -140 {lab=sa}
N -860 70 -800 70 {lab=sa}
N -680 -450 -680 70 {lab=h1}
N -720 100 -720 40 {lab=h1}
N -720 40 -680 40 {lab=h1}
N -440 -270 -440 -100 {lab=h1}
N -440 -100 -680 -100 {lab=h1}
N -540 390 -540 -100 {lab=h1}
N -440 -450 -440 -330 {lab=g1}
N -440 -380 -320 -380 {lab=g1}
N -320 -380 -320 250 {lab=g1}
N -320 250 -260 250 {lab=g1}
C {lab_pin.sym} -900 -260 0 1 {name=l87 sig_type=std_logic lab=fa}
C {lab_pin.sym} -800 -140 0 1 {name=l88 sig_type=std_logic lab=sa}
C {lab_pin.sym} -680 -100 0 1 {name=l89 sig_type=std_logic lab=h1}
C {lab_pin.sym} -320 -380 0 1 {name=l90 sig_type=std_logic lab=g1}
N -220 -170 -220 220 {lab=outn}
N -220 0 -80 0 {lab=outn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 -480 0 1 {name=MPB W=32 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 -200 0 1 {name=MB1 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -200 0 1 {name=MB2 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 100 0 1 {name=MFB W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -480 0 1 {name=MF2 W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 1 {name=MD2 W=14 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 420 0 1 {name=MS2N W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -480 0 1 {name=MS2P W=96 L=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 440 -300 0 1 {name=R2A L=61 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 240 250 0 1 {name=ME2 W=1.2 L=6 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -200 0 1 {name=ML1 W=8.4 L=5.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1140 -510 1140 -640 {lab=vdd}
N 680 -510 680 -640 {lab=vdd}
N 440 -510 440 -640 {lab=vdd}
N 220 -230 220 -640 {lab=vdd}
N 860 130 860 620 {lab=vss}
N 540 450 540 620 {lab=vss}
C {lab_pin.sym} 1140 -480 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -480 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -480 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -200 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 -200 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -200 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 100 0 1 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 100 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 420 0 1 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 250 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 -300 0 0 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 -480 0 0 {name=l121 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 -480 0 0 {name=l122 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 480 -480 0 0 {name=l123 sig_type=std_logic lab=vshp}
C {lab_pin.sym} 580 420 0 0 {name=l124 sig_type=std_logic lab=vshn}
C {lab_pin.sym} 260 -200 0 0 {name=l125 sig_type=std_logic lab=vcmc}
N 1300 -200 1180 -200 {lab=inn}
N 1240 -200 1240 -100 {lab=inn}
N 1240 -100 1060 -100 {lab=inn}
N 1060 -100 1060 -200 {lab=inn}
N 1140 -450 1140 -230 {lab=fb}
N 1140 -260 900 -260 {lab=fb}
N 900 -260 900 100 {lab=fb}
N 1020 -260 1020 -230 {lab=fb}
N 1140 -170 1140 -140 {lab=sb}
N 1140 -140 800 -140 {lab=sb}
N 800 -140 800 160 {lab=sb}
N 800 160 680 160 {lab=sb}
N 680 160 680 130 {lab=sb}
N 1020 -170 1020 -140 {lab=sb}
N 860 70 800 70 {lab=sb}
N 680 -450 680 70 {lab=h2}
N 720 100 720 40 {lab=h2}
N 720 40 680 40 {lab=h2}
N 440 -270 440 -100 {lab=h2}
N 440 -100 680 -100 {lab=h2}
N 540 390 540 -100 {lab=h2}
N 440 -450 440 -330 {lab=g2}
N 440 -380 320 -380 {lab=g2}
N 320 -380 320 250 {lab=g2}
N 320 250 260 250 {lab=g2}
C {lab_pin.sym} 900 -260 0 0 {name=l151 sig_type=std_logic lab=fb}
C {lab_pin.sym} 800 -140 0 0 {name=l152 sig_type=std_logic lab=sb}
C {lab_pin.sym} 680 -100 0 0 {name=l153 sig_type=std_logic lab=h2}
C {lab_pin.sym} 320 -380 0 0 {name=l154 sig_type=std_logic lab=g2}
N 220 -170 220 220 {lab=outp}
N 220 0 80 0 {lab=outp}
N -800 160 -800 320 {lab=sa}
N -800 320 220 320 {lab=sa}
N 220 320 220 280 {lab=sa}
N -680 160 -680 320 {lab=sa}
N 800 160 800 340 {lab=sb}
N 800 340 -220 340 {lab=sb}
N -220 340 -220 280 {lab=sb}
N 680 160 680 340 {lab=sb}
C {sky130_fd_pr/res_high_po_0p35.sym} -380 -300 0 0 {name=R1B L=61 model=res_high_po_0p35 spiceprefix=X mult=1}
N -380 -330 -380 -380 {lab=g1}
N -380 -270 -380 -240 {lab=h1}
N -380 -240 -440 -240 {lab=h1}
C {lab_pin.sym} -400 -300 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 380 -300 0 1 {name=R2B L=61 model=res_high_po_0p35 spiceprefix=X mult=1}
N 380 -330 380 -380 {lab=g2}
N 380 -270 380 -240 {lab=h2}
N 380 -240 440 -240 {lab=h2}
C {lab_pin.sym} 400 -300 0 0 {name=l201 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -960 -40 0 0 {name=CFA W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N -960 -70 -960 -120 {lab=fa}
N -960 -120 -900 -120 {lab=fa}
C {lab_pin.sym} -960 -10 0 0 {name=l202 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -40 0 1 {name=CFB W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 960 -70 960 -120 {lab=fb}
N 960 -120 900 -120 {lab=fb}
C {lab_pin.sym} 960 -10 0 1 {name=l203 sig_type=std_logic lab=vss}
T {gm_obccp: offset-biased cross-coupled pair transconductor} -1300 -1000 0 0 0.5 0.5 {}
T {Each input drives a flipped voltage follower: MA1 and MA2 (both on inp) put sa one Vgs under inp, MB1 and MB2 (on inn) put sb under inn.} -1300 -940 0 0 0.25 0.25 {}
T {MFA and MFB take every other current landing on sa and sb (the controlled pair, the shifter diode), so the followers keep It = 8 uA.} -1300 -910 0 0 0.25 0.25 {}
T {A level shifter lifts each side: MS1P sources I_DAC into R1 (R1A, R1B), MS1N sinks it below, MD1 carries the fixed I_f, so g1 = sa + Vgs(MD1) + R1 I_DAC.} -1300 -880 0 0 0.25 0.25 {}
T {ME1 has its gate on g1 and its source on sb, ME2 its gate on g2 and its source on sa: each sees Vb + or - the input, and their drains} -1300 -850 0 0 0.25 0.25 {}
T {drive the integrating nodes directly. G = (I(outp) - I(outn)) / 2 per volt of inp - inn, set by Vb = R I_DAC (the trim).} -1300 -820 0 0 0.25 0.25 {}
T {The PMOS loads ML1 and ML2 take their gate from the CMFB (vcmc). The shifter bias takes two ports, vshp and vshn (trim_dac).} -1300 -790 0 0 0.25 0.25 {}
T {It = 8 uA into the inp follower; L=8 holds it over the supply (DR-8)} -1400 -560 0 0 0.2 0.2 {}
T {inp follower, two halves of W=16 L=2 at 4 uA each: area for offset; W=16 L=4 rings the FVF loop} -1500 -290 0 0 0.2 0.2 {}
T {200 fF MIM: damps the fa loop} -1120 40 0 0 0.2 0.2 {}
T {FVF feedback: sinks It + I0 + I_f} -1000 160 0 0 0.2 0.2 {}
T {I_f about 1.3 uA for MD1; W=8 L=16 for matching} -800 -560 0 0 0.2 0.2 {}
T {shifter diode, nfet_01v8 as ME: its Vgs at I_f sits near ME's extrapolated threshold} -880 200 0 0 0.2 0.2 {}
T {sinks I_DAC below R1, copy of the DAC's vshn diode; long and narrow for noise} -760 480 0 0 0.2 0.2 {}
T {I_DAC into R1, 1:1 copy of the DAC's vshp diode; W/L 6.4 stays saturated at code 31, ss_cold, input at 1.06 V} -560 -580 0 0 0.2 0.2 {}
T {R1A || R1B, L=61 each: 33 kOhm, R I_DAC = 0.13 V at code 16; area for matching} -420 -330 0 0 0.2 0.2 {}
T {controlled pair nfet_01v8, two W=1.2 L=6 units as drawn (interdigitated): lower mismatch than lvt; more area puts the g1 pole under 10 MHz} -700 500 0 0 0.2 0.2 {}
T {load on outn, W=8.4 L=5.6: W/L 1.5 for headroom at ss_cold, code 31; eight times the old area for offset, with cmfb_amp scaled to keep vcmc's pole} -200 -300 0 0 0.2 0.2 {}
T {right half: the mirror image (MPB, MB1, MB2, MFB, MF2, MD2, MS2N, MS2P, R2A, R2B, CFB, ME2, ML1)} 300 500 0 0 0.2 0.2 {}
