# Open-loop search tests

source [file join $root scripts openloop.tcl]

# Stand in for the simulated lock with a net charge that is linear in 1/f, zero at 33 MHz
# The interpolated zero then carries the same curvature error as a real bracket.
rename openloop::lock openloop::simulated_lock
set calls 0
proc openloop::lock {settings guess spread} {
    incr ::calls
    set truth 33e6
    set low [expr {$guess * (1 - $spread)}]
    set high [expr {$guess * (1 + $spread)}]
    set charge_low [expr {1 - $truth / $low}]
    set charge_high [expr {1 - $truth / $high}]
    return [measure::zero $low $charge_low $high $charge_high]
}

puts "  search from 3% below with a coarse bracket"
set lock [openloop::search {label stub} 32.0e6 0.01]
check_near "search finds the lock from 3% below" $lock 33e6 100
puts "  search from 0.1% above with fine brackets only"
set calls 0
set lock [openloop::search {label stub} 33.033e6 0]
check_near "search finds the lock from 0.1% above" $lock 33e6 100
check "a close guess needs one fine bracket" {$calls == 1}

# Stand in for a lock that runs away, which must stop the search
proc openloop::lock {settings guess spread} { return [expr {$guess * 1.01}] }
check_error "search stops when the lock never settles" {openloop::search {label stub} 33e6 0} "*did not settle*"
rename openloop::lock ""
rename openloop::simulated_lock openloop::lock

# Prediction of the nominal design
check "predicted R_hp lock falls with temperature" {[openloop::predict 32768 0 85] < [openloop::predict 32768 0 -40]}
check "predicted lock falls as code_gp rises" {[openloop::predict 32768 20480] < [openloop::predict 32768 16384]}
# The trim search found 31.18 MHz for this pair at tt, 1.8 V, 27 C on the schematic
check_near "predicted lock at the bench's pair" [openloop::predict 32768 20480 27] 31.18e6 0.4e6

# Zero crossing in the period
puts "  net charge linear in the period, bracket 10% below the lock"
check_near "a far bracket lands on the lock" [openloop::zero_in_period 29e6 [expr {1 - 32e6 / 29e6}] 29.3e6 [expr {1 - 32e6 / 29.3e6}]] 32e6 1
check_near "the order of the bracket does not matter" [openloop::zero_in_period 29.3e6 [expr {1 - 32e6 / 29.3e6}] 29e6 [expr {1 - 32e6 / 29e6}]] 32e6 1
check_error "a garbled bracket fails" {openloop::zero_in_period 29e6 x 29.3e6 0.1} "*not a number*"
check_error "a zero frequency fails" {openloop::zero_in_period 0 0.1 29.3e6 0.2} "*positive*"

# Lock planes from a stand-in search that knows the true plane at each temperature
# The stand-in follows the design's prediction with a gain error, an extra bow and an intercept.
proc true_lock {code_hp code_gp temperature} {
    set bow [expr {1 - 5e-7 * ($temperature - 27) ** 2}]
    return [expr {1.5e5 + 0.96 * $bow * [openloop::predict $code_hp $code_gp $temperature]}]
}
rename openloop::search openloop::simulated_search
set guesses {}
proc openloop::search {settings guess coarse {fine 0.0015}} {
    lappend ::guesses [expr {$guess / [true_lock [dict get $settings code_hp] [dict get $settings code_gp] [dict get $settings temperature]] - 1}]
    return [true_lock [dict get $settings code_hp] [dict get $settings code_gp] [dict get $settings temperature]]
}
puts "  planes at three temperatures from a stand-in search"
set planes [openloop::planes {label stub} {-40 27 85} {{32768 16384} {36864 16384} {32768 20480}}]
lassign [dict get $planes 85] a b c
check_near "plane slope of code_hp at 85 C" $b [expr {([true_lock 36864 16384 85] - [true_lock 32768 16384 85]) / 4096}] 0.01
check_near "plane slope of code_gp at 85 C" $c [expr {([true_lock 32768 20480 85] - [true_lock 32768 16384 85]) / 4096}] 0.01
check_near "plane intercept at 85 C" $a 1.5e5 1
set worst 0.0
foreach error [lrange $guesses 1 end] { if {abs($error) > $worst} { set worst [expr {abs($error)}] } }
check "every guess after the first lies within the 0.5% bracket" {$worst < 0.005} "(worst [format %.4f $worst])"
rename openloop::search ""
rename openloop::simulated_search openloop::search
