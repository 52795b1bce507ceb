# Two benches lost their loops once every cell was extracted

**Seen.** Run R10 (`signoff run signoff/semlina.toml` with bias_sf, trim_dac and out_buf drawn
for the first time): dac_loop_pm and follower_peak gave no value at any corner. dacloop
stopped with "no device XMNG in trim_dac", and follower with "followers on vcm sit in two
loops (rf, vcm)".

**Cause.** Both benches open a loop inside a copy of a cell's netlist. dacloop found MNG by
its schematic name, which extraction replaces with a number. follower found the followers by
topology, but the drawn vcm diodes are two units each, so one MV1 unit (gate and drain on vcm,
source on vm) looked like a follower fed by the other.

**Fix.** dacloop finds MNG by topology too (the nfet from vgp with its gate on vx), and
follower leaves diode-connected devices out of both roles. On the drawn cells at tt the two
rows then read 68.9 deg and 0.66 dB (run FX, `signoff sim` of both benches).
