# Bow of each resistor pair on paper

source [file join [file dirname [info script]] tempco.tcl]

# Resistance of one res_high_po_0p69 segment and one 0.33 um res_generic_po segment
# The coefficients are the kit's: the res_high_po body about 30 C with a flat head, and
# res_generic_po about the simulator's 27 C. res_generic_po's 175.9 ohm/um is its simulated value
# at tt, because its effective width is not the drawn one.
proc high_po {length temperature} {
    set dt [expr {$temperature - 30.0}]
    return [expr {409.0 + 325.0 * ($length + 0.247) / 0.689 * (1 + 5.14e-4 * $dt + 1.22e-6 * $dt * $dt)}]
}
proc generic_po {length temperature} {
    set dt [expr {$temperature - 27.0}]
    return [expr {175.9 * $length * (1 + 8.916e-4 * $dt + 8.443e-7 * $dt * $dt)}]
}

# Fit each pair as the branch bench does and print its best two-point trim
set temperatures {-40 27 85}
foreach {name hp gp} {
    plain      {4 * [high_po 104 $t]}   {8 * [generic_po 155 $t]}
    head_rich  {97 * [high_po 3.22 $t]} {8 * [generic_po 155 $t]}
    mixed_gp   {4 * [high_po 104 $t]}   {8 * [generic_po 108.5 $t] + 2 * [high_po 68.2 $t]}
} {
    set hp_values {}; set gp_values {}
    foreach t $temperatures {
        lappend hp_values [expr 1.0 / ($hp)]
        lappend gp_values [expr 1.0 / ($gp)]
    }
    puts [format "%s_best_trim_deviation_ppm = %.0f" $name [tempco::best_deviation $temperatures $hp_values $gp_values -40 85]]
}
