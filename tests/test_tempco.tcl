# Branch report tests

source [file join $root scripts tempco.tcl]

# Build planes whose branches cancel in drift, with a chosen intercept
proc planes_with {intercept} {
    set planes {}
    foreach t {-40 27 85} {
        set hp [expr {40e6 * (1 - 5e-4 * ($t - 27))}]
        set gp [expr {20e6 * (1 - 1e-3 * ($t - 27))}]
        dict set planes $t [list [apply $intercept $t] [expr {$hp / 32768.0}] [expr {-$gp / 20480.0}]]
    }
    return $planes
}

puts "  matched branches with no intercept"
check_near "matched branches report no deviation" [tempco::report [planes_with {t {expr {0.0}}}] {-40 27 85}] 0 20
puts "  an intercept bowed by 20 Hz/K2 about 22.5 C"
check_near "an intercept's bow reaches the deviation" [tempco::report [planes_with {t {expr {20.0 * ($t - 22.5) ** 2}}}] {-40 27 85}] 3906 60
check_error "a garbled plane stops the report" {tempco::report [dict create -40 {0 x 1} 27 {0 1 1} 85 {0 1 1}] {-40 27 85}} "*"

# Paper estimate of each pair
puts "  paper bow of the three pairs"
set paper [exec tclsh [file join $root scripts bow_paper.tcl]]
regexp {plain_best_trim_deviation_ppm = (\d+)} $paper -> plain
regexp {head_rich_best_trim_deviation_ppm = (\d+)} $paper -> head_rich
check_near "the plain pair's paper bow is the known floor" $plain 8200 300
check "a head-rich R_hp is flatter on paper" {$head_rich < $plain}
