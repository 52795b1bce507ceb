* out_buf well: the kit's pw2dn junction of one drawn p-well, at the reverse bias it sees
* The p-well of each follower in layout/out_buf.tcl is 23.22 x 11.86 um (275.39 um2, 70.16 um
* of edge) over deep n-well on vdd; its reverse bias is vdd less the output common mode
* (out_buf_dc.sp). cj_ff is the whole junction, ca_ff its bottom alone, both Im(I)/(w V)
* at 1 MHz.
* Corner: edit the three lines below (tt 1.33 27 | ss 1.22 -40 | ss 1.11 125 | ff 1.42 125).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vr=1.33
.temp 27

vj dnw 0 dc {vr} ac 1
xj 0 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=275.39 perim=70.16
va dnwa 0 dc {vr} ac 1
xa 0 dnwa sky130_fd_pr__model__parasitic__diode_pw2dn area=275.39 perim=0

.control
set num_threads=1
ac lin 1 1meg 1meg
let cj_ff = imag(-i(vj))/(2*pi*1e6)*1e15
let ca_ff = imag(-i(va))/(2*pi*1e6)*1e15
print cj_ff ca_ff
.endc
.end
