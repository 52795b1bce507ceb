* cmloop: phase margin of each common-mode loop at trim codes 0, 16 and 31 (row cmfb_pm)
*
* Middlebrook's double injection at the 0 V probes of the macro's probed copy, which make
* builds from spice/semlina.spice (tools/probe_macro.py): vprobe_vcm? runs from the loads'
* gates (vcm?) to the cmfb_amp output (vcm?_drv).
*  1. voltage injection: the probe gets AC 1; Tv = -v(driver side) / v(load side).
*  2. current injection: 1 A AC into the load side, probe at 0; with i(probe) the current
*     through it from load to driver side, Ti = i(probe) / (1 - i(probe)).
*  T = (Tv Ti - 1) / (Tv + Ti + 2), the loop gain with both loadings kept.
* The phase margin is 180 + phase(T) where |T| = 1. The trim moves the cells' currents and
* so the loop gain: each loop is measured at codes 0, 16 and 31, with the filter closed and
* its inputs at the common mode. pm_cN is the worse loop at code N, pm_deg the worst of all.
.param code=16
.include ../build/probed/semlina_probed.spice
.include fixture.inc
vdd vdd 0 {vdd}
xdut inp inn outp outn ibias trim0 trim1 trim2 trim3 trim4 vdd 0 semlina_probed
iinjx 0 xdut.vcmx dc 0 ac 0
iinjy 0 xdut.vcmy dc 0 ac 0

.control
set units=degrees
alter vsp acmag=0
alter vsn acmag=0
set worst = 360
foreach code 0 16 31
  let c = $code
  alter et0 gain = c % 2
  alter et1 gain = floor(c/2) % 2
  alter et2 gain = floor(c/4) % 2
  alter et3 gain = floor(c/8) % 2
  alter et4 gain = floor(c/16) % 2

  set codeworst = 360
  foreach side x y
    alter v.xdut.vprobe_vcm$side acmag=1
    ac dec 40 10k 1g
    let tv = -v(xdut.vcm{$side}_drv)/v(xdut.vcm$side)
    set voltplot = $curplot
    alter v.xdut.vprobe_vcm$side acmag=0
    alter iinj$side acmag=1
    ac dec 40 10k 1g
    let ip = i(v.xdut.vprobe_vcm$side)
    let ti = ip/(1 - ip)
    alter iinj$side acmag=0
    let tl = ({$voltplot}.tv*ti - 1)/({$voltplot}.tv + ti + 2)
    let mag = db(tl)
    let ph = cph(tl)
    meas ac ugf when mag=0
    meas ac phu find ph when mag=0
    let pm_{$side}_c$code = 180 + phu
    let ugf_{$side}_c{$code}_mhz = ugf/1e6
    print pm_{$side}_c$code ugf_{$side}_c{$code}_mhz
    let pm = 180 + phu
    if pm < $codeworst
      set codeworst = "$&pm"
    end
  end
  let pm_c$code = $codeworst
  print pm_c$code
  if pm_c$code < $worst
    set worst = "$codeworst"
  end
end

let pm_deg = $worst
print pm_deg
.endc
.end
