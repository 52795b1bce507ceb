* out_buf dc: output common mode and supply current (doc/cells/out_buf.md)
* Inputs at 0.90 V (the core CM) and at 0.85 / 0.95 V (its +-50 mV range); vbn from the
* bias block's reference diode (nfet_01v8 W=5 L=2) fed 10 uA from its own source, so
* i(vdd) is the cell's current alone; each output loaded by 1 pF (no effect at DC).
* Corner: edit the three lines below (tt 1.8 27 | ss 1.62 -40 | ss 1.62 125 | ff 1.98 125).
* Prints outcm_v (at 0.90 V in), outcm_lo_v (0.85 V), outcm_hi_v (0.95 V), isup_ua (both
* sides), i_side_ua, vbn_v.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include ../../build/netlist/out_buf.spice

vdd vdd 0 {vdd}
vbb vbb 0 {vdd}
ibias vbb vbn 10u
xd vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vcm cm 0 0.9
vip inp cm 0
vin inn cm 0
xdut inp inn outp outn vbn vdd 0 out_buf
cop outp 0 1p
con outn 0 1p

.control
set num_threads=1
dc vcm 0.85 0.95 0.05
let vo = (v(outp) + v(outn))/2
let isup = -i(vdd)
meas dc outcm_lo_v find vo at=0.85
meas dc outcm_v find vo at=0.9
meas dc outcm_hi_v find vo at=0.95
meas dc isup_a find isup at=0.9
meas dc vbn_v find v(vbn) at=0.9
let isup_ua = isup_a*1e6
let i_side_ua = isup_a*0.5e6
print isup_ua i_side_ua
.endc
.end
