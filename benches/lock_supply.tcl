# Open-loop lock point across supply

set root [pwd]
source [file join $root scripts openloop.tcl]

set dir [spice::env SIGNOFF_DIR]
set settings [dict create root $root dir $dir \
    header [spice::env SIGNOFF_HEADER] netlist [spice::env SIGNOFF_NETLIST] \
    logic [spice::logic_model $dir $root] code_hp 32768 code_gp 20480]

# Find the lock at each end of the supply range
# The first pair of trial frequencies brackets the nominal lock; a second pair closes in on it.
set guess 30.3e6
foreach vdd {1.62 1.98} {
    puts "lock point at $vdd V"
    set label [format "v%03d" [expr {round($vdd * 100)}]]
    set here [dict merge $settings [dict create vdd $vdd label $label]]
    set first [openloop::lock $here $guess 0.005]
    dict set here label ${label}_fine
    set lock($vdd) [openloop::lock $here $first 0.0015]
    puts [format "f_lock_%s_mhz = %.6f" $label [expr {$lock($vdd) / 1e6}]]
}

set mean [expr {($lock(1.62) + $lock(1.98)) / 2}]
puts [format "shift_ppm = %.2f" [expr {abs($lock(1.98) - $lock(1.62)) / $mean * 1e6}]]
