# Resistor branches against temperature

set root [pwd]
source [file join $root scripts openloop.tcl]
source [file join $root scripts tempco.tcl]

set dir [spice::env SIGNOFF_DIR]
set base [dict create root $root dir $dir vdd [spice::env SIGNOFF_VDD] \
    header [spice::env SIGNOFF_HEADER] netlist [spice::env SIGNOFF_NETLIST] \
    logic [spice::logic_model $dir $root]]

# Lock with R_hp alone and with both branches at each temperature
# R_hp alone gives its conductance; the difference of the two gives R_gp's.
set temperatures {-40 27 85}
foreach temperature $temperatures {
    foreach {selection code_hp code_gp} {hp 32768 0 both 32768 20480} {
        puts "lock at $temperature C, $selection"
        set here [dict merge $base [dict create temperature $temperature code_hp $code_hp code_gp $code_gp \
            label [format "t%s_%s" [string map {- m} $temperature] $selection]]]
        set guess [expr {16 * (($code_hp / 65536.0) / 225e3 - ($code_gp / 65536.0) / 245e3) / 0.5e-12}]
        set first [openloop::lock $here $guess 0.01]
        dict set here label [dict get $here label]_fine
        set lock($temperature,$selection) [openloop::lock $here $first 0.0015]
        puts [format "f_%s_%s_mhz = %.6f" [string map {- m} $temperature] $selection [expr {$lock($temperature,$selection) / 1e6}]]
    }
}

# Fit each branch and predict the deviation after the best two-point trim
set hp {}; set gp {}
foreach temperature $temperatures {
    lappend hp $lock($temperature,hp)
    lappend gp [expr {$lock($temperature,hp) - $lock($temperature,both)}]
}
foreach name {hp gp} values [list $hp $gp] {
    lassign [tempco::fit $temperatures $values 27] tc1 tc2
    puts [format "%s_tc1_ppm_per_k = %.2f" $name [expr {$tc1 * 1e6}]]
    puts [format "%s_tc2_ppm_per_k2 = %.4f" $name [expr {$tc2 * 1e6}]]
}
puts [format "best_trim_deviation_ppm = %.0f" [tempco::best_deviation $temperatures $hp $gp -40 85]]
