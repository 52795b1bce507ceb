* cmfb_amp gain: common mode of xp, xn to vcmc, with the gates that vcmc drives on node X
* xp and xn move together about vcm (0.9 V, ideal); vcmc carries the diode inside the cell
* and the six loads on X (G1, G2 and the damping pair of gm_dual, two each: pfet_01v8_lvt
* W=8.4 L=5.6, drains held at 0.9 V). vbn comes from a bias_sf-like diode at 10 uA, so each
* fixed tail (W=8 L=8) carries 4 uA; vtrk from a MRT-like diode at 1.8 uA (1.5 I0 at tt),
* so each tracking tail (W=8 L=4) carries eight times that.
* cm_gain_db is v(vcmc)/v(cm) at 1 kHz; vcmc_bw_mhz is where it has fallen 3.01 dB, the
* second pole of the macro's common-mode loops.
* Standalone: ngspice -b cmfb_amp_gain.sp in benches/cells (tt, 1.8 V, 27 C).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../../build/netlist/cmfb_amp.spice

vdd vdd 0 {vdd}
vbb vbb 0 {vdd}

* bias
ibias vbb vbn 10u
xmn0 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
itrk vbb vtrk 1.8u
xmrt vtrk vtrk 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common-mode drive
vcm vcm 0 0.9
vin cm vcm dc 0 ac 1
vxp xp cm 0
vxn xn cm 0
xdut xp xn vcm vcmc vbn vtrk vdd 0 cmfb_amp

* loads on vcmc
vld ld 0 0.9
xl1 ld vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8.4 L=5.6 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38
xl2 ld vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8.4 L=5.6 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38
xl3 ld vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8.4 L=5.6 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38
xl4 ld vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8.4 L=5.6 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38
xl5 ld vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8.4 L=5.6 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38
xl6 ld vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8.4 L=5.6 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38

.control
set num_threads=1
op
let vcmc_v = v(vcmc)
print vcmc_v
ac dec 50 1k 1g
let g = mag(v(vcmc))
meas ac g0 find g at=1k
let gn = g/g0
meas ac f3db when gn=0.70795 fall=1
let cm_gain_db = db(g0)
let vcmc_bw_mhz = f3db/1e6
print cm_gain_db vcmc_bw_mhz
.endc
.end
