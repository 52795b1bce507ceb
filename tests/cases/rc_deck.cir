rc lowpass: made by tests/cases/make_rc.sh (a real ngspice raw file for the tests)
* R = 1 kOhm, C = 159.155 pF: fc = 1/(2 pi R C) = 1.000 MHz.  Differential names as
* the benches save them: outp/outn across the capacitor, inp_s/inn_s at the source.
vinp inp_s 0 dc 0 ac 0.5 sin(0 0.05 100k)
vinn inn_s 0 dc 0 ac 0.5 180 sin(0 -0.05 100k)
r1 inp_s outp 1k
r2 inn_s outn 1k
c1 outp outn 79.5775p
.options sparse
.save v(outp) v(outn) v(inp_s) v(inn_s) onoise_spectrum inoise_spectrum onoise_total
.ac dec 20 1k 10meg
.tran 50n 40u 20u 50n
.noise v(outp,outn) vinp dec 20 1k 10meg
.end
