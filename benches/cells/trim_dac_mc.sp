* trim_dac mismatch: 30 fixed-seed samples at tt_mm, 1.80 V, 27 C (doc/cells/trim_dac.md)
* Every unit is its own instance, so each draws its own threshold; the reference diode's 20
* parallel stacks share one draw of the right size (m), which only scales all codes.
* Per sample all 32 codes are swept; I_DAC is read through a test pfet_01v8_lvt W=96 L=15 on vshp
* at 0.9 V drain-source, which draws its own mismatch like a cell's copy.
* Unit sigma comes from the vshp diode MDP's current, which by KCL at vshp is the units'
* current exactly; the test copy adds its own mismatch, a gain that varies with the code (its
* gm/I does).
* With Iu = (I(31) - I(0))/31 of the sample, the error of weight 2^k in units
* e_k = (I(2^k) - I(0))/Iu - 2^k varies over the samples by 2^k (1 - 2^k/31) sigma_u^2 (its
* mean, a small systematic part, is removed); the five weights are pooled (codes 4, 8 and 16
* are one, two and four segments of 4 units). A second estimate comes from the 15-to-16 carry
* alone (also on MDP): segment 4 on, bits 0 and 1 off, so the step varies by sqrt(7) sigma_u
* units.
* The steps and I(16) are read on the test copy, as a cell's copy sees them.
* Prints: sigma_unit_pct, sigma_unit_carry_pct, step1516_mean_pct, step1516_sigma_pct,
*         step_max_pct and step_min_pct (worst samples; > 0 is monotonic), i16_mean_ua,
*         i16_sigma_pct.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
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

.control
set num_threads=1
setseed 12
let nrun = 30
let s1516 = vector(nrun)
let c1516 = vector(nrun)
let smax = vector(nrun)
let smin = vector(nrun)
let i16s = vector(nrun)
let ek = vector(5*nrun)
let run = 0
while run < nrun
  mc_source
  save i(vt) @m.xdut.xmdp.msky130_fd_pr__pfet_01v8_lvt[id]
  dc vcode 0 31 1
  let idac = i(vt)
  let im = -@m.xdut.xmdp.msky130_fd_pr__pfet_01v8_lvt[id]
  let iu = (im[31] - im[0])/31
  let cm = 100*((im[16] - im[15]) - iu)/iu
  let st = vector(31)
  let c = 0
  while c < 31
    let st[c] = 100*(idac[c+1] - idac[c])/idac[16]
    let c = c + 1
  end
  let k = 0
  let w = 1
  while k < 5
    let ek[5*run + k] = ((im[w] - im[0])/iu - w)/sqrt(w*(1 - w/31))
    let k = k + 1
    let w = 2*w
  end
  let s1516[run] = st[15]
  let c1516[run] = cm
  let smax[run] = vecmax(st)
  let smin[run] = vecmin(st)
  let i16s[run] = idac[16]
  let p1 = st[15]
  let p2 = vecmax(st)
  let p3 = idac[16]*1e6
  echo "sample $&run: step 15-16 $&p1 %, largest step $&p2 %, I(16) $&p3 uA"
  destroy dc1
  let run = run + 1
end
let vsum = 0
let k = 0
while k < 5
  let ev = vector(nrun)
  let r = 0
  while r < nrun
    let ev[r] = ek[5*r + k]
    let r = r + 1
  end
  let vsum = vsum + mean(ev*ev) - mean(ev)^2
  let k = k + 1
end
let sigma_unit_pct = 100*sqrt(vsum/5)
let step1516_mean_pct = mean(s1516)
let step1516_sigma_pct = sqrt(mean(s1516*s1516) - mean(s1516)^2)
let sigma_unit_carry_pct = sqrt(mean(c1516*c1516) - mean(c1516)^2)/sqrt(7)
let step_max_pct = vecmax(smax)
let step_min_pct = vecmin(smin)
let i16_mean_ua = mean(i16s)*1e6
let i16_sigma_pct = 100*sqrt(mean(i16s*i16s) - mean(i16s)^2)/mean(i16s)
print sigma_unit_pct sigma_unit_carry_pct step1516_mean_pct step1516_sigma_pct step_max_pct step_min_pct i16_mean_ua i16_sigma_pct
.endc
.end
