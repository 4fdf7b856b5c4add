# Open-loop lock at several pulse widths across supply

set root [pwd]
source [file join $root scripts openloop.tcl]

set settings [spice::bench_settings $root flops 1]

# Lock at each selection and supply
# 65535 keeps a resistor on in all but one cycle of 4096, so no edge falls inside a window.
foreach {name code_hp code_gp} {narrow 24576 12288 wide 40960 28672 full 65535 65535} {
    set guess [openloop::predict $code_hp $code_gp [spice::env SIGNOFF_TEMP]]
    set coarse 0.01
    foreach vdd {1.62 1.98} {
        set label [format "%s_v%03d" $name [expr {round($vdd * 100)}]]
        puts "lock with codes $code_hp and $code_gp at $vdd V"
        set here [dict merge $settings [dict create vdd $vdd label $label code_hp $code_hp code_gp $code_gp]]
        set lock($vdd) [openloop::search $here $guess $coarse]
        puts [format "f_%s_mhz = %.6f" $label [expr {$lock($vdd) / 1e6}]]
        set guess $lock($vdd)
        set coarse 0
    }
    set mean [expr {($lock(1.62) + $lock(1.98)) / 2}]
    puts [format "shift_%s_ppm = %.2f" $name [expr {($lock(1.98) - $lock(1.62)) / $mean * 1e6}]]
}
