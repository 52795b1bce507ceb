* trim_dac supply: I_DAC at code 16 for VDD 1.62, 1.80 and 1.98 V (doc/cells/trim_dac.md)
* Corner: tt, 27 C (edit the .lib and .temp lines for another; the doc names the edit).
* I_DAC is read through a test pfet_01v8_lvt W=96 L=15 on vshp at 0.9 V drain-source below VDD,
* the vshn copy through one nfet_01v8 W=1 L=8 sink at 0.8 V drain (of eight). The 2.0 uA
* reference is ideal; the loads and the test devices take the swept supply through vl, the
* cell through vsc (isup_ua is the cell's supply current alone).
* Prints: i162_ua i180_ua i198_ua dsup_pct = 100 (I(1.98) / I(1.62) - 1), the same for the
*         vshn copy (dsup_n_pct), and isup_ua at each supply.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../build/netlist/trim_dac.spice

vdd vdd 0 1.8
vl vl vdd 0
vsc vdd vddc 0
iref vl viref 2u
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 vdd 0
xdut trim0 trim1 trim2 trim3 trim4 viref vshp vshn vddc 0 trim_dac
xt dt vshp vl vl sky130_fd_pr__pfet_01v8_lvt W=96 L=15 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58
vt dt vl -0.9
xlp dl vshp vl vl sky130_fd_pr__pfet_01v8_lvt W=96 L=15 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58 m=8
vlp dl vl -1.0
xln dn vshn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
vln dn 0 0.8

.control
set num_threads=1
dc vdd 1.62 1.98 0.18
let idac_ua = i(vt)*1e6
let isn_ua = -i(vln)/8*1e6
let isup_ua = i(vsc)*1e6
print idac_ua isn_ua isup_ua
let i162_ua = idac_ua[0]
let i180_ua = idac_ua[1]
let i198_ua = idac_ua[2]
let dsup_pct = 100*(idac_ua[2]/idac_ua[0] - 1)
let dsup_n_pct = 100*(isn_ua[2]/isn_ua[0] - 1)
print i162_ua i180_ua i198_ua dsup_pct dsup_n_pct
.endc
.end
