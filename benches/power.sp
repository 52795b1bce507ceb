* power: all supply current at mid-code 16, the 10 uA bias drawn from VDD, times VDD
* (specification row power). Averaged over a 20 us transient after a 20 us settle, inputs
* at the common mode through the 1 kOhm resistors, outputs into 1 pF.
.param code=16
.include ../spice/semlina.spice
.include fixture.inc
vdd vdd 0 {vdd}
xdut inp inn outp outn ibias trim0 trim1 trim2 trim3 trim4 vdd 0 semlina
* trapezoidal adds no damping, so a loop that rings shows here (doc/notes/cm-ringing.md)
.options method=trap
.tran 50n 40u
.meas tran idd_avg avg i(vdd) from=20u to=40u
.meas tran p_mw param='-idd_avg*vdd*1e3'
.end
