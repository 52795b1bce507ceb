# gm_obccp layout: Magic batch script, writes build/gds/gm_obccp.gds.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gm_obccp.tcl

# sizes (xschem/gm_obccp.sch); ME and ML are drawn as two units each
set w_fol 8.0;   set l_fol 2.0
set w_fvf 4.0;   set l_fvf 1.0
set w_md 14.0;   set l_md 4.0
set w_me 2.2;    set l_me 5.0
set w_sn 1.0;    set l_sn 8.0
set w_ld 3.0;    set l_ld 2.0
set w_sp 8.0;    set l_sp 8.0
set w_if 4.0;    set l_if 8.0
set w_it 32.0;   set l_it 8.0
set l_r 30.0

# floorplan
set gap 1.5
set pitch 0.7
set x_left 0.0
set ports {inp inn outp outn vshp vshn vcmc vbn vbp vdd vss}

source [file join [file dirname [info script]] draw.tcl]

# One generated device a cell, drawn once for each size. Its abutment box is the centre
# line of its guard ring, so neighbours placed box to box share one ring side.
proc device {type w l nf} {
    set name [string map {. p} "gm_obccp_${type}_${w}_${l}_${nf}"]
    if {![info exists ::bbox($name)]} {
        cellname create $name
        pushstack $name
        set p [sky130::sky130_fd_pr__${type}_defaults]
        foreach {key value} [list w $w l $l nf $nf guard 1 topc 1 botc 0 \
                viagb 80 viagt 80 viagl 80 viagr 80] {
            dict set p $key $value
        }
        sky130::sky130_fd_pr__${type}_draw $p
        set ::bbox($name) [lmap v [property FIXED_BBOX] {expr {$v / 200.0}}]
        popstack
    }
    return $name
}

proc resistors {l n} {
    set name "gm_obccp_res_${n}"
    cellname create $name
    pushstack $name
    set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    foreach {key value} [list l $l nx $n guard 1 viagb 80 viagt 80 viagl 80 viagr 80] {
        dict set p $key $value
    }
    sky130::sky130_fd_pr__res_high_po_0p35_draw $p
    set ::bbox($name) [lmap v [property FIXED_BBOX] {expr {$v / 200.0}}]
    popstack
    return $name
}

# place a cell with its abutment box's lower left at (x, y); returns the cell's origin
proc place {name x y} {
    lassign $::bbox($name) llx lly
    set ox [expr {$x - $llx}]
    set oy [expr {$y - $lly}]
    box values 0 0 0 0
    getcell $name child 0 0 parent [um $ox] [um $oy]
    return [list $ox $oy]
}

# A pin reaches up (or down) to its row's channel on metal2.
proc reach {row net x y {side up}} { lappend ::pins [list $row $side $net $x $y] }

# A row of devices of one kind, left to right, rings shared. Each unit is
# {d g s}; stripes alternate source and drain from the left. Nets on the ring
# (vss for nfets, vdd for pfets) go down to the row's rail on metal1, the others reach up.
proc group {row x y type w l nf ring units} {
    set cell [device $type $w $l $nf]
    lassign $::bbox($cell) llx lly urx ury
    set pitch [expr {$l + 0.29}]
    foreach unit $units {
        lassign $unit d g s
        lassign [place $cell $x $y] ox oy
        set pad [expr {$oy + $ury - 0.51}]
        set top [expr {$pad - 0.55}]
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$ox + ($k - $nf / 2.0) * $pitch}]
            set net [expr {$k % 2 ? $d : $s}]
            if {$net eq $ring} {
                rect metal1 [expr {$xs - 0.115}] [expr {$y - 0.7}] [expr {$xs + 0.115}] [expr {$oy - 0.155}]
            } else {
                via1 $xs $top
                reach $row $net $xs $top
            }
        }
        set x0 [expr {$ox + (0.5 - $nf / 2.0) * $pitch}]
        set x1 [expr {$ox + ($nf - 0.5 - $nf / 2.0) * $pitch}]
        rect metal1 [expr {$x0 - $l / 2 + 0.02}] [expr {$pad - 0.115}] [expr {$x1 + $l / 2 - 0.02}] [expr {$pad + 0.115}]
        if {$g eq $ring} {
            set xs [expr {$ox - $nf / 2.0 * $pitch}]
            rect metal1 [expr {$xs - 0.115}] [expr {$top - 0.2}] $x0 [expr {$pad + 0.115}]
        } else {
            via1 $x0 $pad h
            reach $row $g $x0 $pad
        }
        rect metal1 [expr {$ox - 0.15}] [expr {$y - 0.7}] [expr {$ox + 0.15}] [expr {$oy + $lly + 0.1}]
        set x [expr {$x + $urx - $llx}]
    }
    lappend ::rows($row) [list $y [expr {$y + $ury - $lly}] $x]
    return [expr {$x + $::gap}]
}

cellname create gm_obccp
load gm_obccp

# row 0: shifter resistors lying down, a dummy strip above and below (R1 reaches up, R2
# down; turned 90 degrees clockwise, a point (u, v) of the cell lands at (v, -u)), then the
# controlled pair interdigitated (A B B A)
set rc [resistors $l_r 4]
lassign $bbox($rc) llx lly urx ury
set ox [expr {$x_left - $lly}]
set oy $urx
box values 0 0 0 0
getcell $rc 90 child 0 0 parent [um $ox] [um $oy]
set pad [expr {$ury - 1.3}]
foreach k {0 1 2 3} net1 {vss g1 g2 vss} net2 {vss h1 h2 vss} side {up up down up} {
    set ys [expr {$oy - ($k - 1.5) * 0.83}]
    if {$net1 eq "vss"} {
        rect metal1 [expr {$ox + $lly}] [expr {$ys - 0.125}] [expr {$ox + $ury}] [expr {$ys + 0.125}]
    } else {
        foreach xs [list [expr {$ox - $pad}] [expr {$ox + $pad}]] net [list $net2 $net1] {
            via1 $xs $ys h
            reach 0 $net $xs $ys $side
        }
    }
}
rect metal1 [expr {$ox - 0.15}] -0.7 [expr {$ox + 0.15}] 0.1
lappend rows(0) [list 0 [expr {$urx - $llx}] [expr {$x_left + $ury - $lly}]]
set x [expr {$x_left + $ury - $lly + $gap}]
set x [group 0 $x 0 nfet_01v8_lvt [expr {$w_me / 2}] $l_me 1 vss \
    {{vss vss vss} {outn g1 sb} {outp g2 sa} {outp g2 sa} {outn g1 sb} {vss vss vss}}]
set right0 $x

# the rows above start at their channel's top; y is filled in row by row
proc channel_height {row} {
    set nets {}
    foreach p $::pins {
        lassign $p r side net
        if {$r == $row && $side eq "up" && $net ni $nets} { lappend nets $net }
    }
    return [expr {([llength $nets] + 1) * $::pitch + 0.6}]
}
proc row_top {row} {
    set top 0
    foreach g $::rows($row) { set top [expr {max($top, [lindex $g 1])}] }
    return $top
}

# row 1: shifter diodes and sinks, each pair between dummies
set y1 [expr {[row_top 0] + [channel_height 0]}]
set x $x_left
set x [group 1 $x $y1 nfet_01v8_lvt [expr {$w_md / 2}] $l_md 2 vss \
    {{vss vss vss} {h1 h1 sa} {h2 h2 sb} {vss vss vss}}]
set x [group 1 $x $y1 nfet_01v8 $w_sn $l_sn 1 vss \
    {{vss vss vss} {h1 vshn vss} {h2 vshn vss} {vss vss vss}}]
set right1 $x

# row 2: input followers as a common-centroid quad (A B B A, dummies at the ends) and the
# follower feedback devices
set y2 [expr {[row_top 1] + [channel_height 1]}]
set x $x_left
set x [group 2 $x $y2 nfet_01v8_lvt [expr {$w_fol / 2}] $l_fol 2 vss \
    {{vss vss vss} {fa inp sa} {fb inn sb} {fb inn sb} {fa inp sa} {vss vss vss}}]
set x [group 2 $x $y2 nfet_01v8_lvt $w_fvf $l_fvf 1 vss \
    {{vss vss vss} {sa fa vss} {sb fb vss} {vss vss vss}}]
set right2 $x

# row 3: loads (A B B A) and shifter sources
set y3 [expr {[row_top 2] + [channel_height 2]}]
set x $x_left
set x [group 3 $x $y3 pfet_01v8_lvt [expr {$w_ld / 2}] $l_ld 1 vdd \
    {{vdd vdd vdd} {outp vcmc vdd} {outn vcmc vdd} {outn vcmc vdd} {outp vcmc vdd} {vdd vdd vdd}}]
set x [group 3 $x $y3 pfet_01v8_lvt $w_sp $l_sp 1 vdd \
    {{vdd vdd vdd} {g1 vshp vdd} {g2 vshp vdd} {vdd vdd vdd}}]
set right3 $x

# row 4: follower currents, shifter diode currents
set y4 [expr {[row_top 3] + [channel_height 3]}]
set x $x_left
set x [group 4 $x $y4 pfet_01v8_lvt [expr {$w_it / 2}] $l_it 2 vdd \
    {{fa vbp vdd} {fb vbp vdd}}]
set x [group 4 $x $y4 pfet_01v8_lvt $w_if $l_if 1 vdd \
    {{vdd vdd vdd} {h1 vbp vdd} {h2 vbp vdd} {vdd vdd vdd}}]
set right4 $x
set ytop [expr {[row_top 4] + [channel_height 4]}]

# channels: one metal3 track a net above each row (below row 0 for the
# resistors' lower ends), metal2 reaches, spines left of the rows
set nets_all {}
foreach p $pins { lassign $p r side net; if {$net ni $nets_all} { lappend nets_all $net } }
foreach p $pins {
    lassign $p r side net px py
    set key "$r,$side"
    if {![info exists track($key,$net)]} {
        if {$side eq "up"} {
            set base [expr {[row_top $r] + 0.9}]
        } else {
            set base [expr {-0.9 - [llength [array names track "*,down,*"]] * $pitch}]
        }
        if {$side eq "up"} {
            set track($key,$net) [expr {$base + [llength [array names track "$r,up,*"]] * $pitch}]
        } else {
            set track($key,$net) $base
        }
        lappend span($net) $track($key,$net)
    }
    set ty $track($key,$net)
    wire metal2 0.28 $px $py $px $ty
    via2 $px $ty
    lappend pinx($key,$net) $px
}

# spines for nets on more than one track, each its own x left of the rows
set spines {}
foreach net $nets_all { if {[llength $span($net)] > 1} { lappend spines $net } }
set x_spine [expr {$x_left - 1.0}]
foreach net $spines {
    set sx($net) $x_spine
    set x_spine [expr {$x_spine - $pitch}]
}
foreach name [array names track] {
    lassign [split $name ,] r side net
    set ty $track($name)
    set lo [tcl::mathfunc::min {*}$pinx($r,$side,$net)]
    set hi [tcl::mathfunc::max {*}$pinx($r,$side,$net)]
    if {[info exists sx($net)]} {
        set lo $sx($net)
        via2 $sx($net) $ty
    }
    wire metal3 0.3 $lo $ty $hi $ty
    set label($net) [list $lo $ty]
}
foreach net $spines {
    set lo [tcl::mathfunc::min {*}$span($net)]
    set hi [tcl::mathfunc::max {*}$span($net)]
    wire metal2 0.3 $sx($net) $lo $sx($net) $hi
}

# supply rails on metal1 under each row, strapped to every ring: vss to a spine on the
# right, vdd to a spine on the far left; one nwell over both pfet rows
set x_vdd [expr {$x_spine - 0.8}]
set x_right [expr {max($right0, $right1, $right2, $right3, $right4) + 0.5}]
foreach y [list 0 $y1 $y2] {
    wire metal1 0.4 [expr {$x_left - 0.4}] [expr {$y - 0.7}] $x_right [expr {$y - 0.7}]
}
wire metal1 0.6 $x_right -0.7 $x_right [expr {$y2 - 0.7}]
foreach r {3 4} y [list $y3 $y4] {
    wire metal1 0.4 $x_vdd [expr {$y - 0.7}] [expr {[set right$r] - $gap + 0.4}] [expr {$y - 0.7}]
}
wire metal1 0.6 $x_vdd [expr {$y3 - 0.7}] $x_vdd [expr {$y4 - 0.7}]
rect nwell [expr {$x_left - 0.6}] [expr {$y3 - 0.6}] [expr {max($right3, $right4) - $gap + 0.6}] [expr {[row_top 4] + 0.6}]

# ports
foreach net {inp inn outp outn vshp vshn vcmc vbp} {
    lassign $label($net) lx ly
    pin $net metal3 $lx $ly
}
pin vdd metal1 $x_vdd $y3
pin vss metal1 $x_right 0
rect metal3 [expr {$x_vdd - 0.3}] [expr {$ytop - 0.3}] [expr {$x_vdd + 0.3}] [expr {$ytop + 0.3}]
pin vbn metal3 $x_vdd $ytop

select top cell
drc check
drc catchup
puts "gm_obccp: Magic DRC count [drc list count total]"
file mkdir build/gds
gds write build/gds/gm_obccp.gds
quit -noprompt
