# Loop measurement tests

source [file join $root scripts measure.tcl]

# Read values from a log
set log "vf_start = 9.0e-01\nnoise\nqdiff = -1.5e-12\n"
set got [measure::values $log {vf_start qdiff}]
check_near "values reads a number" [dict get $got qdiff] -1.5e-12 1e-20
check_error "values fails on a missing name" {measure::values $log {vf_end}} "*vf_end is missing*"
check_error "values fails on a garbled number" {measure::values "vf_end = failed\n" {vf_end}} "*not a number*"

# Fixed point of a known map, end = 0.2 + 0.8 start, so 1.0
check_near "fixed point of a known map" [measure::fixed_point 0.5 0.6 1.5 1.4] 1.0 1e-12
check_near "fixed point with the runs swapped" [measure::fixed_point 1.5 1.4 0.5 0.6] 1.0 1e-12
check_error "fixed point needs two starts" {measure::fixed_point 0.5 0.6 0.5 0.6} "*same value*"
check_error "fixed point refuses a garbled value" {measure::fixed_point 0.5 abc 1.5 1.4} "*not a number*"

# Zero crossing of a line through (31, -2) and (33, 6), so 31.5
check_near "zero crossing" [measure::zero 31e6 -2.0 33e6 6.0] 31.5e6 1e-3
check_near "zero crossing, points swapped" [measure::zero 33e6 6.0 31e6 -2.0] 31.5e6 1e-3
check_error "zero crossing of a flat line" {measure::zero 31e6 1.0 33e6 1.0} "*no crossing*"

# Interpolation to a point, inside and outside the two points
check_near "interpolation" [measure::at 1.0 10.0 3.0 30.0 2.5] 25.0 1e-12
check_near "extrapolation above the points" [measure::at 1.0 10.0 3.0 30.0 4.0] 40.0 1e-12
check_near "extrapolation below, points swapped" [measure::at 3.0 30.0 1.0 10.0 -1.0] -10.0 1e-12
check_error "interpolation refuses two points at one x" {measure::at 1.0 10.0 1.0 30.0 2.0} "*same x*"
check_error "interpolation refuses a garbled x" {measure::at 1.0 10.0 3.0 30.0 x2} "*not a number*"

# Values that Tcl reads as doubles but are not finite
foreach bad {nan NaN inf -Inf infinity} {
    check_error "values refuses $bad" {measure::values "vf_end = $bad\n" {vf_end}} "*not a number*"
    check_error "a list check refuses $bad" {measure::numbers "test" [list 1.0 $bad]} "*not a number*"
}
check_error "fixed point refuses inf" {measure::fixed_point 0.5 inf 1.5 1.4} "*not a number*"

# Windows of 16 cycles at 32 MHz
set edges {}
for {set k 0} {$k < 5} {incr k} { lappend edges [expr {1e-6 + $k * 16 / 32e6}] }
set frequencies [measure::window_frequencies $edges 16]
check "four windows from five edges" {[llength $frequencies] == 4}
check_near "window frequency is 32 MHz" [lindex $frequencies 0] 32e6 1e-3
check_error "windows refuse edges out of order" {measure::window_frequencies {2e-6 1e-6} 16} "*not rising*"
check_error "windows need two edges" {measure::window_frequencies {1e-6} 16} "*at least 2*"
check_error "windows refuse a garbled edge" {measure::window_frequencies {1e-6 1.5e-6 x} 16} "*not a number*"
check_error "windows refuse nan edges" {measure::window_frequencies {1e-6 nan 2e-6} 16} "*not a number*"
check_error "windows refuse a count of no cycles" {measure::window_frequencies {1e-6 2e-6} 0} "*at least one cycle*"
check_error "windows refuse a garbled count" {measure::window_frequencies {1e-6 2e-6} sixteen} "*not a number*"

# Line fit of y = 3 - 2 x
lassign [measure::line {0 1 2 3} {3 1 -1 -3}] intercept slope
check_near "line intercept" $intercept 3.0 1e-12
check_near "line slope keeps its sign" $slope -2.0 1e-12

# Regression with a second regressor, y = 1 + 2 t + 5 r
set t {0 1 2 3 4 5}
set r {0.1 -0.3 0.2 0.0 -0.1 0.4}
set y {}
foreach a $t b $r { lappend y [expr {1 + 2 * $a + 5 * $b}] }
lassign [measure::regress $y [list [lrepeat 6 1.0] $t $r]] c0 c1 c2
check_near "regression recovers the residue gain" $c2 5.0 1e-9
check_near "regression recovers the slope" $c1 2.0 1e-9
check_error "regression refuses dependent regressors" {measure::regress $y [list [lrepeat 6 1.0] [lrepeat 6 2.0]]} "*not independent*"
check_error "regression refuses a short regressor" {measure::regress $y [list [lrepeat 6 1.0] [lrange $t 0 4]]} "*5 values for 6*"
check_error "regression refuses a garbled value" {measure::regress [lreplace $y 2 2 oops] [list [lrepeat 6 1.0] $t]} "*not a number*"
check_error "regression refuses nan in a regressor" {measure::regress $y [list [lrepeat 6 1.0] [lreplace $t 3 3 nan]]} "*not a number*"
check_error "regression needs more samples than terms" {measure::regress {1.0 2.0} [list {1 1} {0 1} {1 0}]} "*at least 3*"

# Lock and time constant: f = 32 MHz + d, slope -d/tau with tau = 1 ms
set d 160e3
lassign [measure::lock_from_slopes [expr {32e6 + $d}] [expr {-$d / 1e-3}] [expr {32e6 - $d}] [expr {$d / 1e-3}]] lock tau
check_near "lock from two restoring slopes" $lock 32e6 1e-3
check_near "time constant from two slopes" $tau 1e-3 1e-12
lassign [measure::lock_from_slopes [expr {32e6 - $d}] [expr {$d / 1e-3}] [expr {32.1e6 + $d}] [expr {-($d + 0.1e6) / 1e-3}]] lock tau
check_near "lock from unequal offsets, other order" $lock 32e6 1e-3
check_error "slopes that diverge are refused" {measure::lock_from_slopes 32.1e6 1e8 31.9e6 -1e8} "*does not restore*"

# Modulator residue: a code on a multiple of 4096 leaves none
check "code 32768 leaves no residue" {[lsort -unique [measure::residue 32768 16]] eq "0.0"}
set residue [measure::residue 34816 4]
check_near "code 34816 carries every second cycle" [lindex $residue 0] [expr {-2048 / 65536.0}] 1e-12
check_near "and returns to zero after two cycles" [lindex $residue 1] 0.0 1e-12
set sum 0
foreach value [measure::residue 21845 4096] { set sum [expr {max($sum, abs($value))}] }
check "residue stays within one sixteenth" {$sum <= 1.0 / 16}
check_error "residue refuses a code over 16 bits" {measure::residue 70000 4} "*not a 16-bit*"

# Plane through three points of f = 1e6 + 2000 hp - 1500 gp
set rows {}
foreach pair {{32768 20480} {36864 20480} {32768 24576}} {
    lassign $pair hp gp
    lappend rows [list $hp $gp [expr {1e6 + 2000.0 * $hp - 1500.0 * $gp}]]
}
lassign [measure::plane $rows] a b c
check_near "plane recovers the hp gain" $b 2000.0 1e-6
check_near "plane recovers the gp gain with its sign" $c -1500.0 1e-6
check_error "plane needs three points" {measure::plane [lrange $rows 0 1]} "*exactly three*"

# Trim codes for two planes with a known solution at hp 33000, gp 21000
set plane1 [list 0.0 1000.0 -800.0]
set plane2 [list 0.0 990.0 -780.0]
set target1 [expr {1000.0 * 33000 - 800.0 * 21000}]
set plane2 [list [expr {$target1 - (990.0 * 33000 - 780.0 * 21000)}] 990.0 -780.0]
lassign [measure::trim_codes $plane1 $plane2 $target1] hp gp
check "trim codes solve both planes" {$hp == 33000 && $gp == 21000} "(got $hp $gp)"
check_error "trim codes refuse parallel planes" {measure::trim_codes $plane1 $plane1 $target1} "*parallel*"
check_error "trim codes refuse an out-of-range code" {measure::trim_codes {0 1000.0 -800.0} {0 990.0 -780.0} 1e3} "*outside*"

# Closest candidate, in both orders
check "closest picks the nearer key" {[measure::closest {15 33.1e6 16 31.95e6} 32e6] == 16}
check "closest picks it in the other order" {[measure::closest {16 31.95e6 15 33.1e6} 32e6] == 16}
check_error "closest refuses a garbled value" {measure::closest {15 abc 16 32e6} 32e6} "*not a number*"

# Temperature fit of a known exponential-quadratic
source [file join $root scripts tempco.tcl]
set temperatures {-40 27 85}
set values {}
foreach t $temperatures { lappend values [expr {exp(-4.9e-4 * ($t - 27) + 1.1e-6 * ($t - 27) ** 2)}] }
lassign [tempco::fit $temperatures $values 27] tc1 tc2
check_near "first-order coefficient keeps its sign" $tc1 -4.9e-4 1e-9
check_near "second-order coefficient" $tc2 1.1e-6 1e-10
check_error "fit refuses a negative branch" {tempco::fit $temperatures {1 -1 1} 27} "*positive*"

# A weighting of k = 1 cancels two linear branches exactly
set hp {}; set gp {}
foreach t $temperatures { lappend hp [expr {2.0 * (1 + 1e-3 * ($t - 27))}]; lappend gp [expr {1.0 + 2e-3 * ($t - 27)}] }
check_near "branches with matched drift cancel" [tempco::best_deviation $temperatures $hp $gp -40 85] 0.0 1.0
check_near "one linear branch alone drifts 125000 ppm over 125 K" [tempco::best_deviation $temperatures $hp [lrepeat 3 0.0] -40 85] 125000 2000

# Garbled temperature fits
check_error "fit refuses a garbled value" {tempco::fit {-40 27 85} {1.0 x 1.1} 27} "*not a number*"
check_error "fit refuses a nan temperature" {tempco::fit {-40 nan 85} {1.0 1.05 1.1} 27} "*not a number*"
check_error "fit needs three temperatures" {tempco::fit {-40 85} {1.0 1.1} 27} "*at least 3*"
