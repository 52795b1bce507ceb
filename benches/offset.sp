* offset: differential output offset, untrimmed at mid-code 16 (row offset: 50 fixed-seed
* mismatch samples at tt, mean and 3 sigma). Inputs at the 0.9 V common mode through the
* 1 kOhm resistors; the value is the mean of v(outp) - v(outn) over the last 10 us of a
* 60 us transient, not an operating point.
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
.tran 50n 60u
.meas tran vod avg par('v(outp)-v(outn)') from=50u to=60u
.meas tran vos_mv param='vod*1e3'
.end
