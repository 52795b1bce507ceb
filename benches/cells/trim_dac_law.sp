* trim_dac alone: the trim law at all 32 codes from an ideal 2.0 uA into viref (signoff/trim_dac.toml)
* The signoff deck of trim_dac_codes.sp: the same test devices, read the same way, with no
* .lib, .temp or .include (signoff supplies the corner and the cell, extracted or not).
* I_DAC is read through a test copy of vshp at 0.9 V drain-source drawn as the cells draw their
* vshp sources (gm_obccp, gm_dual: two pfet_01v8_lvt W=48 L=15, as the cell draws MDP); eight
* more such copies on vshp at 1.0 V and eight nfet_01v8 W=1 L=8 sinks on vshn at 0.8 V drain
* stand for the four transconductors' copies (their supply is vl, not the cell's). On the
* schematic, whose MDP is one W=96 device, this copy reads 0.0 to 0.25 % low. The 2.0 uA reference is an ideal source from vl, so i(vdd) is the cell alone.
* The trim word comes from one swept voltage, decoded bit by bit (0 V or VDD).
* Prints: i0_ua i16_ua i31_ua span_down_pct span_up_pct step_max_pct step_min_pct
*         copy16 (vshn sink / I_DAC at code 16), isup16_ua (the cell's supply current at
*         code 16), vshp16_v, vshn16_v.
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
xt1 dt vshp vl vl sky130_fd_pr__pfet_01v8_lvt W=48 L=15 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xt2 dt vshp vl vl sky130_fd_pr__pfet_01v8_lvt W=48 L=15 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
vt dt 0 {vdd-0.9}
xlp dl vshp vl vl sky130_fd_pr__pfet_01v8_lvt W=48 L=15 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 m=16
vlp dl 0 {vdd-1.0}
xln dn vshn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
vln dn 0 0.8

.control
set num_threads=1
dc vcode 0 31 1
let idac_ua = i(vt)*1e6
let isn_ua = -i(vln)/8*1e6
let isup_ua = -i(vdd)*1e6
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
let isup16_ua = isup_ua[16]
let vsp = v(vshp)
let vsn = v(vshn)
let vshp16_v = vsp[16]
let vshn16_v = vsn[16]
print i0_ua i16_ua i31_ua span_down_pct span_up_pct step_max_pct step_min_pct
print copy16 isup16_ua vshp16_v vshn16_v
.endc
.end
