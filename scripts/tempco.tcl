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

# Print each branch from the lock planes, its fit and the best two-point trim's deviation
# The plane's code_hp slope is R_hp's branch and its code_gp slope R_gp's, each with every pulse
# edge in place. They are printed as the lock of each branch alone at codes 32768 and 20480. The
# intercept, which follows neither code, joins the R_hp branch for the deviation.
proc tempco::report {planes temperatures} {
    set hp {}; set gp {}; set fixed {}
    foreach temperature $temperatures {
        lassign [dict get $planes $temperature] a b c
        lappend hp [expr {$b * 32768}]
        lappend gp [expr {-$c * 20480}]
        lappend fixed [expr {$a + $b * 32768}]
        set tag [string map {- m} $temperature]
        puts [format "f_%s_hp_mhz = %.6f" $tag [expr {$b * 32768 / 1e6}]]
        puts [format "f_%s_gp_mhz = %.6f" $tag [expr {-$c * 20480 / 1e6}]]
        puts [format "f_%s_intercept_mhz = %.6f" $tag [expr {$a / 1e6}]]
    }
    foreach name {hp gp} values [list $hp $gp] {
        lassign [tempco::fit $temperatures $values 27] tc1 tc2
        puts [format "%s_tc1_ppm_per_k = %.2f" $name [expr {$tc1 * 1e6}]]
        puts [format "%s_tc2_ppm_per_k2 = %.4f" $name [expr {$tc2 * 1e6}]]
    }
    set deviation [tempco::best_deviation $temperatures $fixed $gp [lindex $temperatures 0] [lindex $temperatures end]]
    puts [format "best_trim_deviation_ppm = %.0f" $deviation]
    return $deviation
}
