# Ring search tests

source [file join $root scripts ring_search.tcl]

# Parse figures from an ngspice log
set log "No. of Data Rows : 812\nfrequency1 = 3.215800e+07\ndrift1 = 2.1e-04\nidd1 = 1.334e-05\n"
set figures [ring_search::parse_figures $log {frequency1 idd1}]
check_near "parse reads the frequency" [dict get $figures frequency1] 32.158e6 1
check_near "parse reads the current" [dict get $figures idd1] 13.34e-6 1e-9
check_error "parse fails on a missing figure" {
    ring_search::parse_figures $log {frequency2}
} "*frequency2 missing*"
check_error "parse fails on a garbled figure" {
    ring_search::parse_figures "frequency1 = 3.2e+0x7\n" {frequency1}
} "*not a number*"
check_error "parse fails on nan" {
    ring_search::parse_figures "frequency1 = nan\n" {frequency1}
} "*not a number*"

# Pick the closest code whichever comes first
check "closest picks the nearer code above" {[ring_search::closest {16 32.4e6 17 30.9e6} 32e6] == 16}
check "closest picks the nearer code above, reversed" {[ring_search::closest {17 30.9e6 16 32.4e6} 32e6] == 16}
check "closest picks the nearer code below" {[ring_search::closest {16 33.9e6 17 31.5e6} 32e6] == 17}
check "closest picks the nearer code below, reversed" {[ring_search::closest {17 31.5e6 16 33.9e6} 32e6] == 17}
check_error "closest fails on an odd list" {ring_search::closest {16 32e6 17} 32e6} "*pairs*"

# Predict from 1/f linear in the code: f = 1 / (10 ns + code * 1 ns) gives 32 MHz at code 21.25
proc ideal_bank {code} { expr {1.0 / (10e-9 + $code * 1e-9)} }
set table [list 8 [ideal_bank 8] 24 [ideal_bank 24]]
check "predict lands on the known code" {[ring_search::predict $table 32e6] == 21}
check "predict clamps at the top of the bank" {[ring_search::predict $table 1e6] == 31}
check "predict clamps at the bottom of the bank" {[ring_search::predict $table 1e9] == 0}
check_error "predict fails when frequency rises with the code" {
    ring_search::predict {8 20e6 24 40e6} 32e6
} "*does not fall*"
check_error "predict fails on one code" {ring_search::predict {8 20e6} 32e6} "*two measured codes*"

# Accept a code only when neighbours bracket the target
check "bracketed needs neighbours" {[ring_search::bracketed {8 80e6 24 22e6} 32e6] eq ""}
check "bracketed picks the closer neighbour" {[ring_search::bracketed {20 33e6 21 32.2e6 22 31e6} 32e6] == 21}
check "bracketed picks the closer neighbour, reversed" {[ring_search::bracketed {22 31e6 21 31.9e6 20 33e6} 32e6] == 21}
check "bracketed accepts the last code when the bank runs out" {[ring_search::bracketed {30 34e6 31 33e6} 32e6] == 31}
check "bracketed accepts code 0 when the bank runs out" {[ring_search::bracketed {0 30e6 1 29e6} 32e6] == 0}

# Cross the target on f = 10 MHz + 50 MHz/V * v + 20 MHz/V2 * v^2, which reaches 32 MHz at v = 0.39564
set points {}
foreach v {0.2 0.3 0.4 0.5 1.6} {
    lappend points $v [expr {10e6 + 50e6 * $v + 20e6 * $v * $v}]
}
lassign [ring_search::crossing $points 32e6] voltage slope
set exact [expr {(-50e6 + sqrt(50e6 ** 2 + 4 * 20e6 * 22e6)) / (2 * 20e6)}]
check_near "crossing finds the lock voltage" $voltage $exact 2e-3
check_near "crossing finds the slope at lock" [expr {$slope / 1e6}] [expr {(50e6 + 40e6 * $exact) / 1e6}] 0.1
set reversed {}
foreach {v f} $points { set reversed [linsert $reversed 0 $v $f] }
lassign [ring_search::crossing $reversed 32e6] voltage_reversed
check_near "crossing ignores point order" $voltage_reversed $voltage 1e-9
check_error "crossing fails when nothing brackets" {ring_search::crossing {0.2 10e6 0.9 20e6 1.6 30e6} 32e6} "*brackets*"
check_error "crossing fails on two points" {ring_search::crossing {0.2 10e6 1.6 60e6} 32e6} "*three points*"
check_error "crossing fails on a garbled value" {ring_search::crossing {0.2 10e6 0.9 abc 1.6 60e6} 32e6} "*not a number*"

# Interpolate the current at lock
check_near "interpolate between points" [ring_search::interpolate {0.8 12e-6 0.9 14e-6} 0.85] 13e-6 1e-12
check_error "interpolate fails outside the points" {ring_search::interpolate {0.8 12e-6 0.9 14e-6} 1.0} "*outside*"

# Tuning percentages keep their signs apart
lassign [ring_search::tuning 32e6 24e6 40e6] below above
check_near "below is 25 percent" $below 25.0 1e-9
check_near "above is 25 percent" $above 25.0 1e-9
lassign [ring_search::tuning 32e6 16e6 48e6] below above
check_near "below doubles with twice the range" $below 50.0 1e-9
lassign [ring_search::tuning 32e6 36e6 30e6] below above
check "swapped ends give negative figures" {$below < 0 && $above < 0}
check_error "tuning fails on a missing frequency" {ring_search::tuning 32e6 "" 40e6} "*positive frequencies*"

# Prediction from a table in either order
set reversed {}
foreach {code frequency} $table { set reversed [linsert $reversed 0 $code $frequency] }
check "predict gives the same code from a reversed table" {[ring_search::predict $reversed 32e6] == [ring_search::predict $table 32e6]}
