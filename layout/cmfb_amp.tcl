# cmfb_amp layout: Magic batch script, writes build/gds/cmfb_amp.gds.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cmfb_amp.tcl

# sizes (xschem/cmfb_amp.sch), total W of each device
set w_in 32.0;   set l_in 1.0
set w_fix 8.0;   set l_fix 8.0
set w_trk 8.0;   set l_trk 4.0
set w_dio 23.2;  set l_dio 2.0
set c_side 28.3

# floorplan
set row_gap 1.0
set chan 3.2
set x_vdd -13.3
set x_vcmc 13.3
set x_xp -11.3
set x_xn 11.3
set x_t1 -6.4
set x_t2 6.4
set cap_x 30.0
set y_top 16.6
set y_bot -26.8

source [file join [file dirname [info script]] draw.tcl]
set ports {xp xn vcm vcmc vbn vtrk vdd vss}

# Magic's device generators draw at the origin of the cell being edited, so each
# group is drawn into a cell of its own and placed by its origin.
proc group {name type args} {
    cellname create $name
    pushstack $name
    set p [sky130::${type}_defaults]
    foreach {key value} $args { dict set p $key $value }
    sky130::${type}_draw $p
    popstack
}

proc place {name x y {orient 0}} {
    box values 0 0 0 0
    getcell $name $orient child 0 0 parent [expr {$x}]um [expr {$y}]um
}

# geometry of a generated row: stripe k and finger k centres, ring and pad bands
proc stripe {nf l k} { return [expr {($k - $nf / 2.0) * ($l + 0.29)}] }
proc finger {nf l k} { return [expr {($k + 0.5 - $nf / 2.0) * ($l + 0.29)}] }
proc ring_in {nf l} { return [expr {$nf * ($l + 0.29) / 2.0 + 0.455}] }

# metal1 bar joining the gate pads of fingers a to b
proc gate_bar {nf l a b y} {
    rect metal1 [expr {[finger $nf $l $a] - $l / 2 + 0.02}] [expr {$y - 0.115}] \
        [expr {[finger $nf $l $b] + $l / 2 - 0.02}] [expr {$y + 0.115}]
}

# device groups, dummies at both ends of each row. Rings with contacts along 100 % of
# every side fail mcon spacing at the corners, so they are set to 90 %.
# Every input device and diode half has four fingers; the stripe lists below follow that.
set wf [expr {$w_in / 4}]
set wd [expr {$w_dio / 4}]
set nq 18
set nd 10
set g {guard 1 viagb 90 viagt 90 viagl 90 viagr 90}
group cmfb_amp_in sky130_fd_pr__nfet_01v8_lvt {*}$g w $wf l $l_in nf $nq topc 1 botc 0
group cmfb_amp_trk sky130_fd_pr__nfet_01v8 {*}$g w $w_trk l $l_trk nf 4 topc 1 botc 0
group cmfb_amp_fix sky130_fd_pr__nfet_01v8 {*}$g w $w_fix l $l_fix nf 4 topc 1 botc 0
group cmfb_amp_dio sky130_fd_pr__pfet_01v8_lvt {*}$g w $wd l $l_dio nf $nd topc 0 botc 1
group cmfb_amp_cap sky130_fd_pr__cap_mim_m3_1 w $c_side l $c_side bconnect 0

cellname create cmfb_amp
load cmfb_amp

# rows, bottom to top: fixed tails, tracking tails, input quad, diode
set y_in 0.0
set y_trk [expr {$y_in - $wf / 2 - 0.745 - $row_gap - $w_trk / 2 - 0.745}]
set y_fix [expr {$y_trk - $w_trk / 2 - 0.745 - $row_gap - $w_fix / 2 - 0.745}]
set y_dio [expr {$y_in + $wf / 2 + 0.745 + $chan + $wd / 2 + 0.92}]
place cmfb_amp_in 0 $y_in
place cmfb_amp_trk 0 $y_trk
place cmfb_amp_fix 0 $y_fix
place cmfb_amp_dio 0 $y_dio

# input quad: fingers 1..16 are M1 M2 M4 M3 M3 M4 M2 M1, then the same mirrored,
# so every device has its centroid at x = 0
set nf $nq
set l $l_in
set dy [expr {$y_in - 0.155}]
set pad [expr {$y_in + $wf / 2 + 0.12}]
set ring [expr {$y_in + $wf / 2 + 0.515}]
set b_vdd [expr {$dy + $wf / 2 - 0.28}]
set b_vcmc [expr {$dy + $wf / 6 - 0.093}]
set b_t1 [expr {$dy - $wf / 6 + 0.093}]
set b_t2 [expr {$dy - $wf / 2 + 0.28}]

# source and drain buses
foreach k {0 1 5 9 13 17 18} { via1 [stripe $nf $l $k] $b_vdd }
foreach k {3 7 11 15} { via1 [stripe $nf $l $k] $b_vcmc }
foreach k {2 8 10 16} { via1 [stripe $nf $l $k] $b_t1 }
foreach k {4 6 12 14} { via1 [stripe $nf $l $k] $b_t2 }
wire metal2 0.3 $x_vdd $b_vdd [stripe $nf $l 18] $b_vdd
wire metal2 0.3 [stripe $nf $l 3] $b_vcmc $x_vcmc $b_vcmc
wire metal2 0.3 [stripe $nf $l 2] $b_t1 [stripe $nf $l 16] $b_t1
wire metal2 0.3 [stripe $nf $l 4] $b_t2 [stripe $nf $l 14] $b_t2

# netgen drops a dummy only when its gate, source and drain are one net
foreach k {0 17} {
    set x [finger $nf $l $k]
    via1 $x $pad h
    wire metal2 0.32 $x $pad $x $b_vdd
}

# gate pairs joined on metal1
foreach {a b} {2 3 4 5 6 7 8 9 10 11 12 13 14 15} { gate_bar $nf $l $a $b $pad }

# gate channel: metal2 up from the pads, one metal3 line a net (xn, xp, vcm upwards).
# The xp and xn lines end beyond the others and go up on metal3 at the row's sides.
set y_xn [expr {$ring + 1.0}]
set y_xp [expr {$y_xn + 0.8}]
set y_vcm [expr {$y_xp + 0.8}]
set x_gates(xp) [list [finger $nf $l 1] [stripe $nf $l 9] [finger $nf $l 16]]
set x_gates(xn) [list [stripe $nf $l 5] [stripe $nf $l 13]]
set x_gates(vcm) [list [stripe $nf $l 3] [stripe $nf $l 7] [stripe $nf $l 11] [stripe $nf $l 15]]
foreach net {xn xp vcm} {
    set y [set y_$net]
    foreach x $x_gates($net) {
        via1 $x $pad h
        wire metal2 0.32 $x $pad $x $y
        via2 $x $y
    }
}
wire metal3 0.4 $x_xp $y_xp [finger $nf $l 16] $y_xp
wire metal3 0.4 [stripe $nf $l 5] $y_xn $x_xn $y_xn
wire metal3 0.4 [stripe $nf $l 3] $y_vcm [stripe $nf $l 15] $y_vcm
wire metal3 0.4 $x_xp $y_xp $x_xp $y_top
wire metal3 0.4 $x_xn $y_xn $x_xn $y_top
wire metal3 0.4 0 $y_vcm 0 $y_top

# diode: MD1 and MD2 interleaved (fingers 1..8 are MD1 MD2 MD2 MD1 twice), every
# active gate on vcmc, dummies tied to vdd
set nf $nd
set l $l_dio
set dy [expr {$y_dio + 0.18}]
set pad [expr {$dy - $wd / 2 - 0.32}]
set ring [expr {$y_dio - $wd / 2 - 0.6}]
set b_vdd [expr {$dy + $wd / 2 - 0.4}]
set b_vcmc [expr {$dy - $wd / 2 + 0.4}]
gate_bar $nf $l 1 [expr {$nf - 2}] $pad
foreach k {4 6} {
    set x [stripe $nf $l $k]
    rect metal1 [expr {$x - 0.115}] $pad [expr {$x + 0.115}] [expr {$dy - $wd / 2 + 0.1}]
}
foreach k [list 0 [expr {$nf - 1}]] {
    set x [finger $nf $l $k]
    rect metal1 [expr {$x - 0.3}] [expr {$ring - 0.1}] [expr {$x + 0.3}] [expr {$pad + 0.1}]
}
foreach k {0 1 3 5 7 9 10} { via1 [stripe $nf $l $k] $b_vdd }
foreach k {2 4 6 8} { via1 [stripe $nf $l $k] $b_vcmc }
set x_ring [expr {[ring_in $nf $l] + 0.115}]
foreach x [list [expr {-$x_ring}] $x_ring] { via1 $x $b_vdd }
wire metal2 0.3 $x_vdd $b_vdd $x_ring $b_vdd
wire metal2 0.3 [stripe $nf $l 2] $b_vcmc $x_vcmc $b_vcmc

# vdd and vcmc spines
set y_in_vdd [expr {$y_in - 0.155 + $wf / 2 - 0.28}]
set y_in_vcmc [expr {$y_in - 0.155 + $wf / 6 - 0.093}]
foreach y [list $y_in_vdd $b_vdd] { via2 $x_vdd $y }
foreach y [list $y_in_vcmc $b_vcmc] { via2 $x_vcmc $y }
wire metal3 0.4 $x_vdd $y_in_vdd $x_vdd $y_top
wire metal3 0.4 $x_vcmc $y_in_vcmc $x_vcmc $y_top

# tails: t1 on the left, vss drain in the middle, t2 on the right
set y_t1 [expr {$y_in - 0.155 - $wf / 6 + 0.093}]
set y_t2 [expr {$y_in - 0.155 - $wf / 2 + 0.28}]
via2 $x_t1 $y_t1
via2 $x_t2 $y_t2
foreach {y w l gate x_gate} [list $y_trk $w_trk $l_trk vtrk 1.0 $y_fix $w_fix $l_fix vbn -1.0] {
    set nf 4
    set dy [expr {$y - 0.155}]
    set pad [expr {$y + $w / 2 + 0.12}]
    foreach k {0 1 3 4} { via1 [stripe $nf $l $k] $dy }
    wire metal2 0.3 [expr {min([stripe $nf $l 0], $x_t1)}] $dy [expr {max([stripe $nf $l 1], $x_t1)}] $dy
    wire metal2 0.3 [expr {min([stripe $nf $l 3], $x_t2)}] $dy [expr {max([stripe $nf $l 4], $x_t2)}] $dy
    via2 $x_t1 $dy
    via2 $x_t2 $dy
    rect metal1 -0.115 [expr {$y - $w / 2 - 0.6}] 0.115 [expr {$dy - $w / 2 + 0.1}]
    foreach k {0 3} {
        set x [finger $nf $l $k]
        via1 $x $pad h
        wire metal2 0.32 $x $pad $x $dy
    }
    gate_bar $nf $l 1 2 $pad
    set x_via [expr {$x_gate + ($x_gate > 0 ? 0.6 : -0.6)}]
    via1 $x_gate $pad h
    via2 $x_via $pad
    wire metal2 0.26 $x_gate $pad $x_via $pad
    wire metal3 0.4 $x_via $pad $x_via $y_bot
    pin $gate metal3 $x_via [expr {$y_bot + 0.1}]
}
wire metal3 0.4 $x_t1 [expr {$y_fix - 0.155}] $x_t1 $y_t1
wire metal3 0.4 $x_t2 [expr {$y_fix - 0.155}] $x_t2 $y_t2

# rings joined to one another (vss)
set r_in [ring_in $nq $l_in]
set r_trk [ring_in 4 $l_trk]
foreach s {-1 1} {
    set x [expr {$s * (min($r_in, $r_trk) - 0.8)}]
    rect metal1 [expr {$x - 0.115}] [expr {$y_trk + $w_trk / 2 + 0.63}] [expr {$x + 0.115}] [expr {$y_in - $wf / 2 - 0.63}]
    set x [expr {$s * ($r_trk - 1.2)}]
    rect metal1 [expr {$x - 0.115}] [expr {$y_fix + $w_fix / 2 + 0.63}] [expr {$x + 0.115}] [expr {$y_trk - $w_trk / 2 - 0.63}]
}

# caps above the fixed tails: top plate (metal4) to xp or xn, bottom plate (metal3) to vss
# The generated cap has a 0.2 um bottom plate margin on its left and the bottom
# plate's metal4 strip on its right, so CCP is mirrored: both top plates are reached
# from the column's side, and the bottom plates get tabs down to the tail ring. The
# ring's metal1 covers only 90 % of its top side, so the tabs sit inside that.
set y_ring_fix [expr {$y_fix + $w_fix / 2 + 0.63}]
set y_cap [expr {$y_ring_fix + 0.6 + $c_side / 2 + 0.2}]
place cmfb_amp_cap [expr {-$cap_x}] $y_cap h
place cmfb_amp_cap $cap_x $y_cap
foreach {x y s} [list $x_xp $y_xp -1 $x_xn $y_xn 1] {
    via3 $x $y
    wire metal4 0.6 $x $y [expr {$s * ($cap_x - 9.0)}] $y
}
foreach s {-1 1} {
    set x [expr {$s * 15.2}]
    via1 $x $y_ring_fix h
    via2 $x $y_ring_fix
    wire metal3 0.4 $x $y_ring_fix $x [expr {$y_ring_fix + 1.0}]
}

# ports
set y_pin [expr {$y_top - 0.2}]
pin xp metal3 $x_xp $y_pin
pin vcm metal3 0 $y_pin
pin xn metal3 $x_xn $y_pin
pin vdd metal3 $x_vdd $y_pin
pin vcmc metal3 $x_vcmc $y_pin
set y_ring_bot [expr {$y_fix - $w_fix / 2 - 0.63}]
via1 -3.0 $y_ring_bot h
wire metal2 0.3 -3.0 $y_ring_bot -3.0 $y_bot
pin vss metal2 -3.0 [expr {$y_bot + 0.1}]

select top cell
drc check
drc catchup
puts "cmfb_amp: Magic DRC count [drc list count total]"
file mkdir build/gds
gds write build/gds/cmfb_amp.gds
quit -noprompt
