# Ring bank search and tuning arithmetic

namespace eval ring_search {
    variable code_min 0
    variable code_max 31
}

# Read "name = number" lines from an ngspice log
proc ring_search::parse_figures {text names} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            dict set figures [string tolower $name] $value
        }
    }
    set result [dict create]
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $figures $key]} {
            error "ring_search: figure $name missing from the simulation output"
        }
        set value [dict get $figures $key]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "ring_search: figure $name is not a number ($value)"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

# Check a table of code and frequency pairs
proc ring_search::check_table {table what} {
    if {[llength $table] == 0 || [llength $table] % 2} {
        error "ring_search: $what needs pairs of numbers, got \"$table\""
    }
    foreach {key value} $table {
        if {![string is double -strict $key] || ![string is double -strict $value]} {
            error "ring_search: $what holds a value that is not a number ($key $value)"
        }
    }
}

# Pick the code whose frequency lies closest to the target
proc ring_search::closest {table target} {
    check_table $table "closest"
    set best ""
    foreach {code frequency} $table {
        set distance [expr {abs($frequency - $target)}]
        if {$best eq "" || $distance < $best_distance} {
            set best $code
            set best_distance $distance
        }
    }
    return $best
}

# Predict the code that gives the target, taking 1/f as linear in the code
proc ring_search::predict {table target} {
    variable code_min
    variable code_max
    check_table $table "predict"
    if {[llength $table] < 4} {
        error "ring_search: predict needs two measured codes"
    }

    # Fit through the two codes nearest the target
    set ranked [lsort -real -index 1 [lmap {code frequency} $table {
        list $code [expr {abs($frequency - $target)}] $frequency
    }]]
    lassign [lindex $ranked 0] code_a - frequency_a
    lassign [lindex $ranked 1] code_b - frequency_b
    if {$code_a == $code_b || $frequency_a <= 0 || $frequency_b <= 0} {
        error "ring_search: predict needs two distinct codes with positive frequencies"
    }
    set slope [expr {(1.0 / $frequency_b - 1.0 / $frequency_a) / ($code_b - $code_a)}]
    if {$slope <= 0} {
        error "ring_search: frequency does not fall as the bank code rises ($code_a: $frequency_a, $code_b: $frequency_b)"
    }
    set code [expr {round($code_a + (1.0 / $target - 1.0 / $frequency_a) / $slope)}]
    return [expr {min($code_max, max($code_min, $code))}]
}

# Return the closest code once the target is bracketed by neighbouring codes, else ""
proc ring_search::bracketed {table target} {
    variable code_min
    variable code_max
    check_table $table "bracketed"
    set frequencies [dict create {*}$table]
    foreach code [lsort -integer [dict keys $frequencies]] {
        set above [dict get $frequencies $code]
        set next [expr {$code + 1}]
        if {[dict exists $frequencies $next]} {
            set below [dict get $frequencies $next]
            if {$above >= $target && $target >= $below} {
                return [closest [list $code $above $next $below] $target]
            }
        }
    }

    # Accept an end code when the target lies beyond the bank
    if {[dict exists $frequencies $code_min] && [dict get $frequencies $code_min] < $target} {
        return $code_min
    }
    if {[dict exists $frequencies $code_max] && [dict get $frequencies $code_max] > $target} {
        return $code_max
    }
    return ""
}

# Find where the frequency crosses the target and the slope there
proc ring_search::crossing {table target} {
    check_table $table "crossing"
    set points [lsort -real -index 0 [lmap {voltage frequency} $table { list $voltage $frequency }]]
    if {[llength $points] < 3} {
        error "ring_search: crossing needs three points, got [llength $points]"
    }

    # Locate the bracketing segment
    set index -1
    for {set i 0} {$i < [llength $points] - 1} {incr i} {
        lassign [lindex $points $i] v0 f0
        lassign [lindex $points [expr {$i + 1}]] v1 f1
        if {($f0 - $target) * ($f1 - $target) <= 0 && $f0 != $f1} {
            set index $i
            break
        }
    }
    if {$index < 0} {
        error "ring_search: no pair of points brackets [format %g $target]"
    }
    set voltage [expr {$v0 + ($target - $f0) * ($v1 - $v0) / ($f1 - $f0)}]

    # Differentiate the parabola through the three points nearest the crossing
    set nearest [lrange [lsort -real -index 1 [lmap point $points {
        list {*}$point [expr {abs([lindex $point 0] - $voltage)}]
    }]] 0 2]
    lassign [lindex $nearest 0] xa ya
    lassign [lindex $nearest 1] xb yb
    lassign [lindex $nearest 2] xc yc
    set slope [expr {$ya * (2 * $voltage - $xb - $xc) / (($xa - $xb) * ($xa - $xc))
                   + $yb * (2 * $voltage - $xa - $xc) / (($xb - $xa) * ($xb - $xc))
                   + $yc * (2 * $voltage - $xa - $xb) / (($xc - $xa) * ($xc - $xb))}]
    return [list $voltage $slope]
}

# Interpolate a quantity linearly at one voltage
proc ring_search::interpolate {table voltage} {
    check_table $table "interpolate"
    set points [lsort -real -index 0 [lmap {v value} $table { list $v $value }]]
    for {set i 0} {$i < [llength $points] - 1} {incr i} {
        lassign [lindex $points $i] v0 y0
        lassign [lindex $points [expr {$i + 1}]] v1 y1
        if {$voltage >= $v0 && $voltage <= $v1 && $v1 > $v0} {
            return [expr {$y0 + ($voltage - $v0) * ($y1 - $y0) / ($v1 - $v0)}]
        }
    }
    error "ring_search: [format %g $voltage] lies outside the points"
}

# Express the tuning range about the target in percent
proc ring_search::tuning {target low high} {
    foreach value [list $target $low $high] {
        if {![string is double -strict $value] || $value <= 0} {
            error "ring_search: tuning needs positive frequencies, got \"$value\""
        }
    }
    return [list [expr {($target - $low) / $target * 100.0}] [expr {($high - $target) / $target * 100.0}]]
}
