# bias_sf layout: Magic batch script, writes build/gds/bias_sf.gds.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias_sf.tcl

# sizes (xschem/bias_sf.sch), total W of each device
set w_n0 5.0;    set l_n0 2.0
set w_n1 8.0;    set l_n1 8.0
set w_p0 16.0;   set l_p0 8.0
set w_v 60.0;    set l_v 4.0
set w_p2 8.0;    set l_p2 8.0
set w_pr 8.0;    set l_pr 16.0
set w_p1 4.5
set w_rf 16.0;   set l_rf 2.0
set w_rp 32.0;   set l_rp 8.0
set w_rb 4.0;    set l_rb 1.0
set w_rs 96.0;   set l_rs 15.0
set w_rn 1.0;    set l_rn 8.0
set w_ri 8.0;    set l_ri 16.0
set w_rd 14.0;   set l_rd 4.0
set w_re 1.2;    set l_re 6.0
set w_rl 3.0;    set l_rl 2.0
set w_rt 1.0;    set l_rt 4.0
set w_t 20.0;    set l_t 4.0
set w_tp 8.0;    set l_tp 16.0
set w_t5 13.5
set w_sd 0.42;   set l_sd 15.0
set w_sp 4.0
set w_sk 0.42;   set l_sk 1.0
set l_ref 206.0
set l_r 61.0
set l_ptat 125.0
set c_rf 15.8

# floorplan
set cell bias_sf
set gap 1.5
set pitch 0.7
set x_left 0.0
set ports {ibias vcm vbp viref vshp vshn vtrk vdd vss}

source [file join [file dirname [info script]] draw.tcl]

set dn {vss vss vss}
set dp {vdd vdd vdd}

cellname create bias_sf
load bias_sf

# row 0: RRA and RRB side by side between dummy strips, the vshn sink
set x [folds 0 $x_left 0 $l_r {vss {rh rg} {rh rg} vss}]
devices 0 $x 0 nfet_01v8 $w_rn $l_rn 1 vss {{rh vshn vss}}

# row 1: RREF in four strips of 51.5 um in series, vbp sink, ibias diode. Each fold adds
# one end resistance (590 Ohm in the model), so the drawn RREF reads 0.8 % above the
# schematic's.
set y [next_row 0]
set x [folds 1 $x_left $y [expr {$l_ref / 4}] {vss {vr -a} {-b -a} {-b -c} {vss -c} vss}]
set x [devices 1 $x $y nfet_01v8 $w_n1 $l_n1 1 vss {{vbp ibias vss}}]
devices 1 $x $y nfet_01v8 $w_n0 $l_n0 1 vss {{ibias ibias vss}}

# row 2: RT in two strips of 62.5 um in series, ntr to vss, and the start-up's MSD. The
# fold adds one end resistance, 0.4 % of RT, which takes as much off MT5's current.
set y [next_row 1]
set x [folds 2 $x_left $y [expr {$l_ptat / 2}] {vss {ntr -a} {vss -a} vss}]
devices 2 $x $y nfet_01v8 $w_sd $l_sd 1 vss {{su ibias vss}}

# row 3: the PTAT pair as four units of MT2, MT1, four units of MT2, so MT1 sits on the
# centroid of MT2's eight, dummies at both ends
set y [next_row 2]
set mt1 {nt1 nt1 vss}
set mt2 {nt2 nt1 ntr}
devices 3 $x_left $y nfet_01v8_lvt $w_t $l_t 1 vss \
    [list $dn $mt2 $mt2 $mt2 $mt2 $mt1 $mt2 $mt2 $mt2 $mt2 $dn]

# row 4: the vcm diodes and MVI in units of W/2 as MV1 MV2 MVI MVI MV2 MV1, so all three
# share one centroid, then CRF and the shifter diode
set y [next_row 3]
set mv1 {vcm vcm vm}
set mv2 {vm vm vss}
set mvi {vir vcm vr}
set x [devices 4 $x_left $y nfet_01v8_lvt [expr {$w_v / 2}] $l_v 1 vss \
    [list $dn $mv1 $mv2 $mvi $mvi $mv2 $mv1 $dn]]
set x [mim 4 [expr {$x + 0.5}] $y rf $c_rf $c_rf]
devices 4 $x $y nfet_01v8 $w_rd $l_rd 1 vss {{rh rh rs}}

# row 5: replica follower in units of W/2 as MRF1 MRF2 MRF2 MRF1, its feedback MRB, the
# three units of MRE, the vtrk diode
set y [next_row 4]
set mrf {rf vcm rs}
set x [devices 5 $x_left $y nfet_01v8_lvt [expr {$w_rf / 2}] $l_rf 1 vss \
    [list $dn $mrf $mrf $mrf $mrf $dn]]
set x [devices 5 $x $y nfet_01v8_lvt $w_rb $l_rb 1 vss {{rs rf vss}}]
set x [devices 5 $x $y nfet_01v8 $w_re $l_re 1 vss {{rd rg rs} {rd rg rs} {rd rg rs}}]
devices 5 $x $y nfet_01v8 $w_rt $l_rt 1 vss {{vtrk vtrk vss}}

# row 6: the vbp mirror as MP0 MP2 MP2 MP0 in units of W/2, then MRP in units of W/4
set y [next_row 5]
set mp0 {{vbp vbp vdd}}
set mp2 {vcm vbp vdd}
set x [devices 6 $x_left $y pfet_01v8_lvt [expr {$w_p0 / 2}] $l_p0 1 vdd $mp0]
set x [devices 6 $x $y pfet_01v8_lvt [expr {$w_p2 / 2}] $l_p2 1 vdd [list $mp2 $mp2]]
set x [devices 6 $x $y pfet_01v8_lvt [expr {$w_p0 / 2}] $l_p0 1 vdd $mp0]
devices 6 $x $y pfet_01v8_lvt [expr {$w_rp / 4}] $l_rp 1 vdd \
    {{rf vbp vdd} {rf vbp vdd} {rf vbp vdd} {rf vbp vdd}}

# row 7: the I_ref mirror as MPR MP1 MP1 MPR in units of W/2, then the 1.5 I0 mirror MRL
# and MRM. At L = 16 the model gives narrow units a little more current per um (2.4 % from
# W = 8 to W = 4), and the schematic's single MP1 and MPR keep that difference, so both are
# drawn in units of half their width.
set y [next_row 6]
set mpr {{vir vir vdd}}
set mp1 {viref vir vdd}
set x [devices 7 $x_left $y pfet_01v8_lvt [expr {$w_pr / 2}] $l_pr 1 vdd $mpr]
set x [devices 7 $x $y pfet_01v8_lvt [expr {$w_p1 / 2}] $l_pr 1 vdd [list $mp1 $mp1]]
set x [devices 7 $x $y pfet_01v8_lvt [expr {$w_pr / 2}] $l_pr 1 vdd $mpr]
devices 7 $x $y pfet_01v8_lvt $w_rl $l_rl 1 vdd {{rd rd vdd} {vtrk rd vdd}}

# row 8: the PTAT mirror as MT5 MT3 MT4 MT5, MT5 in units of W/2
set y [next_row 7]
set mt3 {nt2 nt2 vdd}
set mt4 {nt1 nt2 vdd}
set mt5 {{viref nt2 vdd}}
set x [devices 8 $x_left $y pfet_01v8_lvt [expr {$w_t5 / 2}] $l_tp 1 vdd $mt5]
set x [devices 8 $x $y pfet_01v8_lvt $w_tp $l_tp 1 vdd [list $mt3 $mt4]]
set x [devices 8 $x $y pfet_01v8_lvt [expr {$w_t5 / 2}] $l_tp 1 vdd $mt5]
devices 8 $x $y pfet_01v8_lvt $w_sp $l_tp 1 vdd {{su nt2 vdd}}

# row 9: the start-up's kick MSK into nt1
set y [next_row 8]
devices 9 $x_left $y pfet_01v8 $w_sk $l_sk 1 vdd {{nt1 su vdd}}

# row 10: MRS in units of W/4, MRI
set y [next_row 9]
set x [devices 10 $x_left $y pfet_01v8_lvt [expr {$w_rs / 4}] $l_rs 1 vdd \
    {{rg vshp vdd} {rg vshp vdd} {rg vshp vdd} {rg vshp vdd}}]
devices 10 $x $y pfet_01v8_lvt $w_ri $l_ri 1 vdd {{rh vbp vdd}}

route
rails {0 1 2 3 4 5} {6 7 8 9 10}

# vshn has one pin, so its track is a bare via2 pad, below metal3's least area
lassign $::label(vshn) px py
wire metal3 0.3 [expr {$px - 1.0}] $py $px $py
set ::label(vshn) [list [expr {$px - 1.0}] $py]

# ports: each signal at the left end of its track, vdd and vss on their spines
foreach net {ibias vcm vbp viref vshp vshn vtrk} {
    lassign $::label($net) px py
    pin $net metal3 $px $py
}
pin vdd metal1 $::x_vdd $::y_vdd
pin vss metal1 $::x_vss -0.7

select top cell
drc check
drc catchup
puts "bias_sf: Magic DRC count [drc list count total]"
file mkdir build/gds
gds write build/gds/bias_sf.gds
quit -noprompt
