* power: all supply current at mid-code 16, the 10 uA bias drawn from VDD, times VDD
* (specification row power). Averaged over a 20 us transient after a 20 us settle, inputs
* at the common mode through the 1 kOhm resistors, outputs into 1 pF.
.include ../spice/semlina.spice
vdd vdd 0 {vdd}
ib vdd ibias 10u
* code 16: trim4 high, the rest low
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
.tran 50n 40u
.meas tran idd_avg avg i(vdd) from=20u to=40u
.meas tran p_mw param='-idd_avg*vdd*1e3'
.end
