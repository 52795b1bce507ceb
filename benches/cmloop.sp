* cmloop: phase margin of each common-mode loop (specification row cmfb_pm).
*
* Method: Middlebrook's double injection at the loop-break probe that the macro carries
* between each cmfb_amp output (driver side, vcm?a) and the gates of the loads it drives
* (load side, vcm?): the 0 V sources xdut.vbrkx and xdut.vbrky.
*  1. voltage injection: the probe source gets AC 1; Tv = -v(driver side) / v(load side).
*  2. current injection: 1 A AC into the load-side node, probe source at 0;
*     Ti = -i(driver to load) / i(into load) = i(probe) / (1 - i(probe)),
*     where i(probe) is ngspice's current through the probe (load side to driver side).
*  T = (Tv Ti - 1) / (Tv + Ti + 2) is the loop gain with both loadings kept.
* The phase margin is 180 + phase(T) where |T| = 1; the worse of the two loops is printed.
* The filter is closed, at mid-code 16, inputs at the common mode through 1 kOhm.
.include ../spice/semlina.spice
vdd vdd 0 {vdd}
ib vdd ibias 10u
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 {vdd}
vsp sp 0 0.9
vsn sn 0 0.9
rp sp inp 1k
rn sn inn 1k
cop outp 0 1p
con outn 0 1p
xdut inp inn outp outn ibias trim0 trim1 trim2 trim3 trim4 vdd 0 semlina
iinjx 0 xdut.vcmx dc 0 ac 0
iinjy 0 xdut.vcmy dc 0 ac 0
.control
set units=degrees
op
* loop X
alter v.xdut.vbrkx acmag=1
ac dec 40 10k 1g
let tvx = -v(xdut.vcmxa)/v(xdut.vcmx)
alter v.xdut.vbrkx acmag=0
alter iinjx acmag=1
ac dec 40 10k 1g
let ipx = i(v.xdut.vbrkx)
let tix = ipx/(1-ipx)
alter iinjx acmag=0
* loop Y
alter v.xdut.vbrky acmag=1
ac dec 40 10k 1g
let tvy = -v(xdut.vcmya)/v(xdut.vcmy)
alter v.xdut.vbrky acmag=0
alter iinjy acmag=1
ac dec 40 10k 1g
let ipy = i(v.xdut.vbrky)
let tiy = ipy/(1-ipy)
let tx = (ac1.tvx*ac2.tix - 1)/(ac1.tvx + ac2.tix + 2)
let ty = (ac3.tvy*tiy - 1)/(ac3.tvy + tiy + 2)
let magx = db(tx)
let phx = cph(tx)
let magy = db(ty)
let phy = cph(ty)
let dcx = magx[0]
let dcy = magy[0]
meas ac ugf_x when magx=0
meas ac phu_x find phx when magx=0
meas ac ugf_y when magy=0
meas ac phu_y find phy when magy=0
let pm_x = 180 + phu_x
let pm_y = 180 + phu_y
let pm_deg = min(pm_x, pm_y)
let ugf_x_mhz = ugf_x/1e6
let ugf_y_mhz = ugf_y/1e6
print dcx dcy ugf_x_mhz ugf_y_mhz pm_x pm_y pm_deg
.endc
.end
