# integrator layout

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/layout/place.tcl
set out $::env(LAYOUT_OUT)
set place::scratch $out/cells
file mkdir $place::scratch
drc off
snap internal
load integrator -silent

# Set the OTA's rows
set nmos_y 0.0
set pmos_y 31.325
set nmos_tap -0.73
set pmos_tap 32.055
set row_end 182.72

# Set the metal 2 lines below, between and above the rows
# The pair's gates take the first lines between the rows, inside the bias lines, and
# a vss shield runs between them and the chopper clocks, so that no clock edge
# couples into ga or gb.
array set below {
    nbias -1.73  vss -2.43  pcas -3.13  tail -3.83  ncas -4.53  vref -5.23  gb -5.93
    ninv -6.63  ga -7.33  xa -8.03  xb -8.73  ya -9.43  yb -10.13  da -10.83  sa -11.53
    o1 -12.23  sb -12.93  ma -13.63  mb -14.33  vctl -15.03
}
array set between {
    nbias 9.44  ga 10.14  gb 10.84  ncas 11.54  da 12.24  o1 12.94  ibias 13.64  pcas 14.34
    vss 15.04  ch1 15.74  ch1_b 16.44  ch2 17.14  ch2_b 17.84
}
array set above {
    ibias 33.055  vdd 33.755  nbias 34.455  ncas 35.155  pcas 35.855  vref 36.555  gb 37.255
    ninv 37.955  ga 38.655  xa 39.355  xb 40.055  ya 40.755  yb 41.455  da 42.155  o1 42.855
    vctl 43.555
}

# Set the metal 3 columns right of the rows
set column_x 184.22
set index 0
foreach net {ch1 ch1_b ch2 ch2_b da ga gb ibias nbias ncas ninv o1 pcas vctl vdd vref vss xa xb ya yb} {
    set column($net) [expr {$column_x + $index * 1.0}]
    incr index
}
set port_y -16.5

# Set the MIM grid
# C_int fills the top ten of twelve rows. The two lowest rows leave the OTA uncovered,
# so that no chopper clock runs under ninv, and hold the Miller capacitor at the right.
set grid_x 14.0
set grid_y 2.0
set pitch_x $place::mim_pitch_x
set pitch_y $place::mim_pitch_y

# Record where each net reaches a line
proc tie {instance terminal side net} {
    upvar #0 $side lines
    global reached
    foreach x [place::drop $instance $terminal $lines($net)] {
        lappend reached($side,$net) $x
    }
}
proc nmos {name device w l x drain gate source} {
    place::mos $name $device $w $l $x $::nmos_y above
    tie $name d below $drain
    tie $name g between $gate
    tie $name s below $source
}
proc pmos {name device w l x drain gate source} {
    place::mos $name $device $w $l $x $::pmos_y below
    tie $name d above $drain
    tie $name g between $gate
    tie $name s above $source
}

# Place R_in under C_int, ten segments between dummies with both ends at the bottom
set rin_x 238.0
set rin_pitch 2.0
set rin_y 52.0
proc rin_segment {name x} {
    place::device $name sky130_fd_pr__res_high_po_0p35 $x [expr {$::rin_y + 149 / 2.0 + 2.2}] origin l 149 guard 0
}
rin_segment XRIND0 $rin_x
for {set i 10} {$i >= 1} {incr i -1} {
    rin_segment XR$i [expr {$rin_x + (11 - $i) * $rin_pitch}]
}
rin_segment XRIND1 [expr {$rin_x + 11 * $rin_pitch}]
for {set i 1} {$i < 10} {incr i} {
    set end [expr {$i % 2 ? "a" : "b"}]
    lassign [place::centre XR$i $end] x1 y
    lassign [place::centre XR[expr {$i + 1}] $end] x2 y
    place::wire metal1 0.3 $x1 $y $x2 $y
}

# Tie the dummies to the vss column under the plate
set vss_y 46.8
foreach name {XRIND0 XRIND1} side {-0.8 0.8} {
    lassign [place::centre $name a] x ya
    lassign [place::centre $name b] x yb
    set edge [expr {$x + $side}]
    place::wire metal1 0.3 $x $ya $edge $ya
    place::wire metal1 0.3 $x $yb $edge $yb
    place::wire metal1 0.3 $edge $ya $edge $vss_y
    place::via via1 $edge $vss_y
}
place::wire metal3 0.4 $column(vss) $between(vss) $column(vss) $vss_y
place::via via2 $column(vss) $vss_y
place::wire metal2 0.3 $column(vss) $vss_y [expr {$rin_x + 11 * $rin_pitch + 0.8}] $vss_y

# Run the ninv end to the ninv column
set ninv_y 47.8
set ninv_x [lindex [place::drop XR10 b $ninv_y] 0]
place::wire metal2 0.3 $column(ninv) $ninv_y $ninv_x $ninv_y
place::via via2 $column(ninv) $ninv_y

# Run the vf end down past the Miller capacitor to the bottom edge
set vf_turn 20.0
set vf_x 230.0
set rin_end [lindex [place::drop XR1 b $vf_turn] 0]
place::path metal2 0.3 $rin_end $vf_turn $vf_x $vf_turn $vf_x $port_y

# Place C_int on the ninv plate
set cint_slots {}
for {set row 2} {$row < 12} {incr row} {
    for {set column_index 0} {$column_index < 11} {incr column_index} {
        lappend cint_slots [list $column_index $row]
    }
}
place::mim_units CINT $grid_x $grid_y $cint_slots
set plate_left [expr {$grid_x - 15.93}]
set plate_right [expr {$grid_x + 10 * $pitch_x + 15.93}]
set plate_bottom [expr {$grid_y + 2 * $pitch_y - 15.2}]
set plate_top [expr {$grid_y + 11 * $pitch_y + 15.2}]
place::rect metal3 $plate_left $plate_bottom $plate_right $plate_top
place::wire metal3 0.6 $column(ninv) $above(ninv) $column(ninv) [expr {$plate_bottom + 1.0}]

# Strap the top plates to a bar above the grid
set bar [expr {$plate_top + 2.0}]
set vctl_y 47.1
for {set column_index 0} {$column_index < 11} {incr column_index} {
    set strap [expr {$grid_x + $column_index * $pitch_x - 0.7}]
    set start [expr {$column_index >= 8 ? $grid_y : $grid_y + 2 * $pitch_y}]
    if {$column_index == 6} { set start $vctl_y }
    place::wire metal4 4.0 $strap $start $strap $bar
}
set first [expr {$grid_x - 0.7}]
set last [expr {$grid_x + 10 * $pitch_x - 0.7}]
place::wire metal4 2.0 $first $bar $last $bar

# Place the bias devices
pmos MPB01 pfet_01v8_lvt 4 8 4.29 ibias ibias vdd
pmos MPB02 pfet_01v8_lvt 4 8 13.57 ibias ibias vdd
pmos MPB11 pfet_01v8_lvt 4 8 24.11 nbias ibias vdd
pmos MPB12 pfet_01v8_lvt 4 8 34.67 nbias ibias vdd
nmos MNB11 nfet_01v8 1 4 2.29 nbias nbias vss
nmos MNB12 nfet_01v8 1 4 7.57 nbias nbias vss
pmos MPB2 pfet_01v8_lvt 4 8 44.95 ncas ibias vdd
nmos MNB2 nfet_01v8 0.42 14 44.25 ncas ncas vss
nmos MNB3 nfet_01v8 1 4 12.85 pcas nbias vss
pmos MPB3 pfet_01v8_lvt 0.42 10 55.23 pcas pcas vdd

# Place the tail and the input pair, A B B A A B B A
foreach name {MNT1 MNT2 MNT3 MNT4} x {18.13 23.41 28.69 33.97} {
    nmos $name nfet_01v8 1 4 $x tail nbias vss
}
foreach name {MA1 MB1 MB2 MA2 MA3 MB3 MB4 MA4} x {57.79 63.07 68.35 73.63 78.91 84.19 89.47 94.75} {
    if {[string index $name 1] eq "A"} {
        nmos $name nfet_01v8_lvt 8 4 $x xa ga tail
    } else {
        nmos $name nfet_01v8_lvt 8 4 $x xb gb tail
    }
}

# Place the loads
foreach name {MPA1 MPA2 MPA3} x {69.225 79.61 90.17} {
    pmos $name pfet_01v8_lvt 4 8 $x xa ibias vdd
}
foreach name {MPBB1 MPBB2 MPBB3} x {100.535 109.815 119.095} {
    pmos $name pfet_01v8_lvt 4 8 $x xb ibias vdd
}

# Place the folded cascode and its mirror
pmos MPCA pfet_01v8_lvt 12 3 137.83 da pcas ya
pmos MPCB pfet_01v8_lvt 12 3 143.11 o1 pcas yb
nmos MNCA nfet_01v8 4 2 108.01 da ncas sa
nmos MNCB nfet_01v8 4 2 111.29 o1 ncas sb
nmos MNA nfet_01v8 1 4 121.29 ma da vss
nmos MNB nfet_01v8 1 4 126.57 mb da vss

# Place the second stage
foreach name {MN61 MN62 MN63 MN64} x {131.85 137.13 142.41 147.69} {
    nmos $name nfet_01v8 1 4 $x vctl o1 vss
}
foreach name {MP61 MP62 MP63 MP64} x {149.89 159.17 168.45 177.73} {
    pmos $name pfet_01v8_lvt 4 8 $x vctl ibias vdd
}

# Place the input chopper on both sides of the pair
nmos SI1N nfet_01v8_lvt 1 0.35 52.705 vref ch1 gb
pmos SI1P pfet_01v8_lvt 1 0.35 61.685 vref ch1_b gb
nmos SI2N nfet_01v8_lvt 1 0.35 54.335 ninv ch1 ga
pmos SI2P pfet_01v8_lvt 1 0.35 63.77 ninv ch1_b ga
nmos SI3N nfet_01v8_lvt 1 0.35 98.205 vref ch2 ga
pmos SI3P pfet_01v8_lvt 1 0.35 124.55 vref ch2_b ga
nmos SI4N nfet_01v8_lvt 1 0.35 99.835 ninv ch2 gb
pmos SI4P pfet_01v8_lvt 1 0.35 127.27 ninv ch2_b gb

# Place the output chopper
nmos SO1N nfet_01v8 0.42 0.15 101.365 xa ch2_b ya
pmos SO1P pfet_01v8 0.42 0.15 128.8 xa ch2 ya
nmos SO2N nfet_01v8 0.42 0.15 102.795 xb ch2_b yb
pmos SO2P pfet_01v8 0.42 0.15 130.23 xb ch2 yb
nmos SO3N nfet_01v8 0.42 0.15 104.225 xa ch1_b yb
pmos SO3P pfet_01v8 0.42 0.15 132.55 xa ch1 yb
nmos SO4N nfet_01v8 0.42 0.15 105.655 xb ch1_b ya
pmos SO4P pfet_01v8 0.42 0.15 133.98 xb ch1 ya

# Place the mirror chopper
nmos SM1N nfet_01v8 0.42 0.15 113.645 ma ch2_b sa
nmos SM2N nfet_01v8 0.42 0.15 115.075 mb ch2_b sb
nmos SM3N nfet_01v8 0.42 0.15 116.505 ma ch1_b sb
nmos SM4N nfet_01v8 0.42 0.15 117.935 mb ch1_b sa

# Place the nulling resistor between the OTA and the Miller capacitor
set rz_x 212.0
place::device XRZ sky130_fd_pr__res_high_po_0p35 $rz_x 22.0 origin l 40 guard 0

# Place the Miller capacitor on its own plate
place::mim_units CC $grid_x $grid_y {{8 0} {9 0} {10 0}}
set cc_left [expr {$grid_x + 8 * $pitch_x - 15.93}]
place::rect metal3 $cc_left [expr {$grid_y - 15.2}] $plate_right [expr {$grid_y + 15.2}]

# Draw the well and the taps
# Each tap is stitched to its supply line at both ends, where no drop passes.
place::rect nwell -1.5 [expr {18.84 - 0.4}] [expr {$row_end + 1.0}] [expr {$pmos_tap + 0.6}]
foreach {tap diffusion side net} [list $nmos_tap psubdiff below vss $pmos_tap nsubdiff above vdd] {
    place::tap $diffusion -1.0 [expr {$row_end + 0.5}] $tap [list -0.6 [expr {$row_end + 0.1}]]
    set y [set ${side}($net)]
    foreach x [list -0.6 [expr {$row_end + 0.1}]] {
        place::wire metal1 0.23 $x $tap $x $y
        place::via via1 $x $y
        lappend reached($side,$net) $x
    }
}
lappend reached(between,vss) -0.6

# Join each net's lines on its column, and run the ports down to the bottom edge
foreach name [array names reached] {
    lassign [split $name ,] side net
    if {![info exists column($net)]} continue
    set y [set ${side}($net)]
    lappend reached($name) $column($net)
    lappend heights($net) $y
    place::via via2 $column($net) $y
}
set ports {vdd vss ibias vref ch1 ch1_b ch2 ch2_b vctl}
foreach net [array names heights] {
    set low [tcl::mathfunc::min {*}$heights($net)]
    set high [tcl::mathfunc::max {*}$heights($net)]
    if {$net in $ports} { set low $port_y }
    place::wire metal3 0.4 $column($net) $low $column($net) $high
}

# Draw the lines
foreach name [array names reached] {
    lassign [split $name ,] side net
    set y [set ${side}($net)]
    set xs $reached($name)
    place::wire metal2 0.3 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
}

# Run vctl up to the strap of the seventh column
set strap [expr {$grid_x + 6 * $pitch_x - 0.7}]
place::wire metal3 0.4 $column(vctl) $above(vctl) $column(vctl) $vctl_y
place::via via3 $column(vctl) $vctl_y
place::wire metal4 1.0 $column(vctl) $vctl_y $strap $vctl_y

# Run o1 to the nulling resistor, and its far end to the Miller plate
set o1_y 45.5
place::wire metal3 0.4 $column(o1) $above(o1) $column(o1) $o1_y
place::via via2 $column(o1) $o1_y
set top [lindex [place::drop XRZ a $o1_y] 0]
place::wire metal2 0.3 $column(o1) $o1_y $top $o1_y
lassign [place::centre XRZ b] x y
place::via via1 $x $y
place::via via2 $x $y
place::wire metal3 0.5 $x $y [expr {$grid_x + 8 * $pitch_x}] $y

# Label the ports
set index 0
foreach net {vdd vss ibias} {
    set x $column($net)
    place::pin $net metal3 [expr {$x - 0.2}] $port_y [expr {$x + 0.2}] [expr {$port_y + 0.4}] [incr index]
}
place::pin vf metal2 [expr {$vf_x - 0.15}] $port_y [expr {$vf_x + 0.15}] [expr {$port_y + 0.4}] [incr index]
foreach net {vref ch1 ch1_b ch2 ch2_b vctl} {
    set x $column($net)
    place::pin $net metal3 [expr {$x - 0.2}] $port_y [expr {$x + 0.2}] [expr {$port_y + 0.4}] [incr index]
}

place::finish integrator $out
