* gm_dual alone: G of the G3 pair (outp, outn) at code 16's shifter bias, from a DC sweep
* The cell is biased as the macro biases it at tt: vbp from 4 uA in a pfet_01v8_lvt W=16 L=8
* diode, vshp and vshn from I_DAC = 58 x 75 nA in the trim DAC's own diodes. All four drains
* are held at 0.9 V, outp and outn read the G3 pair's currents, and the loads are off (vcmy
* and vcmx at vdd). G = (I(outp) - I(outn)) / 2 per volt of inp - inn, from +-10 mV of
* inp - inn.
.param idac=4.35u
vdd vdd 0 {vdd}
xdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
ibp vbp 0 4u
xds vshp vshp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=96 L=15 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58
ish vshp 0 {idac}
xdn vshn vshn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
isn vdd vshn {idac}
vcmy vcmy 0 {vdd}
vcmx vcmx 0 {vdd}
vbn vbn 0 0.6
vip inp 0 0.9
bin inn 0 v=1.8-v(inp)
vop outp 0 0.9
von outn 0 0.9
vdp dmp 0 0.9
vdn dmn 0 0.9
x1 inp inn outp outn dmp dmn vshp vshn vcmy vcmx vbn vbp vdd 0 gm_dual
.control
set num_threads=1
dc vip 0.895 0.905 0.005
let id = i(vop) - i(von)
let g_us = 1e6*(id[2] - id[0])/2/0.02
let sym_pct = 100*(id[2] + id[0] - 2*id[1])/(id[2] - id[0])
print g_us sym_pct
.endc
.end
