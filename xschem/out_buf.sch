v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drafted with tools/sch_draft.py (every pin carries a net label); this schematic is the cell's source and is edited in place.} 0 -1000 0 0 0.3 0.3 {}
T {out_buf} 0 -350 0 0 0.6 0.6 {}
T {out_buf: source-follower output buffer (architecture Section 4). inp/inn each drive an nfet_01v8_lvt follower (drain on vdd) into outp/outn; each output sinks 13 uA (15 uA nominal) into vss. Outputs sit 0.50 V (ss, -40 C) to 0.34 V (ff, 125 C) below the inputs.} 0 -310 0 0 0.3 0.3 {}
T {Ports: inp inn (the Y node pair, 0.9 V core CM), outp outn (to the pins; the 1 pF loads are outside the cell), vbn (gate of the bias block's nfet_01v8 W=5 L=2 reference diode at 10 uA), vdd, vss.} 0 -280 0 0 0.3 0.3 {}
T {Differences from the plan: (1) body tied to source: each follower sits in its own isolated p-well in deep n-well (DNW on vdd). With the body on vss the same device gives 0.34 V out at 0.90 V in and 0.30 V at 0.85 V in (ss, 1.62 V, -40 C), gain 0.85 and 232 fF input capacitance (limit 50 fF).} 0 -250 0 0 0.3 0.3 {}
T {(2) each sink is 3 strings of 2 series units, each unit the reference diode's own device (nfet_01v8 W=5 L=2): 3/2 x 10 uA = 15 uA nominal, 13.1 to 13.4 uA measured. Single L=2 sinks (3 x W=2.5) gave 36 uVrms differential at ss, 125 C (budget 30) from their 1/f noise; the stack gives 28.5 uVrms.} 0 -220 0 0 0.3 0.3 {}
T {Gain is 0.99, not the plan's 0.85: the Y node pair swings 202 mVppd for 200 mVppd at the pins. Figures and decks: docs/cells/out_buf.md, benches/cells/out_buf_*.sp.} 0 -190 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=inp}
C {iopin.sym} -300 40 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 80 0 0 {name=p3 lab=outp}
C {iopin.sym} -300 120 0 0 {name=p4 lab=outn}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vbn}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MFP W=120 L=1.5 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MFP_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 1 {name=l_MFP_G sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l_MFP_S sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 0 0 0 {name=l_MFP_B sig_type=std_logic lab=outp}
T {follower: W/L 80 runs it near threshold (Vgs 0.50 V at ss, -40 C, 13 uA) for 0.40 V out; L 1.5 for offset (WL 180 um2, 0.6 mV sigma with the sinks); W 120 keeps Cin at 40 fF, mostly Cgd} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MFN W=120 L=1.5 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l_MFN_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 1 {name=l_MFN_G sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 30 0 0 {name=l_MFN_S sig_type=std_logic lab=outn}
C {lab_pin.sym} 620 0 0 0 {name=l_MFN_B sig_type=std_logic lab=outn}
T {follower, as MFP; body on its own source in its own p-well} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MSP0 W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l_MSP0_D sig_type=std_logic lab=outp}
C {lab_pin.sym} 1180 0 0 1 {name=l_MSP0_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 30 0 0 {name=l_MSP0_S sig_type=std_logic lab=sp0}
C {lab_pin.sym} 1220 0 0 0 {name=l_MSP0_B sig_type=std_logic lab=vss}
T {sink string 0 top: the reference diode's own device, so the mirror ratio is set by count} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MSP1 W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l_MSP1_D sig_type=std_logic lab=sp0}
C {lab_pin.sym} 1780 0 0 1 {name=l_MSP1_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1820 30 0 0 {name=l_MSP1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l_MSP1_B sig_type=std_logic lab=vss}
T {sink string 0 bottom: 2 in series make an L=4 string at 5 uA: the sinks' 1/f power at the output falls about 5x at the same current and headroom} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MSP2 W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l_MSP2_D sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 300 0 1 {name=l_MSP2_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 330 0 0 {name=l_MSP2_S sig_type=std_logic lab=sp1}
C {lab_pin.sym} 20 300 0 0 {name=l_MSP2_B sig_type=std_logic lab=vss}
T {sink string 1 top} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MSP3 W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l_MSP3_D sig_type=std_logic lab=sp1}
C {lab_pin.sym} 580 300 0 1 {name=l_MSP3_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 330 0 0 {name=l_MSP3_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l_MSP3_B sig_type=std_logic lab=vss}
T {sink string 1 bottom} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MSP4 W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l_MSP4_D sig_type=std_logic lab=outp}
C {lab_pin.sym} 1180 300 0 1 {name=l_MSP4_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 330 0 0 {name=l_MSP4_S sig_type=std_logic lab=sp2}
C {lab_pin.sym} 1220 300 0 0 {name=l_MSP4_B sig_type=std_logic lab=vss}
T {sink string 2 top: 3 strings x 5 uA = 15 uA nominal} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MSP5 W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l_MSP5_D sig_type=std_logic lab=sp2}
C {lab_pin.sym} 1780 300 0 1 {name=l_MSP5_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1820 330 0 0 {name=l_MSP5_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l_MSP5_B sig_type=std_logic lab=vss}
T {sink string 2 bottom} 1840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MSN0 W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l_MSN0_D sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 600 0 1 {name=l_MSN0_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 630 0 0 {name=l_MSN0_S sig_type=std_logic lab=sn0}
C {lab_pin.sym} 20 600 0 0 {name=l_MSN0_B sig_type=std_logic lab=vss}
T {sink string 0 top (outn side, as outp)} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MSN1 W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l_MSN1_D sig_type=std_logic lab=sn0}
C {lab_pin.sym} 580 600 0 1 {name=l_MSN1_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 630 0 0 {name=l_MSN1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l_MSN1_B sig_type=std_logic lab=vss}
T {sink string 0 bottom} 640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MSN2 W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l_MSN2_D sig_type=std_logic lab=outn}
C {lab_pin.sym} 1180 600 0 1 {name=l_MSN2_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 630 0 0 {name=l_MSN2_S sig_type=std_logic lab=sn1}
C {lab_pin.sym} 1220 600 0 0 {name=l_MSN2_B sig_type=std_logic lab=vss}
T {sink string 1 top} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MSN3 W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l_MSN3_D sig_type=std_logic lab=sn1}
C {lab_pin.sym} 1780 600 0 1 {name=l_MSN3_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1820 630 0 0 {name=l_MSN3_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l_MSN3_B sig_type=std_logic lab=vss}
T {sink string 1 bottom} 1840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MSN4 W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l_MSN4_D sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 900 0 1 {name=l_MSN4_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 930 0 0 {name=l_MSN4_S sig_type=std_logic lab=sn2}
C {lab_pin.sym} 20 900 0 0 {name=l_MSN4_B sig_type=std_logic lab=vss}
T {sink string 2 top} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MSN5 W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l_MSN5_D sig_type=std_logic lab=sn2}
C {lab_pin.sym} 580 900 0 1 {name=l_MSN5_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 930 0 0 {name=l_MSN5_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=l_MSN5_B sig_type=std_logic lab=vss}
T {sink string 2 bottom} 640 940 0 0 0.2 0.2 {}
