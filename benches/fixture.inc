* Bench fixture around the macro, shared by the plain decks in benches/
* The deck gives the supply source vdd, the macro instance xdut and .param code (trim word,
* 0 to 31). The bias and the trim pins follow v(vdd), so the supply ramp uses the same lines.

* 10 uA bias from vdd
bib vdd ibias i='10u*v(vdd)/{vdd}'

* trim pins at 0 V or vdd, trim0 the LSB
et0 trim0 0 vdd 0 {code - 2*floor(code/2)}
et1 trim1 0 vdd 0 {floor(code/2) - 2*floor(code/4)}
et2 trim2 0 vdd 0 {floor(code/4) - 2*floor(code/8)}
et3 trim3 0 vdd 0 {floor(code/8) - 2*floor(code/16)}
et4 trim4 0 vdd 0 {floor(code/16) - 2*floor(code/32)}

* inputs at the 0.9 V common mode through 1 kOhm; AC 1 V differential for .ac benches
vsp sp 0 dc 0.9 ac 0.5
vsn sn 0 dc 0.9 ac 0.5 180
rp sp inp 1k
rn sn inn 1k

* samplers
cop outp 0 1p
con outn 0 1p
