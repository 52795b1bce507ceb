* supply: power-up of the common modes (rows cm_settle, out_cm and the project's core_cm).
* VDD ramps 0 to vdd in 10 us; the fixture's 10 uA bias and the trim word (code 16) follow
* it. Inputs sit at 0.9 V through 1 kOhm; each output carries 1 pF.
*   settle_us     time after the ramp's end until the output common mode and both
*                 integrator common modes stay within 10 mV of their values at the end
*   out_cm_v      output common mode at the end (mean over the last microsecond)
*   core_cm_err_mv  the integrator common mode (X or Y, the larger error) against vcm at
*                 the end: a node stuck near a rail passes the first two, not this one
.param code=16
.include ../spice/semlina.spice
.include fixture.inc
vdd vdd 0 pwl(0 0 10u {vdd})
xdut inp inn outp outn ibias trim0 trim1 trim2 trim3 trim4 vdd 0 semlina
* trapezoidal adds no damping, so a loop that rings shows here (doc/notes/cm-ringing.md)
.options method=trap
.control
tran 20n 60u uic
let ocm = (v(outp)+v(outn))/2
let xcm = (v(xdut.xp)+v(xdut.xn))/2
let ycm = (v(xdut.yp)+v(xdut.yn))/2
let vcmv = v(xdut.vcm)
meas tran ocm_end avg ocm from=59u to=60u
meas tran xcm_end avg xcm from=59u to=60u
meas tran ycm_end avg ycm from=59u to=60u
meas tran vcm_end avg vcmv from=59u to=60u
let dev_o = abs(ocm - ocm_end)
let dev_x = abs(xcm - xcm_end)
let dev_y = abs(ycm - ycm_end)
meas tran t_o when dev_o=0.01 cross=last
meas tran t_x when dev_x=0.01 cross=last
meas tran t_y when dev_y=0.01 cross=last
let tlast = t_o
if t_x > tlast
  let tlast = t_x
end
if t_y > tlast
  let tlast = t_y
end
let settle_us = (tlast - 10u)*1e6
if settle_us < 0
  let settle_us = 0
end
let out_cm_v = ocm_end
let ex = (xcm_end - vcm_end)*1e3
let ey = (ycm_end - vcm_end)*1e3
let core_cm_err_mv = ex
if abs(ey) > abs(ex)
  let core_cm_err_mv = ey
end
print settle_us out_cm_v ex ey core_cm_err_mv
.endc
.end
