# Production trim file

namespace eval trimfile {}

# Read the trim codes, failing on anything missing or out of range
proc trimfile::read {path} {
    if {![file exists $path]} { error "trim: $path is missing; run make trim" }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    set result {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\w+)\s*=\s*(-?[0-9]+)$} $line -> key value]} {
            error "trim: $path has a line that is not KEY = DECIMAL: $line"
        }
        dict set result $key [scan $value %d]
    }
    foreach {key low high} {code_hp 8192 57344 code_gp 8192 57344 bank 0 31} {
        if {![dict exists $result $key]} { error "trim: $path has no $key" }
        set value [dict get $result $key]
        if {$value < $low || $value > $high} { error "trim: $key = $value lies outside $low to $high" }
    }
    return $result
}

# Codes that put f(27 C) on the target and f(-40 C) equal to f(85 C), from each temperature's plane
# Each plane is f = a + b code_hp + c code_gp. Codes outside 8192 to 57344 are refused.
proc trimfile::solve {warm cold hot target} {
    foreach plane [list $warm $cold $hot] {
        if {[llength $plane] != 3} { error "trim: a plane needs three coefficients, got [llength $plane]" }
        foreach value $plane {
            if {![string is double -strict $value]} { error "trim: a plane coefficient is not a number ($value)" }
        }
    }
    lassign $warm a1 b1 c1
    lassign $cold ac bc cc
    lassign $hot ah bh ch
    set a2 [expr {$ac - $ah}]; set b2 [expr {$bc - $bh}]; set c2 [expr {$cc - $ch}]
    set determinant [expr {$b1 * $c2 - $b2 * $c1}]
    if {abs($determinant) < 1e-300} { error "trim: the planes leave the codes undetermined" }
    set code_hp [expr {round((($target - $a1) * $c2 + $a2 * $c1) / $determinant)}]
    set code_gp [expr {round((-$b1 * $a2 - $b2 * ($target - $a1)) / $determinant)}]
    foreach name {code_hp code_gp} value [list $code_hp $code_gp] {
        if {$value < 8192 || $value > 57344} {
            error "trim: $name = $value lies outside 8192 to 57344, so some cycles would lose a pulse edge; scale R_hp and R_gp"
        }
    }
    return [list $code_hp $code_gp]
}
