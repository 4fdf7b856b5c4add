# f2v layout

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/layout/place.tcl
set out $::env(LAYOUT_OUT)
set place::scratch $out/cells
file mkdir $place::scratch
drc off
snap internal
load f2v -silent

# Set the switch sizes: device, W, L and single-finger copies
set charge {pfet_01v8 1 0.3 1}
set charge_dummy {pfet_01v8 0.5 0.3 1}
set dump_n {nfet_01v8_lvt 0.5 0.5 1}
set dump_p {pfet_01v8 0.42 0.3 1}
set hp_switch {nfet_01v8 0.5 0.15 9}
set gp_switch {pfet_01v8 1 0.25 5}

# Set the left edge of the switch groups and of the resistor field
set sc_x 17.5
set field_x 80.0
set gp_x [expr {$field_x - 48.7}]

# R_hp's group starts right of the plate's vss drop at field_x + 46.9 and must end short of the
# reference's vss drop at field_x + 66.6, because the drops and the group's metal 1 cross the same
# lines.
set hp_x [expr {$field_x + 48.0}]

# Set the segment lengths
set hp_length 104
set gp_length 155
set ref_length 131.25

# Set the heights of the switch row, its taps and the metal 2 lines
set row_y -11.0
set tap_y -10.2
array set line {
    ref_jump -2.0
    gp_high -3.0
    hp_low -3.0
    vf -4.0
    vdd -5.0
    vref -6.0
    vss -7.0
    cs -8.0
}
set bottom -48.5

# Set the MIM grid
set grid_x 16.0
set grid_y -29.8
set pitch_x $place::mim_pitch_x
set pitch_y $place::mim_pitch_y

# Record where each net reaches its line
proc reach {net xs} {
    global reached
    foreach x $xs { lappend reached($net) $x }
}
proc tie {instance terminal net} {
    global line
    reach $net [place::drop $instance $terminal $line($net)]
}

# Tie a dummy's source to its drain over the channel, and its drain to a line
# Both contacts carry one net, and two vias side by side would break the metal spacing.
proc short {instance net} {
    lassign [lindex [place::terminal $instance s] 0] x1 y1 x2 y2
    lassign [lindex [place::terminal $instance d] 0] x3 y3 x4 y4
    place::wire metal1 0.23 [expr {($x1 + $x2) / 2.0}] $y2 [expr {($x3 + $x4) / 2.0}] $y2
    tie $instance d $net
}

# Place a switch group in the row, gates below
proc switch_group {name size x} {
    global row_y
    lassign $size device w l copies
    set width [expr {$l + 0.6}]
    set names {}
    set x [expr {$x + 0.7 + $width / 2.0}]
    for {set copy 1} {$copy <= $copies} {incr copy} {
        set instance [expr {$copies > 1 ? "$name$copy" : $name}]
        place::mos $instance $device $w $l $x $row_y below
        lappend names $instance
        set x [expr {$x + $width + 0.7}]
    }
    return $names
}
proc right_edge {names} {
    return [lindex [place::terminal [lindex $names end] extent] 2]
}

# Run a group's gates down to its port
proc gate_port {names net index} {
    global bottom
    set xs {}
    foreach name $names {
        lassign [lindex [place::terminal $name g] 0] x1 y1 x2 y2
        lappend xs [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
    }
    set x [lindex $xs 0]
    place::wire metal1 0.23 $x $y [lindex $xs end] $y
    place::wire metal1 0.23 $x $y $x $bottom
    place::pin $net metal1 [expr {$x - 0.115}] $bottom [expr {$x + 0.115}] [expr {$bottom + 0.5}] $index
}

# Draw a group's tap, and its well for PMOS
proc group_tap {names kind} {
    global tap_y row_y line
    set x1 [expr {[lindex [place::terminal [lindex $names 0] extent] 0] - 0.8}]
    set x2 [expr {[right_edge $names] + 0.8}]
    set ties [list [expr {$x1 + 0.25}] [expr {$x2 - 0.25}]]
    if {$kind eq "p"} {
        place::tap nsubdiff $x1 $x2 $tap_y $ties
        set low [tcl::mathfunc::min {*}[lmap name $names {lindex [place::terminal $name extent] 1}]]
        place::rect nwell [expr {$x1 - 0.3}] [expr {$low - 0.3}] [expr {$x2 + 0.3}] [expr {$tap_y + 0.5}]
        set net vdd
    } else {
        place::tap psubdiff $x1 $x2 $tap_y $ties
        set net vss
    }
    foreach x $ties {
        place::wire metal1 0.23 $x $tap_y $x $line($net)
        place::via via1 $x $line($net)
        reach $net $x
    }
}

# Place the switched capacitor in the lowest left slot of the grid
place::device XCS sky130_fd_pr__cap_mim_m3_1 $grid_x $grid_y origin w 15.6 l 15.6 bconnect 0

# Place the charge switch with its dummy, and the dump switch
set charge_pmos [switch_group CHARGE $charge $sc_x]
set charge_dummies [switch_group CHARGED $charge_dummy [right_edge $charge_pmos]]
set dump_pmos [switch_group DUMPP $dump_p [expr {[right_edge $charge_dummies] + 0.9}]]
set dump_nmos [switch_group DUMPN $dump_n [expr {[right_edge $dump_pmos] + 2.1}]]
foreach name $charge_pmos { tie $name d cs; tie $name s vdd }
foreach name $charge_dummies { short $name cs }
foreach name $dump_pmos { tie $name d vf; tie $name s cs }
foreach name $dump_nmos { tie $name d cs; tie $name s vf }
group_tap [concat $charge_pmos $charge_dummies $dump_pmos] p
group_tap $dump_nmos n

# Draw segments, dummies and the links between segments
# Every segment's lower end sits near y = 0, so that both ends of each run face the lines.
proc segment {name device length x args} {
    place::device $name sky130_fd_pr__$device $x [expr {$length / 2.0 + 2.2}] origin l $length guard 0 {*}$args
}
proc dummy {name side} {
    lassign [place::centre $name a] x ya
    lassign [place::centre $name b] x yb
    set edge [expr {$x + $side * 0.6}]
    place::wire metal1 0.3 $x $ya $edge $ya
    place::wire metal1 0.3 $x $yb $edge $yb
    place::wire metal1 0.3 $edge $ya $edge $::line(vss)
    place::via via1 $edge $::line(vss)
    reach vss $edge
}
proc link {left right terminal} {
    lassign [place::centre $left $terminal] x1 y
    lassign [place::centre $right $terminal] x2 y
    place::wire metal1 0.3 $x1 $y $x2 $y
}
proc series {names} {
    set terminal a
    foreach left [lrange $names 0 end-1] right [lrange $names 1 end] {
        link $left $right $terminal
        set terminal [expr {$terminal eq "a" ? "b" : "a"}]
    }
}

# Place R_hp with hp_low next to the reference
set hp_pitch 2.2
set x [expr {$field_x + 20.4}]
segment RHPD0 res_high_po_0p69 $hp_length $x
set hp {}
for {set i 1} {$i <= 4} {incr i} {
    segment RHP$i res_high_po_0p69 $hp_length [expr {$x + $i * $hp_pitch}]
    lappend hp RHP$i
}
segment RHPD1 res_high_po_0p69 $hp_length [expr {$x + 5 * $hp_pitch}]
dummy RHPD0 -1
dummy RHPD1 1
series $hp
tie RHP1 b vf
tie RHP4 b hp_low

# Place R_gp with gp_high at its left end
set gp_pitch 1.6
set x $field_x
segment RGPD0 res_generic_po $gp_length $x w 0.33
set gp {}
for {set i 1} {$i <= 8} {incr i} {
    segment RGP$i res_generic_po $gp_length [expr {$x + $i * $gp_pitch}] w 0.33
    lappend gp RGP$i
}
segment RGPD1 res_generic_po $gp_length [expr {$x + 9 * $gp_pitch}] w 0.33
dummy RGPD0 -1
dummy RGPD1 1
series $gp
tie RGP1 b gp_high
tie RGP8 b vf

# Place R_hp's switch under the reference and R_gp's left of R_gp
set hp_nmos [switch_group SWHP $hp_switch $hp_x]
foreach name $hp_nmos { tie $name d hp_low; tie $name s vss }
group_tap $hp_nmos n
set gp_pmos [switch_group SWGP $gp_switch $gp_x]
foreach name $gp_pmos { tie $name d gp_high; tie $name s vdd }
group_tap $gp_pmos p

# Place the reference arms in common centroid, A B B A four times, upper arm A
# Arm A turns on metal 2 at the top and on metal 1 at the bottom, and arm B the other
# way round, so that each jump crosses the other arm's links on another metal.
set ref_pitch 2.2
set x [expr {$field_x + 33.6}]
segment RREFD0 res_high_po_0p69 $ref_length $x
set upper {}
set lower {}
set index(upper) 1
set index(lower) 9
for {set position 0} {$position < 16} {incr position} {
    set arm [expr {($position % 4 == 0 || $position % 4 == 3) ? "upper" : "lower"}]
    set name RREF$index($arm)
    segment $name res_high_po_0p69 $ref_length [expr {$x + ($position + 1) * $ref_pitch}]
    lappend $arm $name
    incr index($arm)
}
segment RREFD1 res_high_po_0p69 $ref_length [expr {$x + 17 * $ref_pitch}]
dummy RREFD0 -1
dummy RREFD1 1
set jump_top [expr {[lindex [place::terminal RREF1 a] 3] + 1.0}]
proc jump {left right terminal y} {
    lassign [place::centre $left $terminal] x1 yc
    lassign [place::centre $right $terminal] x2 yc
    foreach x [list $x1 $x2] {
        place::wire metal1 0.23 $x $yc $x $y
        place::via via1 $x $y
    }
    place::wire metal2 0.3 $x1 $y $x2 $y
}
for {set i 0} {$i < 7} {incr i} {
    set left [lindex $upper $i]
    set right [lindex $upper [expr {$i + 1}]]
    if {$i % 2 == 0} { jump $left $right a $jump_top } else { link $left $right b }
    set left [lindex $lower $i]
    set right [lindex $lower [expr {$i + 1}]]
    if {$i % 2 == 0} { link $left $right a } else { jump $left $right b $line(ref_jump) }
}
tie [lindex $upper 0] b vdd
tie [lindex $upper end] b vref
tie [lindex $lower 0] b vref
tie [lindex $lower end] b vss

# Place C_ref and C_filt on one vss plate, 7 columns by 9 rows
# The lowest row holds the switched capacitor and C_ref, strapped down to the lower bar.
# The rows above hold C_filt, strapped up to the upper bar.
set ref_slots {}
for {set column 1} {$column < 7} {incr column} { lappend ref_slots [list $column 0] }
set filter_slots {}
for {set row 1} {$row < 9} {incr row} {
    for {set column 0} {$column < 7} {incr column} {
        if {$row == 8 && $column >= 5} continue
        lappend filter_slots [list $column $row]
    }
}
place::mim_units CREF $grid_x $grid_y $ref_slots
place::mim_units CFILT $grid_x $grid_y $filter_slots
set plate_left [expr {$grid_x - 15.93}]
set plate_right [expr {$grid_x + 6 * $pitch_x + 15.93}]
set plate_bottom [expr {$grid_y - 15.2}]
set plate_top [expr {$grid_y + 8 * $pitch_y + 15.2}]
place::rect metal3 $plate_left $plate_bottom $plate_right $plate_top
set bar_low [expr {$plate_bottom - 2.0}]
set bar_high [expr {$plate_top + 2.0}]
for {set column 0} {$column < 7} {incr column} {
    set strap [expr {$grid_x + $column * $pitch_x - 0.7}]
    set width [expr {$column == 0 ? 2.0 : 4.0}]
    place::wire metal4 $width $strap $bar_low $strap $grid_y
    place::wire metal4 4.0 $strap [expr {$grid_y + $pitch_y}] $strap $bar_high
}
set first [expr {$grid_x + $pitch_x - 0.7}]
set last [expr {$grid_x + 6 * $pitch_x - 0.7}]
place::wire metal4 2.0 $first $bar_low $last $bar_low

# Carry the top plates down through metal 3 islands off the plate
proc island {x y} {
    place::rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    place::via via3 $x $y
    place::via via2 $x $y
}
proc down {net x y} {
    island $x $y
    place::wire metal2 0.3 $x $y $x $::line($net)
    reach $net $x
}
set cs_x [expr {$grid_x - 0.7}]
down cs $cs_x $bar_low
set vref_x [expr {$field_x + 75.0}]
down vref $vref_x $bar_low
set vf_x 4.0
place::wire metal4 2.0 $vf_x $bar_high $last $bar_high
island $vf_x $bar_high
place::wire metal2 0.3 $vf_x $bar_high $vf_x $bottom
reach vf $vf_x

# Tie the plate to vss at a gap between units
set plate_via_x [expr {$grid_x + floor(($vref_x - $grid_x - 14.9) / $pitch_x) * $pitch_x + 14.9}]
set plate_via_y [expr {$grid_y + 15.5}]
place::via via2 $plate_via_x $plate_via_y
place::wire metal2 0.3 $plate_via_x $plate_via_y $plate_via_x $line(vss)
reach vss $plate_via_x

# Label the ports at the bottom edge
# Supplies and vref leave their lines on metal 1, which crosses the lines below them.
proc line_port {net x index} {
    global line bottom
    place::via via1 $x $line($net)
    place::wire metal1 0.23 $x $line($net) $x $bottom
    reach $net $x
    place::pin $net metal1 [expr {$x - 0.115}] $bottom [expr {$x + 0.115}] [expr {$bottom + 0.5}] $index
}
line_port vdd 12.0 1
line_port vss 10.0 2
gate_port $charge_dummies phi1 3
gate_port $charge_pmos phi1_b 4
gate_port $dump_nmos phi2 5
gate_port $dump_pmos phi2_b 6
gate_port $hp_nmos sel_hp 7
gate_port $gp_pmos sel_gp_b 8
place::pin vf metal2 [expr {$vf_x - 0.15}] $bottom [expr {$vf_x + 0.15}] [expr {$bottom + 0.5}] 9
line_port vref 8.0 10

# Draw the lines
foreach net [array names reached] {
    set xs $reached($net)
    place::wire metal2 0.3 [tcl::mathfunc::min {*}$xs] $line($net) [tcl::mathfunc::max {*}$xs] $line($net)
}

place::finish f2v $out
