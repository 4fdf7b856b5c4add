# Loop measurements

namespace eval measure {}

# Read "name = number" lines of a simulator log into a dict
proc measure::values {text names} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value]} {
            dict set found [string tolower $name] $value
        }
    }
    set result {}
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $found $key]} {
            error "measure: $name is missing from the simulation log"
        }
        set value [dict get $found $key]
        if {![measure::finite $value]} {
            error "measure: $name is not a number ($value)"
        }
        dict set result $name $value
    }
    return $result
}

# Tell whether a string is a finite number
# Tcl reads nan, inf and infinity as doubles, and ngspice prints them for failed
# expressions, so they are refused here.
proc measure::finite {value} {
    if {![string is double -strict $value]} { return 0 }
    if {[string match -nocase *nan* $value] || [string match -nocase *inf* $value]} { return 0 }
    return 1
}

# Check that a list holds only finite numbers
proc measure::numbers {what values {least 1}} {
    if {[llength $values] < $least} {
        error "measure: $what needs at least $least values, got [llength $values]"
    }
    foreach value $values {
        if {![measure::finite $value]} {
            error "measure: $what holds a value that is not a number ($value)"
        }
    }
}

# Solve the affine map end = a + b start for its fixed point
proc measure::fixed_point {start1 end1 start2 end2} {
    measure::numbers "fixed point" [list $start1 $end1 $start2 $end2] 4
    if {$start1 == $start2} {
        error "measure: the two runs started at the same value, so the map can't be solved"
    }
    set slope [expr {($end2 - $end1) / double($start2 - $start1)}]
    if {abs($slope - 1.0) < 1e-9} {
        error "measure: the map has a slope of 1 and no fixed point"
    }
    set offset [expr {$end1 - $slope * $start1}]
    return [expr {$offset / (1.0 - $slope)}]
}

# Interpolate y linearly in x to a given x
proc measure::at {x1 y1 x2 y2 x} {
    measure::numbers "interpolation" [list $x1 $y1 $x2 $y2 $x] 5
    if {$x1 == $x2} {
        error "measure: two points at the same x can't be interpolated"
    }
    return [expr {$y1 + ($y2 - $y1) * ($x - $x1) / double($x2 - $x1)}]
}

# Find where a straight line through two points crosses zero
proc measure::zero {x1 y1 x2 y2} {
    measure::numbers "zero crossing" [list $x1 $y1 $x2 $y2] 4
    if {$y1 == $y2} {
        error "measure: both points have the same value, so there is no crossing"
    }
    return [expr {$x1 - $y1 * ($x2 - $x1) / double($y2 - $y1)}]
}

# Average frequency of each window between successive boundary edges
proc measure::window_frequencies {boundaries cycles} {
    measure::numbers "window boundaries" $boundaries 2
    measure::numbers "cycles per window" [list $cycles] 1
    if {$cycles <= 0} { error "measure: a window must hold at least one cycle, got $cycles" }
    set result {}
    foreach start [lrange $boundaries 0 end-1] end [lrange $boundaries 1 end] {
        if {$end <= $start} {
            error "measure: window boundaries are not rising in time ($start then $end)"
        }
        lappend result [expr {$cycles / ($end - $start)}]
    }
    return $result
}

# Least-squares fit of y against several regressors, each a list as long as y
proc measure::regress {y regressors} {
    set count [llength $y]
    set width [llength $regressors]
    measure::numbers "fitted values" $y $width
    foreach column $regressors {
        if {[llength $column] != $count} {
            error "measure: a regressor has [llength $column] values for $count samples"
        }
        measure::numbers "regressor" $column $count
    }

    # Form the normal equations
    for {set i 0} {$i < $width} {incr i} {
        for {set j 0} {$j < $width} {incr j} {
            set sum 0.0
            foreach a [lindex $regressors $i] b [lindex $regressors $j] { set sum [expr {$sum + $a * $b}] }
            set matrix($i,$j) $sum
        }
        set sum 0.0
        foreach a [lindex $regressors $i] b $y { set sum [expr {$sum + $a * $b}] }
        set vector($i) $sum
    }

    # Solve by Gaussian elimination with partial pivoting
    for {set k 0} {$k < $width} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $width} {incr i} {
            if {abs($matrix($i,$k)) > abs($matrix($pivot,$k))} { set pivot $i }
        }
        if {abs($matrix($pivot,$k)) < 1e-300} {
            error "measure: the regressors are not independent"
        }
        if {$pivot != $k} {
            for {set j 0} {$j < $width} {incr j} {
                set swap $matrix($k,$j); set matrix($k,$j) $matrix($pivot,$j); set matrix($pivot,$j) $swap
            }
            set swap $vector($k); set vector($k) $vector($pivot); set vector($pivot) $swap
        }
        for {set i [expr {$k + 1}]} {$i < $width} {incr i} {
            set factor [expr {$matrix($i,$k) / $matrix($k,$k)}]
            for {set j $k} {$j < $width} {incr j} {
                set matrix($i,$j) [expr {$matrix($i,$j) - $factor * $matrix($k,$j)}]
            }
            set vector($i) [expr {$vector($i) - $factor * $vector($k)}]
        }
    }
    for {set i [expr {$width - 1}]} {$i >= 0} {incr i -1} {
        set sum $vector($i)
        for {set j [expr {$i + 1}]} {$j < $width} {incr j} {
            set sum [expr {$sum - $matrix($i,$j) * $coefficient($j)}]
        }
        set coefficient($i) [expr {$sum / $matrix($i,$i)}]
    }
    set result {}
    for {set i 0} {$i < $width} {incr i} { lappend result $coefficient($i) }
    return $result
}

# Fit a straight line, returning intercept and slope
proc measure::line {x y} {
    measure::numbers "line fit" $x 2
    set ones [lrepeat [llength $x] 1.0]
    return [measure::regress $y [list $ones $x]]
}

# Lock frequency and time constant from two runs restoring from either side
proc measure::lock_from_slopes {frequency1 slope1 frequency2 slope2} {
    measure::numbers "restoring slopes" [list $frequency1 $slope1 $frequency2 $slope2] 4
    if {$slope1 == $slope2} {
        error "measure: both runs drift at the same rate, so no lock point follows"
    }
    if {($frequency1 - $frequency2) * ($slope1 - $slope2) >= 0} {
        error "measure: the runs drift away from each other, so the loop does not restore"
    }
    set lock [expr {($frequency1 * $slope2 - $frequency2 * $slope1) / ($slope2 - $slope1)}]
    set tau [expr {($frequency2 - $frequency1) / ($slope1 - $slope2)}]
    return [list $lock $tau]
}

# Cumulative charge residue of a modulator, in packets of one whole cycle, after each 2 MHz cycle
proc measure::residue {code cycles} {
    if {![string is integer -strict $code] || $code < 0 || $code > 65535} {
        error "measure: modulator code $code is not a 16-bit integer"
    }
    set accumulator 0
    set sum 0
    set result {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        incr accumulator [expr {$code & 0xfff}]
        set carry [expr {$accumulator >> 12}]
        set accumulator [expr {$accumulator & 0xfff}]
        set width [expr {($code >> 12) + $carry}]
        incr sum [expr {$width * 4096 - $code}]
        lappend result [expr {$sum / 65536.0}]
    }
    return $result
}

# Fit f = a + b code_hp + c code_gp through three measured points
proc measure::plane {rows} {
    if {[llength $rows] != 3} { error "measure: a plane needs exactly three points, got [llength $rows]" }
    set f {}; set hp {}; set gp {}
    foreach row $rows {
        lassign $row code_hp code_gp frequency
        lappend hp $code_hp; lappend gp $code_gp; lappend f $frequency
    }
    return [measure::regress $f [list {1.0 1.0 1.0} $hp $gp]]
}

# Codes that put both planes at the target, rounded to integers and held to the usable range
proc measure::trim_codes {plane1 plane2 target} {
    lassign $plane1 a1 b1 c1
    lassign $plane2 a2 b2 c2
    set determinant [expr {$b1 * $c2 - $b2 * $c1}]
    if {abs($determinant) < 1e-300} { error "measure: the two planes are parallel, so no trim solves both" }
    set code_hp [expr {round((($target - $a1) * $c2 - ($target - $a2) * $c1) / $determinant)}]
    set code_gp [expr {round(($b1 * ($target - $a2) - $b2 * ($target - $a1)) / $determinant)}]
    foreach code [list $code_hp $code_gp] {
        if {$code < 8192 || $code > 57344} { error "measure: the trim needs code $code, outside 8192 to 57344" }
    }
    return [list $code_hp $code_gp]
}

# Key whose value lies closest to a target, from a flat key-value list
proc measure::closest {pairs target} {
    if {[llength $pairs] < 2 || [llength $pairs] % 2} { error "measure: closest needs key-value pairs" }
    set best ""
    foreach {key value} $pairs {
        measure::numbers "candidate $key" [list $value]
        if {$best eq "" || abs($value - $target) < abs($bestvalue - $target)} {
            set best $key
            set bestvalue $value
        }
    }
    return $best
}
