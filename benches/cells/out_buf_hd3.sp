* out_buf hd3: third harmonic at 50 mV peak per side, 100 kHz, differential, 1 pF each
* Budget <= -58 dBc, the buffer's share of the hd3 row (at most -40 dBc; doc/cells/out_buf.md).
* Ideal antiphase sines about the 0.90 V core CM. Transient with a 2 ns step (also the largest
* step the simulator takes), tight tolerances, 20 us of settling, then exactly 4 periods
* (40 us, 20000 points after linearising) read by a rectangular DFT at f, 2f and 3f.
* The same run carries a linear reference (ideal gain 0.99 into 1 kOhm and 1 pF) whose HD3
* is printed as floor_dbc: the simulator's own error, to sit >= 20 dB below hd3_dbc.
* Corner: edit the three lines below (tt 1.8 27 | ss 1.62 -40 | ss 1.62 125 | ff 1.98 125).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include ../../build/netlist/out_buf.spice
.options reltol=1e-5 abstol=1e-15 vntol=1e-9 method=gear

vdd vdd 0 {vdd}
vbb vbb 0 {vdd}
ibias vbb vbn 10u
xd vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vcm cm 0 0.9
vip inp cm dc 0 sin(0 50m 100k)
vin inn cm dc 0 sin(0 -50m 100k)
xdut inp inn outp outn vbn vdd 0 out_buf
cop outp 0 1p
con outn 0 1p
* linear reference
eref refp 0 inp inn 0.99
rref refp refo 1k
cref refo 0 1p

.control
set num_threads=1
tran 2n 60u 20u
linearize v(outp) v(outn) v(refo)
let n = length(time) - 1
let tt = time[0,n-1]
let x = v(outp)[0,n-1] - v(outn)[0,n-1]
let xr = v(refo)[0,n-1]
let w = 2*pi*100e3
let a1 = 2*sqrt(mean(x*cos(w*tt))^2 + mean(x*sin(w*tt))^2)
let a2 = 2*sqrt(mean(x*cos(2*w*tt))^2 + mean(x*sin(2*w*tt))^2)
let a3 = 2*sqrt(mean(x*cos(3*w*tt))^2 + mean(x*sin(3*w*tt))^2)
let r1 = 2*sqrt(mean(xr*cos(w*tt))^2 + mean(xr*sin(w*tt))^2)
let r3 = 2*sqrt(mean(xr*cos(3*w*tt))^2 + mean(xr*sin(3*w*tt))^2)
let hd3_dbc = 20*log10(a3/a1)
let hd2_dbc = 20*log10(a2/a1)
let floor_dbc = 20*log10(r3/r1)
let out_mvpk = a1*1e3
let gain_ls = a1/0.1
let npts = n
print npts out_mvpk gain_ls hd3_dbc hd2_dbc floor_dbc
.endc
.end
