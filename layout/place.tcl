# Placement and wiring in Magic

# All coordinates are in um. Device cells come from the PDK's own parameterised cells,
# placed with their origin at the given point, and each terminal is read back from
# the cell's contact rectangles.

namespace eval place {
    variable scratch ""
    variable terminals
    array set terminals {}
}

# Make one PDK device cell and keep its file for reading back
proc place::cell {device args} {
    variable scratch
    addpath $scratch
    set name [magic::gencell_makecell sky130::$device {*}$args]
    if {![file exists $scratch/$name.mag]} {
        set top [cellname list self]
        load $name
        save $scratch/$name
        load $top
    }
    return $name
}

# Read the rectangles of each layer of a saved cell, in um
proc place::layers {name} {
    variable scratch
    set fh [open $scratch/$name.mag]
    set layer ""
    set rects [dict create]
    foreach line [split [read $fh] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $fh
    return $rects
}

# Place a device and record its terminals
# The anchor picks the point put at x y: origin, or bottom or top of the diffusion
# (MOSFET rows). A MOSFET's terminals are d, s and g, each a list of boxes
# {x1 y1 x2 y2} in um, one a finger. A resistor's are a (top) and b (bottom), and a
# capacitor's top, each one box.
proc place::device {instance device x y anchor args} {
    variable terminals
    set name [place::cell $device {*}$args]
    set rects [place::layers $name]
    set dy 0.0
    if {$anchor ne "origin"} {
        set diff [concat [place::get $rects ndiff] [place::get $rects pdiff]]
        set low [tcl::mathfunc::min {*}[lmap r $diff {lindex $r 1}]]
        set high [tcl::mathfunc::max {*}[lmap r $diff {lindex $r 3}]]
        set dy [expr {$anchor eq "bottom" ? -$low : -$high}]
    }
    set y [expr {$y + $dy}]
    box ${x}um ${y}um ${x}um ${y}um
    getcell $name child 0 0 parent ${x}um ${y}um
    identify $instance
    set moved {}
    foreach layer [dict keys $rects] {
        foreach r [dict get $rects $layer] {
            lassign $r x1 y1 x2 y2
            dict lappend moved $layer [list [expr {$x1 + $x}] [expr {$y1 + $y}] \
                [expr {$x2 + $x}] [expr {$y2 + $y}]]
        }
    }
    set terminals($instance,extent) [place::extent $moved]
    switch -glob $device {
        *fet* {
            # Contacts alternate source, drain, source from the left.
            set contacts [place::columns [concat [place::get $moved ndiffc] [place::get $moved pdiffc]]]
            set terminals($instance,s) {}
            set terminals($instance,d) {}
            set index 0
            foreach contact $contacts {
                lappend terminals($instance,[expr {$index % 2 ? "d" : "s"}]) $contact
                incr index
            }
            set terminals($instance,g) [place::columns [place::get $moved polycont]]
        }
        *res_high_po* {
            set ends [lsort -real -index 1 [place::get $moved xpolycontact]]
            set terminals($instance,b) [lindex $ends 0]
            set terminals($instance,a) [lindex $ends end]
        }
        *res_generic_po* {
            set ends [lsort -real -index 1 [place::get $moved polycont]]
            set terminals($instance,b) [lindex $ends 0]
            set terminals($instance,a) [lindex $ends end]
        }
        *cap_mim* {
            set terminals($instance,top) [place::get $moved mimcapcontact]
        }
    }
}

# Merge rectangles that share a column into one box each, left to right
# Magic may store one contact strip as several rectangles.
proc place::columns {rects} {
    set merged {}
    foreach r [lsort -real -index 0 $rects] {
        lassign $r x1 y1 x2 y2
        set last [lindex $merged end]
        if {$last ne {} && abs([lindex $last 0] - $x1) < 0.01 && abs([lindex $last 2] - $x2) < 0.01} {
            lset merged end [list $x1 [expr {min([lindex $last 1], $y1)}] $x2 [expr {max([lindex $last 3], $y2)}]]
        } else {
            lappend merged $r
        }
    }
    return $merged
}

# Bounding box of the drawn layers, wells and check areas left out
proc place::extent {rects} {
    set xs {}; set ys {}
    dict for {layer list} $rects {
        if {$layer in {checkpaint nwell pwell}} continue
        foreach r $list {
            lappend xs [lindex $r 0] [lindex $r 2]
            lappend ys [lindex $r 1] [lindex $r 3]
        }
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# Width of a device cell, for placing rows
proc place::width {device args} {
    set name [place::cell $device {*}$args]
    lassign [place::extent [place::layers $name]] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc place::get {rects layer} {
    if {[dict exists $rects $layer]} {return [dict get $rects $layer]}
    return {}
}

# Terminal box and its centre
proc place::terminal {instance terminal} {
    variable terminals
    return $terminals($instance,$terminal)
}
proc place::centre {instance terminal} {
    lassign [place::terminal $instance $terminal] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Paint a rectangle given by two corners
proc place::rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Paint a straight wire of the given width between two points on one axis
proc place::wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    if {$x1 == $x2} {
        place::rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    } elseif {$y1 == $y2} {
        place::rect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    } else {
        error "wire on $layer from $x1 $y1 to $x2 $y2 is not straight"
    }
}

# Paint a via with its metal pads, centred on a point
# Each via is drawn as one square contact area with pads on both layers.
proc place::via {kind x y} {
    set spec [dict create \
        mcon  {locali metal1 viali 0.17 0.23 0.29} \
        via1  {metal1 metal2 via1 0.26 0.32 0.32} \
        via2  {metal2 metal3 via2 0.28 0.37 0.40} \
        via3  {metal3 metal4 via3 0.32 0.40 0.44}]
    lassign [dict get $spec $kind] lower upper cut size lowerpad upperpad
    foreach {layer side} [list $lower $lowerpad $upper $upperpad $cut $size] {
        set h [expr {$side / 2.0}]
        place::rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# Label a port on a metal box
proc place::pin {name layer x1 y1 x2 y2 index} {
    place::rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make $index
}

# Transistor rows with their channels
# NMOS sit in a row with their gates up and PMOS above them with their gates down,
# so that every gate reaches the middle channel, and the sources and drains reach
# the outer channels. Each net of a channel gets its own metal 2 track, in order of
# first use, and each terminal runs to its track on metal 1. A net that uses more
# than one channel, or is listed as leaving, gets a metal 3 column right of the
# rows. The tables hold instance, device, W, L, fingers, copies, drain, gate and
# source. The result holds the columns, the top of the block, its right edge and
# the height of the vss track. A dict of lists can name the nets that take a channel's
# first tracks, in order, so that quiet nets stand between sensitive ones and clocks.
namespace eval place {
    variable pitch 0.7
    variable gap 0.7
    variable column_pitch 1.0
}

proc place::row {devices anchor y} {
    variable gap
    variable drops
    variable placed
    set x 0.0
    foreach {name device w l fingers copies drain gate source} $devices {
        for {set copy 1} {$copy <= $copies} {incr copy} {
            set instance [expr {$copies > 1 ? "$name$copy" : $name}]
            set params [place::mos_params $anchor $w $l $fingers]
            set width [place::width sky130_fd_pr__$device {*}$params]
            set centre [place::clear [expr {$x + $width / 2.0}]]
            place::device $instance sky130_fd_pr__$device $centre $y $anchor {*}$params
            set x [expr {$centre + $width / 2.0 + $gap}]
            set side [expr {$anchor eq "bottom" ? "n" : "p"}]
            foreach terminal {d s g} net [list $drain $source $gate] {
                set channel [expr {$terminal eq "g" ? "gate" : "${side}sd"}]
                foreach box [place::terminal $instance $terminal] {
                    lappend drops($channel) [list $box $net]
                }
            }
            lappend placed($anchor) $instance
        }
    }
    return $x
}

# Move a gate right until it is clear of the gate drops already placed
# The two rows' gate drops share the middle channel, so no two may stand closer
# than a drop and a via pad allow.
proc place::clear {x} {
    variable drops
    if {![info exists drops(gate)]} { return $x }
    set moved 1
    while {$moved} {
        set moved 0
        foreach item $drops(gate) {
            lassign [lindex $item 0] x1 y1 x2 y2
            set other [expr {($x1 + $x2) / 2.0}]
            if {abs($x - $other) < 0.699} {
                set x [expr {$other + 0.7}]
                set moved 1
            }
        }
    }
    return $x
}

proc place::mos_params {anchor w l fingers} {
    set gates [expr {$anchor eq "bottom" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    return [list w $w l $l nf $fingers guard 0 {*}$gates]
}

proc place::row_extent {anchor} {
    variable placed
    set boxes [lmap instance $placed($anchor) {place::terminal $instance extent}]
    return [list [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 0}]] \
        [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 1}]] \
        [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 2}]] \
        [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 3}]]]
}

proc place::tracks {channel list start step} {
    variable track
    set y $start
    foreach item $list {
        set net [lindex $item end]
        if {[info exists track($channel,$net)]} continue
        set track($channel,$net) $y
        set y [expr {$y + $step}]
    }
    return $y
}

# Nets that take the first tracks of a channel, nearest the row
proc place::first {first channel} {
    if {[dict exists $first $channel]} { return [dict get $first $channel] }
    return {}
}

proc place::drop {channel list} {
    variable track
    variable reach
    foreach item $list {
        lassign $item box net
        lassign $box x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y $track($channel,$net)
        set from [expr {$y < $y1 ? $y1 : $y2}]
        place::wire metal1 0.23 $x $from $x $y
        place::via via1 $x $y
        lappend reach($channel,$net) $x
    }
}

proc place::transistors {nmos pmos leaving {first {}}} {
    variable pitch
    variable column_pitch
    variable drops
    variable track
    variable reach
    variable placed
    array unset drops; array unset track; array unset reach; array unset placed

    # Place the NMOS row, the middle channel and the PMOS row
    set nmos_end [place::row $nmos bottom 0.0]
    lassign [place::row_extent bottom] - nmos_low - nmos_high
    set middle_start [expr {$nmos_high + 1.0}]
    set gate_nets [lmap {instance device w l fingers copies drain gate source} [concat $nmos $pmos] {set gate}]
    set middle_end [place::tracks middle [concat [place::first $first middle] $gate_nets] $middle_start $pitch]
    set pmos_depth 0.0
    foreach {instance device w l fingers copies drain gate source} $pmos {
        set rects [place::layers [place::cell sky130_fd_pr__$device {*}[place::mos_params top $w $l $fingers]]]
        set top [tcl::mathfunc::max {*}[lmap r [place::get $rects pdiff] {lindex $r 3}]]
        lassign [place::extent $rects] - low
        set pmos_depth [expr {max($pmos_depth, $top - $low)}]
    }
    set pmos_top [expr {$middle_end - $pitch + 1.0 + $pmos_depth}]
    set pmos_end [place::row $pmos top $pmos_top]
    lassign [place::row_extent top] - pmos_low - pmos_high

    # Place the outer channels, with the taps next to the rows
    set tap_bottom [expr {$nmos_low - 0.6}]
    set bottom_end [place::tracks bottom [concat [place::first $first bottom] $drops(nsd) vss] [expr {$tap_bottom - 1.0}] -$pitch]
    set tap_top [expr {$pmos_high + 0.6}]
    set top_end [place::tracks top [concat [place::first $first top] $drops(psd) vdd] [expr {$tap_top + 1.0}] $pitch]
    place::drop middle $drops(gate)
    place::drop bottom $drops(nsd)
    place::drop top $drops(psd)

    # Draw the well and the taps
    # Each tap is a strip of diffusion and local interconnect under the drops,
    # stitched to its supply track at both ends, where no drop passes.
    set row_end [expr {max($nmos_end, $pmos_end)}]
    place::rect nwell -1.5 [expr {$pmos_low - 0.4}] [expr {$row_end + 1.0}] [expr {$tap_top + 0.6}]
    foreach {tap supply channel diffusion} [list $tap_bottom vss bottom psubdiff $tap_top vdd top nsubdiff] {
        place::rect $diffusion -1.0 [expr {$tap - 0.25}] [expr {$row_end + 0.5}] [expr {$tap + 0.25}]
        place::rect ${diffusion}cont -0.8 [expr {$tap - 0.085}] [expr {$row_end + 0.3}] [expr {$tap + 0.085}]
        place::rect locali -1.0 [expr {$tap - 0.25}] [expr {$row_end + 0.5}] [expr {$tap + 0.25}]
        set y $track($channel,$supply)
        foreach x [list -0.6 [expr {$row_end + 0.1}]] {
            place::via mcon $x $tap
            place::wire metal1 0.23 $x $tap $x $y
            place::via via1 $x $y
            lappend reach($channel,$supply) $x
        }
    }

    # Draw the columns
    set block_top [expr {$top_end + 2.0}]
    set nets {}
    foreach name [array names track] {
        lassign [split $name ,] channel net
        dict lappend nets $net $channel
    }
    set x [expr {$row_end + 1.5}]
    set columns {}
    foreach net [lsort [dict keys $nets]] {
        set channels [dict get $nets $net]
        if {[llength $channels] < 2 && $net ni $leaving} continue
        dict set columns $net $x
        set ys [lmap channel $channels {set track($channel,$net)}]
        foreach channel $channels { lappend reach($channel,$net) $x }
        set high [expr {$net in $leaving ? $block_top : [tcl::mathfunc::max {*}$ys]}]
        place::wire metal3 0.4 $x [tcl::mathfunc::min {*}$ys] $x $high
        foreach y $ys { place::via via2 $x $y }
        set x [expr {$x + $column_pitch}]
    }

    # Run a supply listed first in a channel along the whole row, as a shield
    foreach channel {middle bottom top} {
        foreach net [place::first $first $channel] {
            if {$net in {vdd vss}} { lappend reach($channel,$net) -0.6 }
        }
    }

    # Draw the tracks
    foreach name [array names reach] {
        lassign [split $name ,] channel net
        set y $track($channel,$net)
        place::wire metal2 0.3 [tcl::mathfunc::min {*}$reach($name)] $y [tcl::mathfunc::max {*}$reach($name)] $y
    }
    return [dict create columns $columns top $block_top right $x vss $track(bottom,vss)]
}

# Array of 30 um MIM units on one metal 3 bottom plate, with its lower left unit centred at x y
# The top plates are strapped by columns on metal 4 and joined by bars below and above the
# array, because each unit carries its bottom-plate via along its right edge, so no strap may
# run along a row. With split set, the rows below it strap down to the lower bar and the rows
# from it up to the upper bar, which makes two capacitors on one bottom plate.
proc place::mim_array {name x y columns rows {split 0}} {
    set pitch 32.0
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            place::device X${name}_${r}_$c sky130_fd_pr__cap_mim_m3_1 [expr {$x + $c * $pitch}] \
                [expr {$y + $r * $pitch}] origin w 30 l 30 bconnect 0
        }
    }
    set left [expr {$x - 15.5}]
    set right [expr {$x + ($columns - 1) * $pitch + 15.5}]
    set bottom [expr {$y - 15.5}]
    set top [expr {$y + ($rows - 1) * $pitch + 15.5}]
    place::rect metal3 $left $bottom $right $top
    set low [expr {$bottom - 2.0}]
    set high [expr {$top + 2.0}]
    set first [expr {$x - 0.7}]
    set last [expr {$x + ($columns - 1) * $pitch - 0.7}]
    for {set c 0} {$c < $columns} {incr c} {
        set strap [expr {$x + $c * $pitch - 0.7}]
        if {$split > 0} {
            place::wire metal4 4.0 $strap $low $strap [expr {$y + ($split - 1) * $pitch}]
            place::wire metal4 4.0 $strap [expr {$y + $split * $pitch}] $strap $high
        } else {
            place::wire metal4 4.0 $strap $low $strap $high
        }
    }
    place::wire metal4 2.0 $first $low $last $low
    place::wire metal4 2.0 $first $high $last $high
    return [dict create left $left right $right bottom $bottom top $top low $low high $high first $first]
}

# Write the cell as GDS, and count Magic's DRC errors when asked to
proc place::finish {cell out} {
    select top cell
    gds write $out/$cell.gds
    if {[info exists ::env(LAYOUT_DRC)]} {
        drc on
        drc check
        drc catchup
        set total 0
        foreach {why boxes} [drc listall why] {
            puts "drc: $why: [llength $boxes] at [lmap b [lrange $boxes 0 5] {lmap v $b {format %.2f [expr {$v * 0.005}]}}]"
            incr total [llength $boxes]
        }
        puts "drc: $total errors in $cell"
    }
    quit -noprompt
}
