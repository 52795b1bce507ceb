* trimscan: cutoff at all 32 trim codes at the corner (rows trim_span_down, trim_span_up,
* trim_step, trim_step_mismatch). fc(c) is the -3 dB frequency of v(outp)-v(outn) against its
* gain at 1 kHz.
*   span_down_pct = 100 (1 - fc(0)/fc(16))     span_up_pct = 100 (fc(31)/fc(16) - 1)
*   step_max_pct  = max over c of 100 (fc(c+1) - fc(c)) / fc(16)
* Also prints step_min_pct (a negative one would be a non-monotonic code).
.param code=0
.include ../spice/semlina.spice
.include fixture.inc
vdd vdd 0 {vdd}
xdut inp inn outp outn ibias trim0 trim1 trim2 trim3 trim4 vdd 0 semlina

.control
let fcs = vector(32)
let c = 0
while c < 32
  alter et0 gain = c % 2
  alter et1 gain = floor(c/2) % 2
  alter et2 gain = floor(c/4) % 2
  alter et3 gain = floor(c/8) % 2
  alter et4 gain = floor(c/16) % 2
  ac dec 100 1k 4meg
  let hdb = db(v(outp)-v(outn))
  let lim = hdb[0] - 3.0103
  meas ac fck when hdb=lim
  let fcs[c] = fck
  destroy
  let c = c + 1
end

let fc16 = fcs[16]
let span_down_pct = 100*(1 - fcs[0]/fc16)
let span_up_pct = 100*(fcs[31]/fc16 - 1)
let steps = vector(31)
let c = 0
while c < 31
  let steps[c] = 100*(fcs[c+1] - fcs[c])/fc16
  let c = c + 1
end
let step_max_pct = vecmax(steps)
let step_min_pct = vecmin(steps)
let fc0_khz = fcs[0]/1e3
let fc16_khz = fc16/1e3
let fc31_khz = fcs[31]/1e3
print fc0_khz fc16_khz fc31_khz span_down_pct span_up_pct step_max_pct step_min_pct
.endc
.end
