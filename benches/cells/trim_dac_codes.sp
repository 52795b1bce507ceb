* trim_dac codes: I_DAC at all 32 codes at one corner (doc/cells/trim_dac.md)
* Corner: the three lines after this header, tt (tt, 1.80 V, 27 C) as written. The others
* are the same deck with those lines rewritten, from benches/cells:
*   ss_cold  sed -e 's/ tt$/ ss/' -e 's/^.param vdd=1.8$/.param vdd=1.62/' -e 's/^.temp 27$/.temp -40/'
*   ss_hot   sed -e 's/ tt$/ ss/' -e 's/^.param vdd=1.8$/.param vdd=1.62/' -e 's/^.temp 27$/.temp 125/'
*   ff_hot   sed -e 's/ tt$/ ff/' -e 's/^.param vdd=1.8$/.param vdd=1.98/' -e 's/^.temp 27$/.temp 125/'
* piped to ngspice, e.g. sed ... trim_dac_codes.sp | ngspice -b (includes resolve from
* benches/cells, so run it there).
* I_DAC is read through a test pfet_01v8_lvt W=96 L=15 on vshp at 0.9 V drain-source (vt), the way
* the cells copy it; eight more such copies on vshp at 1.0 V and eight nfet_01v8 W=1 L=8 sinks
* on vshn at 0.8 V drain stand for the four transconductors' copies (their supply is vl, not
* the cell's). The 2.0 uA reference is an ideal source from vl, so i(vdd) is the cell alone.
* The trim word comes from one swept voltage, decoded bit by bit (0 V or VDD).
* Prints: i0_ua i16_ua i31_ua span_down_pct span_up_pct step_max_pct step_min_pct
*         copy16 (vshn sink / I_DAC at code 16), copy_min, copy_max (over all codes),
*         isup16_ua (cell supply current at code 16), vshp, vshn and vx (the vshn loop's
*         summing node) at codes 0 and 31.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include ../../build/netlist/trim_dac.spice

vdd vdd 0 {vdd}
vl vl 0 {vdd}
iref vl viref 2u
vcode code 0 0
b0 trim0 0 V = {vdd}*(floor(v(code)+0.25) - 2*floor((v(code)+0.25)/2))
b1 trim1 0 V = {vdd}*(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4))
b2 trim2 0 V = {vdd}*(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8))
b3 trim3 0 V = {vdd}*(floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16))
b4 trim4 0 V = {vdd}*(floor((v(code)+0.25)/16) - 2*floor((v(code)+0.25)/32))
xdut trim0 trim1 trim2 trim3 trim4 viref vshp vshn vdd 0 trim_dac
xt dt vshp vl vl sky130_fd_pr__pfet_01v8_lvt W=96 L=15 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58
vt dt 0 {vdd-0.9}
xlp dl vshp vl vl sky130_fd_pr__pfet_01v8_lvt W=96 L=15 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58 m=8
vlp dl 0 {vdd-1.0}
xln dn vshn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
vln dn 0 0.8

.control
set num_threads=1
dc vcode 0 31 1
let idac_ua = i(vt)*1e6
let isn_ua = -i(vln)/8*1e6
let isup_ua = -i(vdd)*1e6
let vshp_v = v(vshp)
let vsn_v = v(vshn)
let vx_v = v(xdut.vx)
print idac_ua isn_ua isup_ua vshp_v vsn_v vx_v
let i16 = idac_ua[16]
let steps = vector(31)
let c = 0
while c < 31
  let steps[c] = 100*(idac_ua[c+1] - idac_ua[c])/i16
  let c = c + 1
end
let i0_ua = idac_ua[0]
let i16_ua = i16
let i31_ua = idac_ua[31]
let span_down_pct = 100*(1 - idac_ua[0]/i16)
let span_up_pct = 100*(idac_ua[31]/i16 - 1)
let step_max_pct = vecmax(steps)
let step_min_pct = vecmin(steps)
let ratio = isn_ua/idac_ua
let copy16 = ratio[16]
let copy_min = vecmin(ratio)
let copy_max = vecmax(ratio)
let isup16_ua = isup_ua[16]
let vshp0_v = vshp_v[0]
let vshp31_v = vshp_v[31]
let vshn0_v = vsn_v[0]
let vshn31_v = vsn_v[31]
let vx0_v = vx_v[0]
let vx31_v = vx_v[31]
print i0_ua i16_ua i31_ua span_down_pct span_up_pct step_max_pct step_min_pct
print copy16 copy_min copy_max isup16_ua vshp0_v vshp31_v vshn0_v vshn31_v vx0_v vx31_v
.endc
.end
