# integrator layout

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/layout/place.tcl
set out $::env(LAYOUT_OUT)
set place::scratch $out/cells
file mkdir $place::scratch
drc off
snap internal
load integrator -silent

# OTA transistors: instance, device, W, L, fingers, copies, drain, gate, source
# The input pair sits in common centroid, A B B A A B B A, between the halves of
# the input chopper, which pairs its switches the same way.
set nmos {
    MNB1  nfet_01v8      1    4    1  2  nbias nbias vss
    MNB3  nfet_01v8      1    4    1  1  pcas  nbias vss
    MNT   nfet_01v8      1    4    1  4  tail  nbias vss
    MNB2  nfet_01v8      0.42 14   1  1  ncas  ncas  vss
    SI1N  nfet_01v8_lvt  1    0.35 1  1  vref  ch1   gb
    SI2N  nfet_01v8_lvt  1    0.35 1  1  ninv  ch1   ga
    MA1   nfet_01v8_lvt  8    4    1  1  xa    ga    tail
    MB1   nfet_01v8_lvt  8    4    1  1  xb    gb    tail
    MB2   nfet_01v8_lvt  8    4    1  1  xb    gb    tail
    MA2   nfet_01v8_lvt  8    4    1  1  xa    ga    tail
    MA3   nfet_01v8_lvt  8    4    1  1  xa    ga    tail
    MB3   nfet_01v8_lvt  8    4    1  1  xb    gb    tail
    MB4   nfet_01v8_lvt  8    4    1  1  xb    gb    tail
    MA4   nfet_01v8_lvt  8    4    1  1  xa    ga    tail
    SI3N  nfet_01v8_lvt  1    0.35 1  1  vref  ch2   ga
    SI4N  nfet_01v8_lvt  1    0.35 1  1  ninv  ch2   gb
    SO1N  nfet_01v8      0.42 0.15 1  1  xa    ch2_b ya
    SO2N  nfet_01v8      0.42 0.15 1  1  xb    ch2_b yb
    SO3N  nfet_01v8      0.42 0.15 1  1  xa    ch1_b yb
    SO4N  nfet_01v8      0.42 0.15 1  1  xb    ch1_b ya
    MNCA  nfet_01v8      4    2    1  1  da    ncas  sa
    MNCB  nfet_01v8      4    2    1  1  o1    ncas  sb
    SM1N  nfet_01v8      0.42 0.15 1  1  ma    ch2_b sa
    SM2N  nfet_01v8      0.42 0.15 1  1  mb    ch2_b sb
    SM3N  nfet_01v8      0.42 0.15 1  1  ma    ch1_b sb
    SM4N  nfet_01v8      0.42 0.15 1  1  mb    ch1_b sa
    MNA   nfet_01v8      1    4    1  1  ma    da    vss
    MNB   nfet_01v8      1    4    1  1  mb    da    vss
    MN6   nfet_01v8      1    4    1  4  vctl  o1    vss
}
set pmos {
    MPB0  pfet_01v8_lvt  4    8    1  2  ibias ibias vdd
    MPB1  pfet_01v8_lvt  4    8    1  2  nbias ibias vdd
    MPB2  pfet_01v8_lvt  4    8    1  1  ncas  ibias vdd
    MPB3  pfet_01v8_lvt  0.42 10   1  1  pcas  pcas  vdd
    SI1P  pfet_01v8_lvt  1    0.35 1  1  vref  ch1_b gb
    SI2P  pfet_01v8_lvt  1    0.35 1  1  ninv  ch1_b ga
    MPA   pfet_01v8_lvt  4    8    1  3  xa    ibias vdd
    MPBB  pfet_01v8_lvt  4    8    1  3  xb    ibias vdd
    SI3P  pfet_01v8_lvt  1    0.35 1  1  vref  ch2_b ga
    SI4P  pfet_01v8_lvt  1    0.35 1  1  ninv  ch2_b gb
    SO1P  pfet_01v8      0.42 0.15 1  1  xa    ch2   ya
    SO2P  pfet_01v8      0.42 0.15 1  1  xb    ch2   yb
    SO3P  pfet_01v8      0.42 0.15 1  1  xa    ch1   yb
    SO4P  pfet_01v8      0.42 0.15 1  1  xb    ch1   ya
    MPCA  pfet_01v8_lvt  12   3    1  1  da    pcas  ya
    MPCB  pfet_01v8_lvt  12   3    1  1  o1    pcas  yb
    MP6   pfet_01v8_lvt  4    8    1  4  vctl  ibias vdd
}

# Place the OTA
# The pair's gates take the middle channel's first tracks between two bias lines, and a
# vss shield stands between the bias lines and the chopper clocks, so that no clock edge
# couples into ga or gb along their run to the columns.
set ota [place::transistors $nmos $pmos {vdd vss ibias vref ninv ch1 ch1_b ch2 ch2_b vctl o1} {
    middle {nbias ga gb ncas da o1 ibias pcas vss ch1 ch1_b ch2 ch2_b}
}]
set jumper [dict get $ota columns]
set top_end [expr {[dict get $ota top] - 2.0}]
set jumper_end [dict get $ota right]

# Compensation: nulling resistor and Miller capacitor right of the jumpers
# The Miller capacitor is a column of units on one bottom plate, strapped by the vctl wire.
set ota_top [expr {$top_end + 2.0}]
set rz_x [expr {$jumper_end + 3.0}]
place::device XRZ sky130_fd_pr__res_high_po_0p35 $rz_x [expr {$ota_top + 24.0}] origin l 40 guard 0
set cc_x [expr {$rz_x + 20.0}]
set cc_y [expr {[lindex [place::centre XRZ a] 1] - 6.0}]
set miller_units 3
for {set i 0} {$i < $miller_units} {incr i} {
    place::device XCC$i sky130_fd_pr__cap_mim_m3_1 $cc_x [expr {$cc_y + $i * 32.0}] origin w 30 l 30 bconnect 0
}
set cc_top [expr {$cc_y + ($miller_units - 1) * 32.0 + 15.5}]
place::rect metal3 [expr {$cc_x - 15.5}] [expr {$cc_y - 15.5}] [expr {$cc_x + 15.5}] $cc_top

# Run o1 from its jumper to the resistor's lower end
lassign [place::centre XRZ b] x y
place::via via2 [dict get $jumper o1] $ota_top
place::wire metal2 0.3 [dict get $jumper o1] $ota_top $x $ota_top
place::via via1 $x $ota_top
place::wire metal1 0.23 $x $ota_top $x $y

# Join the resistor's upper end to the capacitor's bottom plate on metal 3
lassign [place::centre XRZ a] x y
place::via via1 $x $y
place::via via2 $x $y
place::wire metal3 0.5 $x $y $cc_x $y

# Input resistor, ten segments in series with a dummy tied to vss at each end
set rin_x [expr {$cc_x + 22.0}]
set rin_pitch 2.0
set rin_y [expr {$ota_top - 72.0}]
for {set i 0} {$i < 12} {incr i} {
    place::device XRIN$i sky130_fd_pr__res_high_po_0p35 [expr {$rin_x + $i * $rin_pitch}] $rin_y origin l 149 guard 0
}
set vss_y [dict get $ota vss]
foreach i {0 11} {
    lassign [place::centre XRIN$i a] x ya
    lassign [place::centre XRIN$i b] x yb
    set side [expr {$i == 0 ? -0.8 : 0.8}]
    place::wire metal1 0.3 $x $ya [expr {$x + $side}] $ya
    place::wire metal1 0.3 $x $yb [expr {$x + $side}] $yb
    place::wire metal1 0.3 [expr {$x + $side}] $ya [expr {$x + $side}] $yb
    place::via via1 [expr {$x + $side}] $vss_y
}
place::wire metal2 0.3 [dict get $jumper vss] $vss_y [expr {$rin_x + 11 * $rin_pitch + 0.8}] $vss_y
for {set i 1} {$i < 10} {incr i} {
    set end [expr {$i % 2 ? "b" : "a"}]
    lassign [place::centre XRIN$i $end] x1 y
    lassign [place::centre XRIN[expr {$i + 1}] $end] x2 y
    place::wire metal1 0.3 $x1 $y $x2 $y
}

# Integrating capacitor, an array of 110 units on one bottom plate
set unit_pitch 32.0
set array_x 16.0
set array_y [expr {$cc_top + 36.0}]
set array [place::mim_array CINT $array_x $array_y 10 11]
set array_bottom [dict get $array bottom]
set bar_low [dict get $array low]

# Run ninv up to the bottom plate, from the OTA and from the input resistor
place::wire metal3 0.6 [dict get $jumper ninv] $ota_top [dict get $jumper ninv] [expr {$array_bottom + 1.0}]
lassign [place::centre XRIN10 a] x y
place::via via1 $x $y
place::via via2 $x $y
place::wire metal3 0.6 $x $y $x [expr {$array_bottom + 1.0}]

# Run vctl on metal 4 from its jumper to the Miller capacitor and the array
set vctl_y [expr {$ota_top + 1.0}]
place::wire metal3 0.4 [dict get $jumper vctl] $ota_top [dict get $jumper vctl] $vctl_y
place::via via3 [dict get $jumper vctl] $vctl_y
place::wire metal4 1.0 [dict get $jumper vctl] $vctl_y $cc_x $vctl_y
place::wire metal4 1.0 $cc_x $vctl_y $cc_x $cc_y
place::wire metal4 2.0 $cc_x $cc_y $cc_x $bar_low

# Ports
set index 1
foreach net {vdd vss ibias vref ch1 ch1_b ch2 ch2_b} {
    set x [dict get $jumper $net]
    place::pin $net metal3 [expr {$x - 0.2}] [expr {$ota_top - 0.4}] [expr {$x + 0.2}] $ota_top [incr index]
}
lassign [place::terminal XRIN1 a] x1 y1 x2 y2
place::pin vf metal1 $x1 $y1 $x2 $y2 [incr index]
place::pin vctl metal4 [expr {$cc_x - 1.0}] [expr {$vctl_y - 0.5}] [expr {$cc_x + 1.0}] [expr {$vctl_y + 0.5}] [incr index]

place::finish integrator $out
