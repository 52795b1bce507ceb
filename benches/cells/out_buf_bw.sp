* out_buf bandwidth: differential gain, -3 dB bandwidth into 1 pF and input capacitance
* signoff/out_buf.toml sets the corner (the deck keeps no .temp of its own). Each input swings 0.5 V ac in antiphase about 0.90 V, vbn comes from the W=5 L=2
* reference diode at 10 uA, and each output drives 1 pF. gain is |v(outp,outn)| over
* |v(inp,inn)| at 1 kHz, f3db_mhz where that has fallen 3.01 dB, and cin_ff is Im(I)/(w V)
* of the inp source at 1 MHz.
* Standalone: ngspice -b out_buf_bw.sp in benches/cells (tt, 1.8 V, 27 C).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../../build/netlist/out_buf.spice

vdd vdd 0 {vdd}
vbb vbb 0 {vdd}
ibias vbb vbn 10u
xd vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vcm cm 0 0.9
vip inp cm dc 0 ac 0.5
vin inn cm dc 0 ac 0.5 180
xdut inp inn outp outn vbn vdd 0 out_buf
cop outp 0 1p
con outn 0 1p

.control
set num_threads=1
ac dec 50 1k 1g
let g = mag(v(outp) - v(outn))
meas ac gain find g at=1k
let gn = g/gain
meas ac f3db when gn=0.70795 fall=1
let cin = imag(-i(vip))/(2*pi*frequency*0.5)
meas ac cin_f find cin at=1meg
let f3db_mhz = f3db/1e6
let cin_ff = cin_f*1e15
print f3db_mhz cin_ff
.endc
.end
