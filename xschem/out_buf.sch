v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out_buf} -600 -720 0 0 0.6 0.6 {}
T {Source-follower output buffer. inp and inn (the Y node pair, about 0.9 V) each drive an nfet_01v8_lvt follower} -600 -660 0 0 0.25 0.25 {}
T {into outp and outn; each output sinks 3 strings of 2 series copies of the bias block's vbn diode (15 uA nominal).} -600 -635 0 0 0.25 0.25 {}
T {Each follower sits in its own isolated p-well (deep n-well on vdd) with body tied to source: gain 0.99, input 40 fF.} -600 -610 0 0 0.25 0.25 {}
T {With the body on vss the same device gives 0.30 V out at ss_cold and 232 fF of input capacitance.} -600 -585 0 0 0.25 0.25 {}
C {iopin.sym} -500 -300 0 1 {name=p1 lab=inp}
C {iopin.sym} -500 400 0 1 {name=p2 lab=inn}
C {iopin.sym} 900 -200 0 0 {name=p3 lab=outp}
C {iopin.sym} 900 500 0 0 {name=p4 lab=outn}
C {iopin.sym} -500 150 0 1 {name=p5 lab=vbn}
C {iopin.sym} -500 -450 0 1 {name=p6 lab=vdd}
C {iopin.sym} -500 80 0 1 {name=p7 lab=vss}
N -180 -330 -180 -450 {lab=vdd}
N -500 -450 700 -450 {lab=vdd}
N -500 -300 -220 -300 {lab=inp}
C {lab_pin.sym} -180 -300 0 0 {name=l1 sig_type=std_logic lab=outp}
N -180 -270 -180 -200 {lab=outp}
N -180 -200 900 -200 {lab=outp}
T {follower W=120 L=1.5 nf=12: W/L 80 keeps it near threshold (Vgs 0.50 V at ss_cold, 13 uA), so outp sits 0.40 V up; L 1.5 and WL 180 um2 for 0.6 mV sigma; W sets 40 fF in, mostly Cgd} -150 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -300 0 0 {name=MFP W=120 L=1.5 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 400 0 0 {name=MFN W=120 L=1.5 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=MSP0 W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MSP1 W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 -130 120 -200 {lab=outp}
N 120 -70 120 -50 {lab=sp0}
N 120 -50 120 -30 {lab=sp0}
C {lab_pin.sym} 120 -50 0 0 {name=l2 sig_type=std_logic lab=sp0}
N 120 30 120 80 {lab=vss}
C {lab_pin.sym} 80 -100 0 1 {name=l3 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 -100 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 0 0 1 {name=l5 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MSP2 W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MSP3 W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 -130 320 -200 {lab=outp}
N 320 -70 320 -50 {lab=sp1}
N 320 -50 320 -30 {lab=sp1}
C {lab_pin.sym} 320 -50 0 0 {name=l7 sig_type=std_logic lab=sp1}
N 320 30 320 80 {lab=vss}
C {lab_pin.sym} 280 -100 0 1 {name=l8 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 -100 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 0 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=MSP4 W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MSP5 W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 520 -130 520 -200 {lab=outp}
N 520 -70 520 -50 {lab=sp2}
N 520 -50 520 -30 {lab=sp2}
C {lab_pin.sym} 520 -50 0 0 {name=l12 sig_type=std_logic lab=sp2}
N 520 30 520 80 {lab=vss}
C {lab_pin.sym} 480 -100 0 1 {name=l13 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 520 -100 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 0 0 1 {name=l15 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 520 0 0 0 {name=l16 sig_type=std_logic lab=vss}
N -500 80 700 80 {lab=vss}
N -500 150 -380 150 {lab=vbn}
C {lab_pin.sym} -380 150 0 0 {name=l17 sig_type=std_logic lab=vbn}
T {sinks: 3 strings of 2 units, each unit the vbn diode's own device (W=5 L=2), so 3/2 x 10 uA is set by count; the stack's 1/f noise gives 28.5 uVrms (single L=2 sinks gave 36)} 100 100 0 0 0.2 0.2 {}
N -180 370 -180 250 {lab=vdd}
N -500 250 700 250 {lab=vdd}
C {lab_pin.sym} -500 250 0 1 {name=l18 sig_type=std_logic lab=vdd}
N -500 400 -220 400 {lab=inn}
C {lab_pin.sym} -180 400 0 0 {name=l19 sig_type=std_logic lab=outn}
N -180 430 -180 500 {lab=outn}
N -180 500 900 500 {lab=outn}
T {follower, as MFP} -150 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 600 0 0 {name=MSN0 W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=MSN1 W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 570 120 500 {lab=outn}
N 120 630 120 650 {lab=sn0}
N 120 650 120 670 {lab=sn0}
C {lab_pin.sym} 120 650 0 0 {name=l20 sig_type=std_logic lab=sn0}
N 120 730 120 780 {lab=vss}
C {lab_pin.sym} 80 600 0 1 {name=l21 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 600 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 700 0 1 {name=l23 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 700 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MSN2 W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MSN3 W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 570 320 500 {lab=outn}
N 320 630 320 650 {lab=sn1}
N 320 650 320 670 {lab=sn1}
C {lab_pin.sym} 320 650 0 0 {name=l25 sig_type=std_logic lab=sn1}
N 320 730 320 780 {lab=vss}
C {lab_pin.sym} 280 600 0 1 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 600 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 700 0 1 {name=l28 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 700 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=MSN4 W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 700 0 0 {name=MSN5 W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 520 570 520 500 {lab=outn}
N 520 630 520 650 {lab=sn2}
N 520 650 520 670 {lab=sn2}
C {lab_pin.sym} 520 650 0 0 {name=l30 sig_type=std_logic lab=sn2}
N 520 730 520 780 {lab=vss}
C {lab_pin.sym} 480 600 0 1 {name=l31 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 520 600 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 700 0 1 {name=l33 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 520 700 0 0 {name=l34 sig_type=std_logic lab=vss}
N 80 780 700 780 {lab=vss}
C {lab_pin.sym} 80 780 0 1 {name=l35 sig_type=std_logic lab=vss}
T {sinks, as outp's} 100 800 0 0 0.2 0.2 {}
