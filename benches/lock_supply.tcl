# Open-loop lock point across supply

set root [pwd]
source [file join $root scripts openloop.tcl]

# The five mismatch samples' runs, twenty at a time, only fill the cores; at a lower priority they
# leave the supply-current run and the loop bench's chain of runs to go first when all run at once
set spice::niceness 10

set settings [spice::bench_settings $root code_hp 32768 code_gp 20480 flops 0]

# Drive the divider from bench sources when asked, for the drawn divider's own configuration
if {[lindex $argv 0] eq "bench"} {
    puts "bench sources in place of the logic and the phase cells"
    dict set settings bench_clocks 1
    dict set settings flops 0

    # make supply-split holds R_in's far end at vref or vdd/2 in place of the integrator
    if {[info exists env(LOCK_SUPPLY_VIRTUAL_GROUND)] && $env(LOCK_SUPPLY_VIRTUAL_GROUND) ne ""} {
        puts "R_in into a virtual ground held at $env(LOCK_SUPPLY_VIRTUAL_GROUND), in place of the integrator"
        dict set settings virtual_ground $env(LOCK_SUPPLY_VIRTUAL_GROUND)
    }
}

# Find the lock at each end of the supply range
set guess [openloop::predict 32768 20480 [spice::env SIGNOFF_TEMP]]
set locks [openloop::supply_locks $settings {1.62 1.98} $guess 0.01]
foreach vdd {1.62 1.98} {
    set lock($vdd) [dict get $locks $vdd]
    puts [format "f_lock_v%03d_mhz = %.6f" [expr {round($vdd * 100)}] [expr {$lock($vdd) / 1e6}]]
}

set mean [expr {($lock(1.62) + $lock(1.98)) / 2}]
puts [format "shift_ppm = %.2f" [expr {abs($lock(1.98) - $lock(1.62)) / $mean * 1e6}]]
