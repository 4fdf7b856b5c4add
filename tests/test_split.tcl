# Supply split tests

source [file join $root scripts split.tcl]

# Build the charges of a divider whose every charge follows the supply, over 4 cycles
# Per cycle at 1 V: packet 300 fC, R_hp -40 fC a sixteenth and -20 fC a pulse, R_gp +12 fC a
# sixteenth and +30 fC a pulse, and no interaction.
proc charges {vdd n_hp n_gp {hp_scale 1.0} {gp_edge_scale 1.0} {extra 0.0}} {
    set cycles 4
    set packet [expr {300e-15 * $vdd}]
    set hp_step [expr {-40e-15 * $vdd * $hp_scale}]
    set hp_edge [expr {-20e-15 * $vdd}]
    set gp_step [expr {12e-15 * $vdd}]
    set gp_edge [expr {30e-15 * $vdd * $gp_edge_scale}]
    set short $split::short
    set long $split::long
    return [dict create sc [expr {$cycles * $packet}] \
        hp_short [expr {$cycles * ($short * $hp_step + $hp_edge)}] hp_long [expr {$cycles * ($long * $hp_step + $hp_edge)}] \
        gp_short [expr {$cycles * ($short * $gp_step + $gp_edge)}] gp_long [expr {$cycles * ($long * $gp_step + $gp_edge)}] \
        all [expr {$cycles * ($packet + $n_hp * $hp_step + $hp_edge + $n_gp * $gp_step + $gp_edge + $extra)}]]
}

# Parts of a known divider
set parts [split::parts [charges 1.8 9 5] 4 9 5]
check_near "packet per cycle" [dict get $parts packet] 540e-15 1e-20
check_near "R_hp charge per sixteenth" [dict get $parts hp_step] -72e-15 1e-20
check_near "R_hp charge per pulse" [dict get $parts hp_edge] -36e-15 1e-20
check_near "R_gp charge per pulse" [dict get $parts gp_edge] 54e-15 1e-20
check_near "no interaction where there is none" [dict get $parts interaction] 0.0 1e-20
set parts [split::parts [charges 1.8 9 5 1.0 1.0 5e-15] 4 9 5]
check_near "an interaction of 5 fC a cycle" [dict get $parts interaction] 5e-15 1e-20

# Lock: 32 MHz times (9 x 72 - 5 x 21.6) / (540 - 36 + 54) fC
set lock [split::lock [split::parts [charges 1.8 9 5] 4 9 5] 9 5 32e6]
check_near "lock of a known divider" $lock [expr {32e6 * (9 * 72 - 5 * 21.6) / 558.0}] 1e-3

# A ratiometric divider does not move
set causes [split::causes [split::parts [charges 1.62 9 5] 4 9 5] [split::parts [charges 1.98 9 5] 4 9 5] 1.62 1.98 9 5 32e6]
check_near "a ratiometric divider has no shift" [dict get $causes shift_ppm] 0.0 1e-6
check_near "a ratiometric divider has no R_hp Ron share" [dict get $causes hp_ron_ppm] 0.0 1e-6

# R_hp's charge per sixteenth 0.1% higher at the high supply raises the lock by about 0.1% of its share
set causes [split::causes [split::parts [charges 1.62 9 5] 4 9 5] [split::parts [charges 1.98 9 5 1.001] 4 9 5] 1.62 1.98 9 5 32e6]
set share [expr {9 * 40.0 / (9 * 40.0 - 5 * 12.0)}]
check_near "R_hp's Ron share of a 0.1% move" [dict get $causes hp_ron_ppm] [expr {1000 * $share / (1 + 0.0005 * $share)}] 1.0
check_near "R_gp's Ron share stays zero" [dict get $causes gp_ron_ppm] 0.0 1e-6
check "the shift rises with R_hp's conductance" {[dict get $causes shift_ppm] > 1000}
check_near "the causes add up to the shift" [dict get $causes sum_ppm] [dict get $causes shift_ppm] 5.0

# R_gp's edge charge 1% lower at the high supply lowers the packet's share, so the lock rises
set causes [split::causes [split::parts [charges 1.62 9 5] 4 9 5] [split::parts [charges 1.98 9 5 1.0 0.99] 4 9 5] 1.62 1.98 9 5 32e6]
check_near "R_gp's edge share of a 1% move" [dict get $causes gp_edge_ppm] [expr {0.01 * 30.0 / (300 - 20 + 30 * 0.995) * 1e6}] 5.0
check "a smaller edge charge raises the lock" {[dict get $causes shift_ppm] > 0}
set swapped [split::causes [split::parts [charges 1.62 9 5 1.0 0.99] 4 9 5] [split::parts [charges 1.98 9 5] 4 9 5] 1.62 1.98 9 5 32e6]
check "the same move at the low supply lowers the lock" {[dict get $swapped gp_edge_ppm] < 0}

# Missing and garbled inputs
set charges [charges 1.8 9 5]
check_error "a missing charge fails" {split::parts [dict remove $charges gp_long] 4 9 5} "*gp_long is missing*"
check_error "a garbled charge fails" {split::parts [dict replace $charges sc abc] 4 9 5} "*not a number*"
check_error "no cycles fails" {split::parts $charges 0 9 5} "*at least one SC cycle*"
check_error "falling supplies fail" {split::causes $parts $parts 1.98 1.62 9 5 32e6} "*rising*"
