# Layout helpers for Magic

# Coordinates are in um. Each terminal is read back from the device cell's contact
# rectangles.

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
# The anchor picks the point put at x y: origin, or the bottom or top of a MOSFET's
# diffusion. A MOSFET's terminals are d, s and g, each a list of boxes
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

# Find the bounding box of the drawn layers, wells and check areas left out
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

proc place::get {rects layer} {
    if {[dict exists $rects $layer]} {return [dict get $rects $layer]}
    return {}
}

# Read a terminal box and its centre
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

# Place a single-finger MOSFET with its gate contact above or below the channel
# With the gate above, y is the bottom of the diffusion, and with it below, the top.
proc place::mos {instance device w l x y gate} {
    if {$gate eq "above"} {
        place::device $instance sky130_fd_pr__$device $x $y bottom w $w l $l nf 1 guard 0 topc 1 botc 0
    } else {
        place::device $instance sky130_fd_pr__$device $x $y top w $w l $l nf 1 guard 0 topc 0 botc 1
    }
}

# Run each contact of a terminal on metal 1 to a metal 2 line at y
proc place::drop {instance terminal y} {
    set xs {}
    set boxes [place::terminal $instance $terminal]

    # A resistor's terminal is one box, a MOSFET's a list of boxes
    if {[llength [lindex $boxes 0]] == 1} { set boxes [list $boxes] }
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set from [expr {$y < $y1 ? $y1 : $y2}]
        place::wire metal1 0.23 $x $from $x $y
        place::via via1 $x $y
        lappend xs $x
    }
    return $xs
}

# Paint a Manhattan wire through a list of points
proc place::path {layer width args} {
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x1 y1 x2 y2
        place::wire $layer $width $x1 $y1 $x2 $y2
    }
}

# Draw a tap strip at height y, with a metal 1 pad at each x of ties
proc place::tap {diffusion x1 x2 y ties} {
    place::rect $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    place::rect ${diffusion}cont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    place::rect locali $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    foreach x $ties {
        place::via mcon $x $y
    }
}

# Place 30 um MIM units at column and row slots of a grid
# Each unit carries its bottom-plate via along its right edge, so top-plate straps
# run along the columns, never along a row.
namespace eval place {
    variable mim_pitch_x 32.0
    variable mim_pitch_y 31.0
}
proc place::mim_units {name x y slots} {
    variable mim_pitch_x
    variable mim_pitch_y
    foreach slot $slots {
        lassign $slot column row
        place::device X${name}_${row}_$column sky130_fd_pr__cap_mim_m3_1 \
            [expr {$x + $column * $mim_pitch_x}] [expr {$y + $row * $mim_pitch_y}] origin w 30 l 30 bconnect 0
    }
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
