# gm_dual layout: Magic batch script, writes build/gds/gm_dual.gds.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gm_dual.tcl

# sizes (xschem/gm_dual.sch), total W of each device
set w_fol 16.0;  set l_fol 2.0
set w_fvf 4.0;   set l_fvf 1.0
set w_md 14.0;   set l_md 4.0
set w_sn 1.0;    set l_sn 8.0
set w_sp 96.0;   set l_sp 15.0
set w_me 2.4;    set l_me 6.0
set w_ld 8.4;    set l_ld 5.6
set w_if 8.0;    set l_if 16.0
set w_it 32.0;   set l_it 8.0
set l_r 61.0
set c_fvf 10.0

# floorplan
set cell gm_dual
set gap 1.5
set pitch 0.7
set x_left 0.0
set ports {inp inn outp outn dmp dmn vshp vshn vcmy vcmx vbn vbp vdd vss}

source [file join [file dirname [info script]] draw.tcl]

set dn {vss vss vss}
set dp {vdd vdd vdd}

cellname create gm_dual
load gm_dual

# row 0: shifter resistors lying down (R1A R2A R2B R1B between dummy strips), shifter sinks
set x [resistors 0 $x_left 0 $l_r {vss {h1 g1} {h2 g2} {h2 g2} {h1 g1} vss}]
devices 0 $x 0 nfet_01v8 $w_sn $l_sn 1 vss {{h1 vshn vss} {h2 vshn vss}}

# row 1: both controlled pairs in units of W/2, ME1 ME2 ME3 ME4 ME4 ME3 ME2 ME1, so all
# four share one centroid (the narrow units read G lower than the schematic, as in
# gm_obccp), then the follower feedback
set y [next_row 0]
set me1 {outn g1 sb}
set me2 {outp g2 sa}
set me3 {dmn g2 sa}
set me4 {dmp g1 sb}
set x [devices 1 $x_left $y nfet_01v8 [expr {$w_me / 2}] $l_me 1 vss \
    [list $dn $me1 $me2 $me3 $me4 $me4 $me3 $me2 $me1 $dn]]
devices 1 $x $y nfet_01v8_lvt $w_fvf $l_fvf 1 vss [list $dn {sa fa vss} {sb fb vss} $dn]

# row 2: input followers as a common-centroid quad (MA1 MB1 MB2 MA2), shifter diodes,
# the damping caps
set y [next_row 1]
set x [devices 2 $x_left $y nfet_01v8_lvt [expr {$w_fol / 2}] $l_fol 2 vss \
    [list $dn {fa inp sa} {fb inn sb} {fb inn sb} {fa inp sa} $dn]]
set x [devices 2 $x $y nfet_01v8 [expr {$w_md / 2}] $l_md 1 vss \
    {{h1 h1 sa} {h2 h2 sb} {h2 h2 sb} {h1 h1 sa}}]
set x [mim 2 [expr {$x + 0.5}] $y fa $c_fvf $c_fvf]
mim 2 [expr {$x + 0.5}] $y fb $c_fvf $c_fvf

# row 3: loads in units of W/2, in the controlled pairs' order
set y [next_row 2]
set ml1 {outp vcmy vdd}
set ml2 {outn vcmy vdd}
set ml3 {dmn vcmx vdd}
set ml4 {dmp vcmx vdd}
devices 3 $x_left $y pfet_01v8_lvt [expr {$w_ld / 2}] $l_ld 1 vdd \
    [list $dp $ml1 $ml2 $ml3 $ml4 $ml4 $ml3 $ml2 $ml1 $dp]

# row 4: follower sources in units of W/2, I_f sources
set y [next_row 3]
set x [devices 4 $x_left $y pfet_01v8_lvt [expr {$w_it / 2}] $l_it 1 vdd \
    {{fa vbp vdd} {fb vbp vdd} {fb vbp vdd} {fa vbp vdd}}]
devices 4 $x $y pfet_01v8_lvt $w_if $l_if 1 vdd {{h1 vbp vdd} {h2 vbp vdd}}

# row 5: shifter sources in units of W/2
set y [next_row 4]
devices 5 $x_left $y pfet_01v8_lvt [expr {$w_sp / 2}] $l_sp 1 vdd \
    {{g1 vshp vdd} {g2 vshp vdd} {g2 vshp vdd} {g1 vshp vdd}}

route
rails {0 1 2} {3 4 5}
finish
quit -noprompt
