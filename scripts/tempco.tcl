# Temperature coefficients of the branches

source [file join [file dirname [info script]] measure.tcl]

namespace eval tempco {}

# Fit ln(value) = c0 + c1 (T - T0) + c2 (T - T0)^2 through the points; returns c1 and c2
proc tempco::fit {temperatures values reference} {
    measure::numbers "temperatures" $temperatures 3
    measure::numbers "branch values" $values 3
    set x {}; set x2 {}; set y {}
    foreach t $temperatures value $values {
        if {$value <= 0} { error "tempco: a branch value must be positive, got $value" }
        lappend x [expr {$t - $reference}]
        lappend x2 [expr {($t - $reference) ** 2}]
        lappend y [expr {log($value)}]
    }
    lassign [measure::regress $y [list [lrepeat [llength $x] 1.0] $x $x2]] c0 c1 c2
    return [list $c1 $c2]
}

# Quadratic through three points, evaluated at t
proc tempco::quadratic {temperatures values t} {
    lassign $temperatures t1 t2 t3
    lassign $values v1 v2 v3
    return [expr {$v1 * ($t - $t2) * ($t - $t3) / (($t1 - $t2) * ($t1 - $t3)) + \
                  $v2 * ($t - $t1) * ($t - $t3) / (($t2 - $t1) * ($t2 - $t3)) + \
                  $v3 * ($t - $t1) * ($t - $t2) / (($t3 - $t1) * ($t3 - $t2))}]
}

# Smallest peak-to-peak deviation of hp - k gp over a range, k chosen freely, in ppm
proc tempco::best_deviation {temperatures hp gp low high} {
    measure::numbers "hp branch" $hp 3
    measure::numbers "gp branch" $gp 3
    set best ""
    for {set step 0} {$step <= 4000} {incr step} {
        set k [expr {$step / 2000.0}]
        set lowest ""; set highest ""
        for {set t $low} {$t <= $high} {incr t} {
            set f [expr {[tempco::quadratic $temperatures $hp $t] - $k * [tempco::quadratic $temperatures $gp $t]}]
            if {$f <= 0} { set lowest ""; break }
            if {$lowest eq "" || $f < $lowest} { set lowest $f }
            if {$highest eq "" || $f > $highest} { set highest $f }
        }
        if {$lowest eq ""} continue
        set deviation [expr {($highest - $lowest) / (($highest + $lowest) / 2) * 1e6}]
        if {$best eq "" || $deviation < $best} { set best $deviation }
    }
    if {$best eq ""} { error "tempco: no weighting of the branches keeps the frequency positive" }
    return $best
}
