# Drawing primitives shared by the layout scripts (coordinates in um, on the 5 nm grid).
# A script sets ::ports to its schematic's port order before it labels a pin.

snap internal

# internal units of 5 nm
proc um {v} { return [expr {round($v * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# wires of width w from (x1,y1) to (x2,y2), horizontal or vertical
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# vias with the metal around them that the enclosure rules ask for
# via1 on a vertical metal1 stripe by default, "h" on a horizontal one
proc via1 {x y {dir v}} {
    set ex [expr {$dir eq "h" ? 0.16 : 0.13}]
    set ey [expr {$dir eq "h" ? 0.13 : 0.16}]
    rect metal1 [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# a port: label on metal in the top cell, numbered in the schematic's order
proc pin {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name center $layer
    port make [expr {[lsearch $::ports $name] + 1}]
}

# Rows of generated devices, as in gm_obccp and gm_dual. The script sets ::cell (the prefix
# of its subcells), ::gap, ::pitch and ::x_left, places its groups row by row (nfet rows
# first, from y = 0), then calls route, rails and finish.

set rings {guard 1 viagb 80 viagt 80 viagl 80 viagr 80}

# one generated cell for each kind and size, with its abutment box in ::bbox
proc generate {name type params} {
    set name [string map {. p} $name]
    if {![info exists ::bbox($name)]} {
        cellname create $name
        pushstack $name
        set p [sky130::sky130_fd_pr__${type}_defaults]
        foreach {key value} $params { dict set p $key $value }
        sky130::sky130_fd_pr__${type}_draw $p
        set ::bbox($name) [lmap v [property FIXED_BBOX] {expr {$v / 200.0}}]
        popstack
    }
    return $name
}

# A transistor's abutment box is the centre line of its guard ring, so neighbours placed
# box to box share one ring side.
proc device {type w l nf} {
    generate "${::cell}_${type}_${w}_${l}_${nf}" $type \
        [list w $w l $l nf $nf topc 1 botc 0 {*}$::rings]
}

# place a cell with its abutment box's lower left at (x, y); returns the cell's origin
proc put {name x y} {
    lassign $::bbox($name) llx lly
    set ox [expr {$x - $llx}]
    set oy [expr {$y - $lly}]
    box values 0 0 0 0
    getcell $name child 0 0 parent [um $ox] [um $oy]
    return [list $ox $oy]
}

# A pin reaches up (or down) to its row's channel, on metal2 (or on metal4 from a MIM).
proc reach {row net x y {side up} {layer metal2}} {
    lappend ::pins [list $row $side $net $x $y $layer]
}

# each row's groups as {bottom top right}
proc occupy {row y top right} { lappend ::rows($row) [list $y $top $right] }

proc row_top {row} {
    set top 0
    foreach g $::rows($row) { set top [expr {max($top, [lindex $g 1])}] }
    return $top
}

proc row_right {row} {
    set right 0
    foreach g $::rows($row) { set right [expr {max($right, [lindex $g 2])}] }
    return $right
}

proc channel_height {row} {
    set nets {}
    foreach p $::pins {
        lassign $p r side net
        if {$r == $row && $side eq "up" && $net ni $nets} { lappend nets $net }
    }
    return [expr {([llength $nets] + 1) * $::pitch + 0.6}]
}

# the next row starts at the top of the channel over this one
proc next_row {row} { return [expr {[row_top $row] + [channel_height $row]}] }

# A group of transistors of one kind, left to right, rings shared. Each unit is {d g s};
# stripes alternate source and drain from the left. Nets on the ring (vss for nfets, vdd
# for pfets) go down to the row's rail on metal1, the others reach up. Returns the next x.
proc devices {row x y type w l nf ring units} {
    set cell [device $type $w $l $nf]
    foreach unit $units {
        lassign $unit d g s
        set nets {}
        for {set k 0} {$k <= $nf} {incr k} { lappend nets [expr {$k % 2 ? $d : $s}] }
        set x [unit_at $row $ring $cell $x $y $nf $l $g $nets]
    }
    lassign $::bbox($cell) llx lly urx ury
    occupy $row $y [expr {$y + $ury - $lly}] $x
    return [expr {$x + $::gap}]
}

# One unit of a generated cell at x: its stripes from the left carry nets (a "-" gets no
# wire), its gate g. Nets on the ring go down to the row's rail on metal1, the others reach
# up. Returns the x after the unit.
proc unit_at {row ring cell x y nf l g nets} {
    lassign $::bbox($cell) llx lly urx ury
    set pitch [expr {$l + 0.29}]
    lassign [put $cell $x $y] ox oy
    set pad [expr {$oy + $ury - 0.51}]
    set top [expr {$pad - 0.55}]
    set k 0
    foreach net $nets {
        set xs [expr {$ox + ($k - $nf / 2.0) * $pitch}]
        incr k
        if {$net eq "-"} continue
        if {$net eq $ring} {
            # The ring's metal1 covers 80 % of each side, so a long-channel unit's
            # outer stripe ends a hair from it: the second rect closes that gap.
            rect metal1 [expr {$xs - 0.115}] [expr {$y - 0.7}] [expr {$xs + 0.115}] [expr {$oy - 0.155}]
            rect metal1 [expr {min($xs - 0.115, $ox)}] [expr {$y - 0.115}] [expr {max($xs + 0.115, $ox)}] [expr {$y + 0.115}]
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
    return [expr {$x + $urx - $llx}]
}

# Short-channel transistors (L under about 1 um, where devices' gate via would touch the
# stripes' reaches), one finger each, rings shared as in devices. Each ring stands 0.65 um
# off the diffusion (set_x_to_guard), so a stripe steps out on a metal1 tab to a via 0.6 um
# from the gate's; the ring's net goes down to the rail. The ring's sides get no metal1,
# which on rings this small would come within 0.14 um of the top's at the corners. Units are {d g s} as in devices
# (the drain on the right); returns the next x.
proc shorts {row x y type w l ring units} {
    set cell [generate "${::cell}_short_${type}_${w}_${l}" $type \
        [list w $w l $l nf 1 topc 1 botc 0 set_x_to_guard 0.65 {*}$::rings viagl 0 viagr 0]]
    lassign $::bbox($cell) llx lly urx ury
    set half [expr {($l + 0.29) / 2}]
    foreach unit $units {
        lassign $unit d g s
        lassign [put $cell $x $y] ox oy
        set pad [expr {$oy + $ury - 0.51}]
        set top [expr {$pad - 0.55}]
        foreach net [list $s $d] side {-1 1} {
            set xs [expr {$ox + $side * $half}]
            if {$net eq $ring} {
                rect metal1 [expr {$xs - 0.115}] [expr {$y - 0.7}] [expr {$xs + 0.115}] [expr {$oy - 0.155}]
            } else {
                set xt [expr {$ox + $side * 0.6}]
                rect metal1 [expr {min($xs, $xt) - 0.115}] [expr {$top - 0.16}] \
                    [expr {max($xs, $xt) + 0.115}] [expr {$top + 0.16}]
                via1 $xt $top
                reach $row $net $xt $top
            }
        }
        if {$g eq $ring} {
            rect metal1 [expr {$ox - 0.115}] $pad [expr {$ox + 0.115}] [expr {$oy + $ury}]
        } else {
            via1 $ox $pad h
            reach $row $g $ox $pad
        }
        rect metal1 [expr {$ox - 0.15}] [expr {$y - 0.7}] [expr {$ox + 0.15}] [expr {$oy + $lly + 0.1}]
        set x [expr {$x + $urx - $llx}]
    }
    occupy $row $y [expr {$y + $ury - $lly}] $x
    return [expr {$x + $::gap}]
}

# res_high_po_0p35 strips lying down, listed top to bottom: vss for a dummy strip, else
# {left right}. Strips of one pair are joined at both ends on metal2. The first pair takes
# its vias at the heads' inner ends and reaches up, the second at the outer ends and
# reaches down, so neither pair's metal2 lands on the other's heads.
proc resistors {row x y l strips} {
    set n [llength $strips]
    set cell [generate "${::cell}_res_${l}_${n}" res_high_po_0p35 [list l $l nx $n {*}$::rings]]
    lassign $::bbox($cell) llx lly urx ury
    # turned 90 degrees clockwise, a point (u, v) of the cell lands at (v, -u)
    set ox [expr {$x - $lly}]
    set oy [expr {$y + $urx}]
    box values 0 0 0 0
    getcell $cell 90 child 0 0 parent [um $ox] [um $oy]
    set pairs {}
    set k 0
    foreach strip $strips {
        set ys [expr {$oy - ($k - ($n - 1) / 2.0) * 0.83}]
        incr k
        if {$strip eq "vss"} {
            rect metal1 [expr {$ox + $lly}] [expr {$ys - 0.125}] [expr {$ox + $ury}] [expr {$ys + 0.125}]
            continue
        }
        if {$strip ni $pairs} { lappend pairs $strip }
        lappend at($strip) $ys
    }
    foreach pair $pairs head [list [expr {$ury - 2.54}] [expr {$ury - 0.76}]] side {up down} {
        set lo [tcl::mathfunc::min {*}$at($pair)]
        set hi [tcl::mathfunc::max {*}$at($pair)]
        foreach xs [list [expr {$ox - $head}] [expr {$ox + $head}]] net $pair {
            foreach ys $at($pair) { via1 $xs $ys h }
            wire metal2 0.28 $xs $lo $xs $hi
            reach $row $net $xs [expr {$side eq "up" ? $hi : $lo}] $side
        }
    }
    rect metal1 [expr {$ox - 0.15}] [expr {$y - 0.7}] [expr {$ox + 0.15}] [expr {$y + 0.1}]
    set right [expr {$x + $ury - $lly}]
    occupy $row $y [expr {$y + $urx - $llx}] $right
    return [expr {$right + $::gap}]
}

# A cap_mim_m3_1 from net (top plate, metal4 up to the channel) to vss (the metal3 bottom
# plate, through a via2 right of capm and down to the row's rail). Metal3 must keep 1.34 um
# from capm, so the cap sits 0.5 um inside its row at both ends.
proc mim {row x y net w l} {
    set cell [generate "${::cell}_mim_${w}_${l}" cap_mim_m3_1 [list w $w l $l]]
    lassign $::bbox($cell) llx lly urx ury
    # the abutment box leaves out the bottom plate's margin on the right
    set urx [expr {-$llx}]
    lassign [put $cell $x [expr {$y + 0.5}]] ox oy
    set xv [expr {$ox + $urx - 1.08}]
    set yv [expr {$oy + $lly + 0.6}]
    via2 $xv $yv
    wire metal2 0.3 $xv [expr {$y - 0.7}] $xv $yv
    via1 $xv [expr {$y - 0.7}]
    reach $row $net [expr {$ox + ($llx + $urx) / 2 - 0.8}] [expr {$oy + $ury - 1.0}] up metal4
    set right [expr {$x + $urx - $llx}]
    occupy $row $y [expr {$y + 1.0 + $ury - $lly}] $right
    return [expr {$right + $::gap}]
}

# Channels: one metal3 track a net above each row (below the row for pins that reach
# down), metal2 (or metal4) reaches, and metal2 spines left of the rows for nets on more
# than one track. Leaves the left end of each net's last track in ::label.
proc route {} {
    set nets {}
    foreach p $::pins { lassign $p r side net; if {$net ni $nets} { lappend nets $net } }
    foreach p $::pins {
        lassign $p r side net px py layer
        set key "$r,$side"
        if {![info exists track($key,$net)]} {
            set k [llength [array names track "$key,*"]]
            if {$side eq "up"} {
                set track($key,$net) [expr {[row_top $r] + 0.9 + $k * $::pitch}]
            } else {
                set track($key,$net) [expr {[lindex $::rows($r) 0 0] - 0.9 - $k * $::pitch}]
            }
            lappend span($net) $track($key,$net)
        }
        set ty $track($key,$net)
        if {$layer eq "metal4"} {
            wire metal4 0.6 $px $py $px $ty
            via3 $px $ty
        } else {
            wire metal2 0.28 $px $py $px $ty
            via2 $px $ty
        }
        lappend pinx($key,$net) $px
    }
    set spines {}
    foreach net $nets { if {[llength $span($net)] > 1} { lappend spines $net } }
    set x_spine [expr {$::x_left - 1.0}]
    foreach net $spines {
        set sx($net) $x_spine
        set x_spine [expr {$x_spine - $::pitch}]
    }
    foreach name [lsort [array names track]] {
        lassign [split $name ,] r side net
        set ty $track($name)
        set lo [tcl::mathfunc::min {*}$pinx($r,$side,$net)]
        set hi [tcl::mathfunc::max {*}$pinx($r,$side,$net)]
        if {[info exists sx($net)]} {
            set lo $sx($net)
            via2 $sx($net) $ty
        }
        wire metal3 0.3 $lo $ty $hi $ty
        set ::label($net) [list $lo $ty]
    }
    foreach net $spines {
        set lo [tcl::mathfunc::min {*}$span($net)]
        set hi [tcl::mathfunc::max {*}$span($net)]
        wire metal2 0.3 $sx($net) $lo $sx($net) $hi
    }
    set ::x_spine $x_spine
}

# Supply rails on metal1 under each row, strapped to every ring: vss rails to a spine on
# the right, vdd rails to a spine on the far left (::x_vdd, ::x_vss); one n-well over
# every pfet row.
proc rails {nrows prows} {
    set ::x_vdd [expr {$::x_spine - 0.8}]
    set right 0
    foreach r $nrows { set right [expr {max($right, [row_right $r])}] }
    set ::x_vss [expr {$right + 1.5}]
    foreach r $nrows {
        set y [expr {[lindex $::rows($r) 0 0] - 0.7}]
        wire metal1 0.4 [expr {$::x_left - 0.4}] $y $::x_vss $y
        lappend yn $y
    }
    wire metal1 0.6 $::x_vss [tcl::mathfunc::min {*}$yn] $::x_vss [tcl::mathfunc::max {*}$yn]
    set right 0
    foreach r $prows {
        set y [expr {[lindex $::rows($r) 0 0] - 0.7}]
        wire metal1 0.4 $::x_vdd $y [expr {[row_right $r] + 0.4}] $y
        lappend yp $y
        set right [expr {max($right, [row_right $r])}]
    }
    wire metal1 0.6 $::x_vdd [tcl::mathfunc::min {*}$yp] $::x_vdd [tcl::mathfunc::max {*}$yp]
    set ::y_vdd [tcl::mathfunc::min {*}$yp]
    set ::y_top [next_row [lindex $prows end]]
    rect nwell [expr {$::x_left - 0.6}] [expr {[tcl::mathfunc::min {*}$yp] + 0.1}] \
        [expr {$right + 0.6}] [expr {[row_top [lindex $prows end]] + 0.6}]
}

# Ports: each signal at the left end of its track, vdd and vss on their spines, and vbn,
# which no device of the cell uses, on a bare pad. Then Magic's DRC count and the GDS.
proc finish {} {
    foreach net $::ports {
        if {$net in {vdd vss vbn}} continue
        lassign $::label($net) x y
        pin $net metal3 $x $y
    }
    pin vdd metal1 $::x_vdd $::y_vdd
    pin vss metal1 $::x_vss -0.7
    rect metal3 [expr {$::x_vdd - 0.3}] [expr {$::y_top - 0.3}] [expr {$::x_vdd + 0.3}] [expr {$::y_top + 0.3}]
    pin vbn metal3 $::x_vdd $::y_top

    select top cell
    drc check
    drc catchup
    puts "$::cell: Magic DRC count [drc list count total]"
    file mkdir build/gds
    gds write build/gds/$::cell.gds
}

# Series strings and isolated wells, as in out_buf.

# Strings of fingers in one generated cell each, placed as devices places its units. A unit
# is {gate net0 net1 ...}: the stripes from the left carry net0, net1 and so on, so a
# two-finger string {g d - s} runs d to s through its inner node "-", which gets no wire.
# Nets on the ring go down to the row's rail, the others reach up. Returns the next x.
proc strings {row x y type w l ring units} {
    set nf [expr {[llength [lindex $units 0]] - 2}]
    set cell [device $type $w $l $nf]
    foreach unit $units {
        set x [unit_at $row $ring $cell $x $y $nf $l [lindex $unit 0] [lrange $unit 1 end]]
    }
    lassign $::bbox($cell) llx lly urx ury
    occupy $row $y [expr {$y + $ury - $lly}] $x
    return [expr {$x + $::gap}]
}

# A deep n-well with the n-well ring that its edge needs (0.4 um out, 1.03 um in) and an
# n-tap ring at the n-well's centre line, which runs on (x1, y1) to (x2, y2). Only the top
# side of the tap gets metal1. An isolated p-well is whatever lies inside with no n-well.
proc isolation {x1 y1 x2 y2} {
    set w [expr {$x2 - $x1}]
    set h [expr {$y2 - $y1}]
    set name [string map {. p} "${::cell}_dnw_${w}_${h}"]
    cellname create $name
    pushstack $name
    tech unlock *
    box values 0 0 0 0
    sky130::guard_ring $w $h [dict merge $sky130::ruleset {
        plus_diff_type nsd plus_contact_type nsc guard_sub_type nwell guard_sub_surround 0.63
        sub_type dnwell sub_surround 0.23 full_metal 1 viagt 90}]
    tech revert
    popstack
    box values 0 0 0 0
    getcell $name child 0 0 parent [um [expr {($x1 + $x2) / 2.0}]] [um [expr {($y1 + $y2) / 2.0}]]
}

# Folded and paired resistors, as in bias_sf.

# res_high_po_0p35 strips lying down as in resistors, listed top to bottom: vss for a dummy
# strip, else {left right}. At each end, neighbouring strips on one net are joined on
# metal1 across their heads, so {a -m} {-n -m} {-n b} is one resistor folded from a to b.
# A name starting with "-" is such an inner node and gets no other wire, vss goes to the
# ring beside its head, and every other net takes a via1 on the first head of each joined
# run, one column a net along each end, and reaches up. Returns the next x.
proc folds {row x y l strips} {
    set n [llength $strips]
    set cell [generate "${::cell}_fold_${l}_${n}" res_high_po_0p35 [list l $l nx $n {*}$::rings]]
    lassign $::bbox($cell) llx lly urx ury
    set ox [expr {$x - $lly}]
    set oy [expr {$y + $urx}]
    box values 0 0 0 0
    getcell $cell 90 child 0 0 parent [um $ox] [um $oy]
    set right [expr {$x + $ury - $lly}]
    foreach end {0 1} x_end [list $x $right] dir {1 -1} {
        set columns {}
        set last ""
        set k 0
        foreach strip $strips {
            set ys [expr {$oy - ($k - ($n - 1) / 2.0) * 0.83}]
            incr k
            if {$strip eq "vss"} {
                if {$end == 0} { rect metal1 $x [expr {$ys - 0.125}] $right [expr {$ys + 0.125}] }
                set last ""
                continue
            }
            set net [lindex $strip $end]
            if {$net eq $last} {
                rect metal1 [expr {$x_end + $dir * 0.595}] [expr {$ys - 0.125}] \
                    [expr {$x_end + $dir * 2.7}] [expr {$ys + 0.955}]
            } elseif {$net eq "vss"} {
                rect metal1 $x_end [expr {$ys - 0.125}] [expr {$x_end + $dir * 0.7}] [expr {$ys + 0.125}]
            } elseif {[string index $net 0] ne "-"} {
                if {$net ni $columns} { lappend columns $net }
                set xs [expr {$x_end + $dir * (0.76 + 0.6 * [lsearch $columns $net])}]
                via1 $xs $ys h
                lappend at($end,$net) $ys
                set column($end,$net) $xs
            }
            set last $net
        }
        foreach net $columns {
            set xs $column($end,$net)
            set lo [tcl::mathfunc::min {*}$at($end,$net)]
            set hi [tcl::mathfunc::max {*}$at($end,$net)]
            wire metal2 0.28 $xs $lo $xs $hi
            reach $row $net $xs $hi
        }
    }
    rect metal1 [expr {$ox - 0.15}] [expr {$y - 0.7}] [expr {$ox + 0.15}] [expr {$y + 0.1}]
    occupy $row $y [expr {$y + $urx - $llx}] $right
    return [expr {$right + $::gap}]
}
