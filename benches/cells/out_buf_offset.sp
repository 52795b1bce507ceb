* out_buf offset: differential output offset from mismatch, 50 fixed seeds (1..50) at tt_mm,
* 1.8 V, 27 C; both inputs on the 0.90 V core CM; each sample's v(outp,outn) taken at the
* end of a 2 us transient (not from an operating point). Budget: sigma <= 0.6 mV, the buffer's
* share of the offset row (at most 12 mV at 3 sigma). Prints vos_mean_mv, vos_sigma_mv,
* vos_3sigma_mv (|mean| + 3 sigma).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.param vdd=1.8
.temp 27
.include ../../build/netlist/out_buf.spice

vdd vdd 0 {vdd}
vbb vbb 0 {vdd}
ibias vbb vbn 10u
xd vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vcm cm 0 0.9
xdut cm cm outp outn vbn vdd 0 out_buf
cop outp 0 1p
con outn 0 1p

.control
set num_threads=1
let nsamp = 50
let vos = vector(nsamp)
let k = 0
while k < nsamp
  let sd = k + 1
  setseed $&sd
  mc_source
  tran 10n 2u
  let vd = v(outp) - v(outn)
  let vos[k] = vd[length(vd)-1]
  let k = k + 1
end
let vos_mean_mv = mean(vos)*1e3
let vos_sigma_mv = sqrt(mean((vos*1e3 - vos_mean_mv)^2))
let vos_3sigma_mv = abs(vos_mean_mv) + 3*vos_sigma_mv
echo "nsamp = $&nsamp"
echo "vos_mean_mv = $&vos_mean_mv"
echo "vos_sigma_mv = $&vos_sigma_mv"
echo "vos_3sigma_mv = $&vos_3sigma_mv"
.endc
.end
