* bias_sf alone: the DAC reference current into trim_dac's viref diode, and vcm
* ibias takes 10 uA from vdd. viref sinks into a copy of trim_dac's diode MD (three nfet_01v8
* W=0.5 L=16.2 in series, 20 stacks) through a 0 V probe. vshp and vshn come from I_DAC at
* code 16 (58 x 75 nA) in the DAC's diodes MDP and MDN, which only the replica sees.
* idd_ua is the cell's own supply current, the 10 uA and the DAC diodes' currents excluded.
* Standalone: ngspice -b bias_sf_iref.sp in benches/cells (tt, 1.8 V, 27 C).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../../build/netlist/bias_sf.spice
.param idac=4.35u

vdd vdd 0 {vdd}
vaux aux 0 {vdd}

* the bench's bias and the DAC's side of viref, vshp and vshn
ibias aux ibias 10u
vprobe viref vd 0
xmd0 vd vd nd1 0 sky130_fd_pr__nfet_01v8 W=0.5 L=16.2 nf=1 m=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmd1 nd1 vd nd2 0 sky130_fd_pr__nfet_01v8 W=0.5 L=16.2 nf=1 m=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmd2 nd2 vd 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=16.2 nf=1 m=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdp vshp vshp aux aux sky130_fd_pr__pfet_01v8_lvt W=96 L=15 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58
ishp vshp 0 {idac}
xdn vshn vshn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ishn aux vshn {idac}

xdut ibias vcm vbp viref vshp vshn vtrk vdd 0 bias_sf

.control
set num_threads=1
op
let iref_ua = 1e6*i(vprobe)
let vcm_v = v(vcm)
let viref_v = v(viref)
let vbp_v = v(vbp)
let vtrk_v = v(vtrk)
let idd_ua = -1e6*i(vdd)
print iref_ua vcm_v viref_v vbp_v vtrk_v idd_ua
.endc
.end
