* offset: differential output offset, untrimmed at mid-code 16 (row offset: 50 fixed-seed
* mismatch samples at tt, mean and 3 sigma). Inputs at the 0.9 V common mode through the
* 1 kOhm resistors; the value is the mean of v(outp) - v(outn) over the last 10 us of a
* 60 us transient, not an operating point.
.param code=16
.include ../spice/semlina.spice
.include fixture.inc
vdd vdd 0 {vdd}
xdut inp inn outp outn ibias trim0 trim1 trim2 trim3 trim4 vdd 0 semlina
* trapezoidal adds no damping, so a loop that rings shows here (doc/notes/cm-ringing.md)
.options method=trap
.tran 50n 60u
.meas tran vod avg par('v(outp)-v(outn)') from=50u to=60u
.meas tran vos_mv param='vod*1e3'
.end
