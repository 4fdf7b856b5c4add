# f2v layout

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/layout/place.tcl
set out $::env(LAYOUT_OUT)
set place::scratch $out/cells
file mkdir $place::scratch
drc off
snap internal
load f2v -silent

# Sizes, as in the schematic
set hp_segments 4
set hp_length 104
set gp_segments 8
set gp_length 155
set ref_segments 8
set ref_length 131.25
set filter_units 54
set ref_units 6

# Switches: instance, device, W, L, fingers, copies, drain, gate, source
# The resistor switches are drawn as single-finger copies, because the PDK's cell
# staggers the gate contacts of short fingers above and below the channel.
set nmos {
    CHARGEN nfet_01v8_lvt 0.5  0.5  1 1 vdd     phi1     cs
    DUMPN   nfet_01v8_lvt 0.5  0.5  1 1 cs      phi2     vf
    SWHP    nfet_01v8     1.1  0.15 1 2 hp_low  sel_hp   vss
}
set pmos {
    CHARGEP pfet_01v8     0.42 0.3  1 1 cs      phi1_b   vdd
    DUMPP   pfet_01v8     0.42 0.3  1 1 vf      phi2_b   cs
    SWGP    pfet_01v8_hvt 5    0.15 1 2 gp_high sel_gp_b vdd
}
set switches [place::transistors $nmos $pmos {vdd vss phi1 phi1_b phi2 phi2_b sel_hp sel_gp_b cs vf hp_low gp_high}]
set column [dict get $switches columns]
set block_top [dict get $switches top]
set block_right [dict get $switches right]
set vss_y [dict get $switches vss]

# Switched capacitor beside the switches
set cs_x [expr {$block_right + 10.0}]
set cs_y 4.0
place::device XCS sky130_fd_pr__cap_mim_m3_1 $cs_x $cs_y origin w 15.6 l 15.6 bconnect 0
set cs_wire [expr {$block_top + 0.5}]
place::wire metal3 0.4 [dict get $column cs] $block_top [dict get $column cs] $cs_wire
place::via via3 [dict get $column cs] $cs_wire
place::wire metal4 1.0 [dict get $column cs] $cs_wire $cs_x $cs_wire
place::wire metal4 1.0 $cs_x $cs_wire $cs_x $cs_y

# Resistor field: R_hp, R_gp and the reference, each run with a dummy at both ends
# Segments stand side by side with their lower ends on y = 0.
set x [expr {$cs_x + 14.0}]
proc segment {name device x length params} {
    place::device $name sky130_fd_pr__$device $x [expr {$length / 2.0}] origin l $length guard 0 {*}$params
}
proc dummy {name} {
    # Tie both ends to the vss line below the field
    global vss_y
    lassign [place::centre $name a] x ya
    lassign [place::centre $name b] x yb
    place::wire metal1 0.3 $x $ya [expr {$x + 0.6}] $ya
    place::wire metal1 0.3 $x $yb [expr {$x + 0.6}] $yb
    place::wire metal1 0.3 [expr {$x + 0.6}] $ya [expr {$x + 0.6}] $vss_y
    place::via via1 [expr {$x + 0.6}] $vss_y
}
proc chain {names first} {
    # Join the segments in series, alternating lower and upper ends
    set end [expr {$first eq "a" ? "b" : "a"}]
    foreach left [lrange $names 0 end-1] right [lrange $names 1 end] {
        lassign [place::centre $left $end] x1 y
        lassign [place::centre $right $end] x2 y
        place::wire metal1 0.3 $x1 $y $x2 $y
        set end [expr {$end eq "a" ? "b" : "a"}]
    }
}

set hp_pitch 2.2
segment RHPD0 res_high_po_0p69 $x $hp_length {}
set hp {}
for {set i 1} {$i <= $hp_segments} {incr i} {
    segment RHP$i res_high_po_0p69 [expr {$x + $i * $hp_pitch}] $hp_length {}
    lappend hp RHP$i
}
segment RHPD1 res_high_po_0p69 [expr {$x + ($hp_segments + 1) * $hp_pitch}] $hp_length {}
dummy RHPD0
dummy RHPD1
chain $hp a
set x [expr {$x + ($hp_segments + 3) * $hp_pitch}]

set gp_pitch 1.6
segment RGPD0 res_generic_po $x $gp_length {w 0.33}
set gp {}
for {set i 1} {$i <= $gp_segments} {incr i} {
    segment RGP$i res_generic_po [expr {$x + $i * $gp_pitch}] $gp_length {w 0.33}
    lappend gp RGP$i
}
segment RGPD1 res_generic_po [expr {$x + ($gp_segments + 1) * $gp_pitch}] $gp_length {w 0.33}
dummy RGPD0
dummy RGPD1
chain $gp a
set x [expr {$x + ($gp_segments + 3) * $gp_pitch}]

# Reference arms interdigitated in pairs, A A B B A A B B, upper arm A
set ref_pitch 2.2
segment RREFD0 res_high_po_0p69 $x $ref_length {}
set upper {}
set lower {}
set position 1
for {set pair 0} {$pair < $ref_segments} {incr pair} {
    set arm [expr {$pair % 2 ? "lower" : "upper"}]
    foreach k {0 1} {
        set name RREF[string toupper [string index $arm 0]][llength [set $arm]]
        segment $name res_high_po_0p69 [expr {$x + $position * $ref_pitch}] $ref_length {}
        lappend $arm $name
        incr position
    }
}
segment RREFD1 res_high_po_0p69 [expr {$x + $position * $ref_pitch}] $ref_length {}
dummy RREFD0
dummy RREFD1
set field_right [expr {$x + ($position + 1) * $ref_pitch}]
place::wire metal2 0.3 [dict get $column vss] $vss_y $field_right $vss_y

# Join each arm: pairs on metal 1 below, pair to pair on metal 2 above
set ref_top [expr {[lindex [place::terminal RREFU0 a] 3]}]
foreach arm {upper lower} height [list [expr {$ref_top + 1.0}] [expr {$ref_top + 2.0}]] {
    set names [set $arm]
    for {set i 0} {$i < [llength $names]} {incr i 2} {
        chain [lrange $names $i [expr {$i + 1}]] a
    }
    for {set i 1} {$i < [llength $names] - 1} {incr i 2} {
        lassign [place::centre [lindex $names $i] a] x1 y
        lassign [place::centre [lindex $names [expr {$i + 1}]] a] x2 y
        foreach xe [list $x1 $x2] {
            place::wire metal1 0.23 $xe $y $xe $height
            place::via via1 $xe $height
        }
        place::wire metal2 0.3 $x1 $height $x2 $height
    }
}

# Band of metal 2 lines above the field, one for each shared net
set band [expr {max($gp_length, $hp_length, $ref_length) + 6.0}]
set nets {vss vdd vref hp_low gp_high vf}
foreach net $nets { set level($net) [expr {$band + [lsearch $nets $net] * 1.0}] }
set band_top [expr {$band + [llength $nets] * 1.0}]

proc to_band {net x y} {
    # Run a point up on metal 1 to its band line
    global level reach
    place::wire metal1 0.23 $x $y $x $level($net)
    place::via via1 $x $level($net)
    lappend reach($net) $x
}
foreach {net name} [list vf [lindex $hp 0] hp_low [lindex $hp end] gp_high [lindex $gp 0] vf [lindex $gp end] \
        vdd [lindex $upper 0] vref [lindex $upper end] vref [lindex $lower 0] vss [lindex $lower end]] {
    lassign [place::centre $name a] x y
    to_band $net $x $y
}

# Switch columns up to the band
foreach net {vss vdd hp_low gp_high vf} {
    set x [dict get $column $net]
    place::wire metal3 0.4 $x $block_top $x $level($net)
    place::via via2 $x $level($net)
    lappend reach($net) $x
}

# Bottom plate of the switched capacitor up to vss
set x [expr {$cs_x + 4.0}]
place::wire metal3 1.0 $x $cs_y $x $level(vss)
place::via via2 $x $level(vss)
lappend reach(vss) $x

# Capacitor array above the band on one bottom plate
# The lowest row holds the reference capacitor, strapped down to vref, and the
# rows above hold the filter capacitor, strapped up to vf.
set columns 6
set unit_pitch 32.0
set array_x 20.0
set array_y [expr {$band_top + 24.0}]
set array [place::mim_array C $array_x $array_y $columns [expr {1 + $filter_units / $columns}] 1]
dict with array {
    set array_left $left; set array_right $right; set array_bottom $bottom
    set bar_low $low; set bar_high $high
}
set first [dict get $array first]

# Bottom plate down to vss, vref bar down to its line, vf bar round the left side
proc down {net x from} {
    global level reach
    place::via via3 $x [expr {$level($net) + 1.2}]
    place::wire metal3 0.4 $x [expr {$level($net) + 1.2}] $x $level($net)
    place::via via2 $x $level($net)
    lappend reach($net) $x
}
set x [expr {$array_right - 3.0}]
place::wire metal3 1.0 $x $array_bottom $x $level(vss)
place::via via2 $x $level(vss)
lappend reach(vss) $x
set x [expr {$array_x + 0.5 * $unit_pitch}]
place::wire metal4 1.0 $x $bar_low $x [expr {$level(vref) + 1.2}]
down vref $x $bar_low
set x [expr {$array_left - 4.0}]
place::wire metal4 2.0 $x $bar_high $first $bar_high
place::wire metal4 1.0 $x $bar_high $x [expr {$level(vf) + 1.2}]
down vf $x $bar_high

# Band lines
foreach net $nets {
    set xs $reach($net)
    place::wire metal2 0.3 [tcl::mathfunc::min {*}$xs] $level($net) [tcl::mathfunc::max {*}$xs] $level($net)
}

# Ports
set index 0
foreach net {vdd vss vf vref} {
    set x [tcl::mathfunc::min {*}$reach($net)]
    place::pin $net metal2 [expr {$x - 0.3}] [expr {$level($net) - 0.15}] [expr {$x + 0.3}] [expr {$level($net) + 0.15}] [incr index]
}
foreach net {phi1 phi1_b phi2 phi2_b sel_hp sel_gp_b} {
    set x [dict get $column $net]
    place::pin $net metal3 [expr {$x - 0.2}] [expr {$block_top - 0.4}] [expr {$x + 0.2}] $block_top [incr index]
}

place::finish f2v $out
