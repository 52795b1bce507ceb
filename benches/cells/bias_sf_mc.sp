* bias_sf mismatch: the DAC reference current over 50 fixed-seed samples at tt_mm, 1.80 V, 27 C
* The bench is bias_sf_iref.sp's: 10 uA into ibias, viref into a copy of trim_dac's diode, vshp
* and vshn from code 16's I_DAC. Each device of the reference draws its own thresholds and its
* resistors their own sheet: MT1 against the eight MT2 units (the PTAT pair), MT3, MT4 and MT5,
* MVI against MV2, MPR against MP1, RT and RREF. The spread bench takes 3 sigma of I_ref, at
* both signs, as the reference's own error (rc_spread).
* Prints iref_mean_ua, iref_sigma_pct, and the largest excursion from the mean in %.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.param vdd=1.8
.temp 27
.include ../../build/netlist/bias_sf.spice
.param idac=4.35u

vdd vdd 0 {vdd}
vaux aux 0 {vdd}

ibias aux ibias 10u
vprobe viref vd 0
xmd0 vd vd nd1 0 sky130_fd_pr__nfet_01v8 W=0.5 L=16.2 nf=1 m=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmd1 nd1 vd nd2 0 sky130_fd_pr__nfet_01v8 W=0.5 L=16.2 nf=1 m=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmd2 nd2 vd 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=16.2 nf=1 m=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdp vshp vshp aux aux sky130_fd_pr__pfet_01v8_lvt W=96 L=15 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58
ishp vshp 0 {idac}
xdn vshn vshn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ishn aux vshn {idac}

xdut ibias vcm vbp viref vshp vshn vtrk vdd 0 bias_sf

.control
set num_threads=1
setseed 21
let nrun = 50
let irefs = vector(nrun)
let run = 0
while run < nrun
  mc_source
  op
  let irefs[run] = 1e6*i(vprobe)
  let p1 = irefs[run]
  echo "sample $&run: I_ref $&p1 uA"
  destroy op1
  let run = run + 1
end
let iref_mean_ua = mean(irefs)
let dev = irefs - iref_mean_ua
let iref_sigma_pct = 100*sqrt(mean(dev*dev)*nrun/(nrun - 1))/iref_mean_ua
let iref_worst_pct = 100*vecmax(abs(dev))/iref_mean_ua
print iref_mean_ua iref_sigma_pct iref_worst_pct
.endc
.end
