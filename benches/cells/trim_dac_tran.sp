* trim_dac transient, tt, 1.80 V, 27 C: start-up from a supply ramp and code steps
* (doc/cells/trim_dac.md). VDD ramps 0 to 1.8 V in 10 us with the 2.0 uA reference and
* the trim word following it (code 15 at start-up). Then, with 1 ns edges:
* 40 us code 16 (the major carry), 60 us back to 15, 80 us code 0, 100 us code 31.
* I_DAC is read through a test pfet_01v8_lvt W=96 L=15 on vshp at 0.9 V drain-source; eight more
* copies on vshp and eight nfet sinks on vshn stand for the cells' loads.
* Settling: time after the event until I_DAC stays within 0.1 % of its value at the end of
* the window (4 nA, a twentieth of a unit). Overshoot in % of the step.
* Prints: settle_ramp_us (after the ramp's end), settle_1516_us, over_1516_pct,
*         settle_1615_us, settle_0_us, settle_31_us, over_31_pct, glitch_vshp_mv (largest
*         excursion of vshp from its final value in the 2 us after the 15 to 16 step), and for
*         the vshn copy (one of the eight sinks, through its loop): settle_n_ramp_us,
*         settle_n_31_us, over_n_31_pct.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include ../../build/netlist/trim_dac.spice

vdd vdd 0 pwl(0 0 10u {vdd})
biref vdd viref I = 2u*v(vdd)/{vdd}
* code: 15 to 40 us, 16 to 60 us, 15 to 80 us, 0 to 100 us, 31 after
vc0 c0 0 pwl(0 1 40u 1 40.001u 0 60u 0 60.001u 1 80u 1 80.001u 0 100u 0 100.001u 1)
vc1 c1 0 pwl(0 1 40u 1 40.001u 0 60u 0 60.001u 1 80u 1 80.001u 0 100u 0 100.001u 1)
vc2 c2 0 pwl(0 1 40u 1 40.001u 0 60u 0 60.001u 1 80u 1 80.001u 0 100u 0 100.001u 1)
vc3 c3 0 pwl(0 1 40u 1 40.001u 0 60u 0 60.001u 1 80u 1 80.001u 0 100u 0 100.001u 1)
vc4 c4 0 pwl(0 0 40u 0 40.001u 1 60u 1 60.001u 0 80u 0 100u 0 100.001u 1)
b0 trim0 0 V = v(vdd)*v(c0)
b1 trim1 0 V = v(vdd)*v(c1)
b2 trim2 0 V = v(vdd)*v(c2)
b3 trim3 0 V = v(vdd)*v(c3)
b4 trim4 0 V = v(vdd)*v(c4)
xdut trim0 trim1 trim2 trim3 trim4 viref vshp vshn vdd 0 trim_dac
xt dt vshp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=96 L=15 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58
vt dt vdd -0.9
xlp dl vshp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=96 L=15 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58 m=8
vlp dl vdd -1.0
xln dn vshn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
vln dn 0 0.8

.control
set num_threads=1
save i(vt) i(vln) v(vshp)
tran 5n 120u 0 5n uic
let idac = i(vt)
let isn = -i(vln)/8
let tm = time
* settle(t0, t1): last time in [t0, t1) at which |I - I(t1 - 1 us .. t1)| > 0.1 %
define win(a, b) (tm ge a) * (tm lt b)
meas tran f_ramp avg idac from=38u to=39.9u
meas tran f_1516 avg idac from=58u to=59.9u
meas tran f_1615 avg idac from=78u to=79.9u
meas tran f_0 avg idac from=98u to=99.9u
meas tran f_31 avg idac from=118u to=119.9u
meas tran vsh_16 avg v(vshp) from=58u to=59.9u
meas tran fn_ramp avg isn from=38u to=39.9u
meas tran fn_0 avg isn from=98u to=99.9u
meas tran fn_31 avg isn from=118u to=119.9u
let settle_ramp_us = (vecmax(win(10u, 39.9u)*(abs(idac - f_ramp) gt 1e-3*f_ramp)*tm) - 10u)*1e6
let settle_1516_us = (vecmax(win(40u, 59.9u)*(abs(idac - f_1516) gt 1e-3*f_1516)*tm) - 40u)*1e6
let settle_1615_us = (vecmax(win(60u, 79.9u)*(abs(idac - f_1615) gt 1e-3*f_1615)*tm) - 60u)*1e6
let settle_0_us = (vecmax(win(80u, 99.9u)*(abs(idac - f_0) gt 1e-3*f_0)*tm) - 80u)*1e6
let settle_31_us = (vecmax(win(100u, 119.9u)*(abs(idac - f_31) gt 1e-3*f_31)*tm) - 100u)*1e6
let settle_n_ramp_us = (vecmax(win(10u, 39.9u)*(abs(isn - fn_ramp) gt 1e-3*fn_ramp)*tm) - 10u)*1e6
let settle_n_31_us = (vecmax(win(100u, 119.9u)*(abs(isn - fn_31) gt 1e-3*fn_31)*tm) - 100u)*1e6
let over_n_31_pct = 100*(vecmax(win(100u, 119.9u)*isn) - fn_31)/(fn_31 - fn_0)
let over_1516_pct = 100*(vecmax(win(40u, 59.9u)*idac) - f_1516)/(f_1516 - f_ramp)
let over_31_pct = 100*(vecmax(win(100u, 119.9u)*idac) - f_31)/(f_31 - f_0)
let glitch_vshp_mv = 1e3*vecmax(win(40u, 42u)*abs(v(vshp) - vsh_16))
let i15_ua = f_ramp*1e6
let i16_ua = f_1516*1e6
let i0_ua = f_0*1e6
let i31_ua = f_31*1e6
print i15_ua i16_ua i0_ua i31_ua
print settle_ramp_us settle_1516_us over_1516_pct settle_1615_us settle_0_us settle_31_us over_31_pct glitch_vshp_mv
print settle_n_ramp_us settle_n_31_us over_n_31_pct
.endc
.end
