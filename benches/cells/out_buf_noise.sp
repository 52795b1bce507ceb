* out_buf noise: differential output noise integrated from 1 kHz to 2 MHz (.noise estimate)
* Budget <= 30 uVrms, the buffer's share of the noise row (at most 250 uVrms; doc/cells/out_buf.md).
* Inputs held at the 0.90 V core CM by ideal sources; each output into 1 pF; vbn from the
* reference diode fed 10 uA (its noise is common to both sinks and leaves the differential
* output). Default solver (KLU breaks .noise).
* Corner: edit the three lines below (tt 1.8 27 | ss 1.62 -40 | ss 1.62 125 | ff 1.98 125).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include ../../build/netlist/out_buf.spice

vdd vdd 0 {vdd}
vbb vbb 0 {vdd}
ibias vbb vbn 10u
xd vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vcm cm 0 0.9
vip inp cm dc 0 ac 1
vin inn cm dc 0
xdut inp inn outp outn vbn vdd 0 out_buf
cop outp 0 1p
con outn 0 1p

.control
set num_threads=1
noise v(outp,outn) vip dec 50 1k 2meg
let noise_uvrms = onoise_total*1e6
print noise_uvrms
.endc
.end
