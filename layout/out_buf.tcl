# out_buf layout: Magic batch script, writes build/gds/out_buf.gds.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/out_buf.tcl

# sizes (xschem/out_buf.sch), per finger
set w_fol 10.0;  set l_fol 1.5;  set nf_fol 12
set w_snk 5.0;   set l_snk 2.0

# floorplan
set cell out_buf
set gap 1.5
set pitch 0.7
set x_left 0.0
set ports {inp inn outp outn vbn vdd vss}

source [file join [file dirname [info script]] draw.tcl]

cellname create out_buf
load out_buf

# Both cells are generated first, so the sink row can be centred under the followers.
# The generator's source stripes are the followers' drains (vdd). Their metal1 stops at
# the top, because along the fingers it added 3 fF from each gate to vdd, on the Y node.
set sink [device nfet_01v8 $w_snk $l_snk 2]
lappend rings viasrc -10
set follower [device nfet_01v8_lvt $w_fol $l_fol $nf_fol]
set w_sink [expr {[lindex $::bbox($sink) 2] - [lindex $::bbox($sink) 0]}]
set w_follower [expr {[lindex $::bbox($follower) 2] - [lindex $::bbox($follower) 0]}]
set x_sink [expr {$x_left + $w_follower + $gap / 2 - 3.5 * $w_sink}]

# row 0: the sinks, each string one two-finger cell from its output to vss. The strings
# of outp (A) and outn (B) run A B B D A A B about the dummy D, so both share one centroid.
set a {vbn outp - vss}
set b {vbn outn - vss}
set d {vss vss vss vss}
set x [strings 0 $x_sink 0 nfet_01v8 $w_snk $l_snk vss [list $a $b $b $d $a $a $b]]
set x_sink_right [expr {$x - $gap}]

# row 1: the followers side by side, each in its own p-well, whose tap ring is its output
set y [next_row 0]
set x [devices 1 $x_left $y nfet_01v8_lvt $w_fol $l_fol $nf_fol outp {{vdd inp outp}}]
set x_mid [expr {$x - $gap / 2}]
devices 1 $x $y nfet_01v8_lvt $w_fol $l_fol $nf_fol outn {{vdd inn outn}}
set x_right [row_right 1]
set y_top [row_top 1]

# Deep n-well under both, on vdd. Each p-well keeps 0.3 um from its tap ring to the
# n-well, which also runs between the two, and the n-tap sits mid-way across the 1.43 um
# n-well ring.
set grow [expr {0.3 + 1.43 / 2}]
isolation [expr {$x_left - $grow}] [expr {$y - $grow}] [expr {$x_right + $grow}] [expr {$y_top + $grow}]
rect nwell [expr {$x_mid - $gap / 2 + 0.3}] [expr {$y - 0.3}] [expr {$x_mid + $gap / 2 - 0.3}] [expr {$y_top + 0.3}]

# outputs down from each p-well's outer source stripe to the sinks' channel
set half [expr {$nf_fol / 2.0 * ($l_fol + 0.29)}]
set x_outp [expr {$x_left + $w_follower / 2 - $half}]
set x_outn [expr {$x_right - $w_follower / 2 + $half}]
foreach {net xs} [list outp $x_outp outn $x_outn] {
    via1 $xs [expr {$y - 0.7}]
    reach 0 $net $xs [expr {$y - 0.7}]
}

route

# Where a drop's via1 sits close over its track, a reach's width leaves notches.
foreach {net xs} [list outp $x_outp outn $x_outn] {
    wire metal2 0.4 $xs [expr {$y - 0.7}] $xs [lindex $::label($net) 1]
}

# Each input leaves its track upwards on a stub of the same length, so inp and inn see
# the same wiring.
foreach net {inp inn} {
    lassign $::label($net) px py
    wire metal3 0.3 $px $py $px [expr {$py + 1.0}]
    set ::label($net) [list $px [expr {$py + 1.0}]]
}

# vdd: the drains' track and the top of the n-tap ring, joined between the p-wells
via1 $x_mid [expr {$y_top + $grow}] h
via2 $x_mid [lindex $::label(vdd) 1]
wire metal2 0.4 $x_mid [expr {$y_top + $grow}] $x_mid [lindex $::label(vdd) 1]

# vss rail under the sinks
wire metal1 0.4 [expr {$x_sink - 0.4}] -0.7 [expr {$x_sink_right + 0.4}] -0.7

# ports
foreach net {inp inn outp outn vbn vdd} {
    lassign $::label($net) px py
    pin $net metal3 $px $py
}
pin vss metal1 $x_sink -0.7

select top cell
drc check
drc catchup
puts "out_buf: Magic DRC count [drc list count total]"
file mkdir build/gds
gds write build/gds/out_buf.gds
quit -noprompt
