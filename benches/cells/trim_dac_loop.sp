* trim_dac vshn loop: loop gain and phase margin (doc/cells/trim_dac.md)
* The loop (vx -> MNG -> vgp -> MPN -> vshn -> MNC -> vx) is opened at MNG's gate, which draws
* no DC current: a copy of the netlist with MNG's gate on a new node vxb and a 0 V source Vinj
* (AC 1) from vx to vxb inside the subcircuit. Make it first, from the top of the tree:
*   sed -e 's/^XMNG vgp vx /XMNG vgp vxb /' -e 's/^\.ends/Vinj vxb vx dc 0 ac 1\n.ends/' \
*     build/netlist/trim_dac.spice > build/netlist/trim_dac_loopbreak.spice
* T = -v(vx)/v(vxb); the DC path through Vinj keeps the closed loop's operating point.
* Loads as in the codes benches (nine W=96 L=15 gates on vshp, eight W=1 L=8 on vshn), plus cw
* of wiring on vshn. Corner and code: edit the .lib, .param and .temp lines.
* Prints: fu_hz (unity loop gain), pm_deg (phase margin), t0_db (loop gain at 1 kHz).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.param code=31
.param cw=50f
.include ../../build/netlist/trim_dac_loopbreak.spice

vdd vdd 0 {vdd}
vl vl 0 {vdd}
iref vl viref 2u
vt0 trim0 0 {vdd*(code - 2*floor(code/2))}
vt1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt3 trim3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt4 trim4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
xdut trim0 trim1 trim2 trim3 trim4 viref vshp vshn vdd 0 trim_dac
xt dt vshp vl vl sky130_fd_pr__pfet_01v8_lvt W=96 L=15 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58
vt dt 0 {vdd-0.9}
xlp dl vshp vl vl sky130_fd_pr__pfet_01v8_lvt W=96 L=15 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58 m=8
vlp dl 0 {vdd-1.0}
xln dn vshn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
vln dn 0 0.8
cwire vshn 0 {cw}

.control
set num_threads=1
ac dec 40 1k 1g
let tl = -v(xdut.vx)/v(xdut.vxb)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac fu_hz when tdb=0
meas ac ph_u find tph at=fu_hz
meas ac t0_db find tdb at=1k
let pm_deg = 180 + ph_u
print fu_hz pm_deg t0_db
.endc
.end
