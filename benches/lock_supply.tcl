# Open-loop lock point across supply

set root [pwd]
source [file join $root scripts openloop.tcl]

# The five mismatch samples' runs, twenty at a time, only fill the cores; at a lower priority they
# leave the supply-current run and the loop bench's chain of runs to go first when all run at once
set spice::niceness 10

# The row's selection is 8/16 and 5/16 at the three corners. Each crossing of benches/crossings.toml
# runs its own trim rounded to sixteenths instead, the widths that put its held-vf lock at 32 MHz
# (make held-split at commit 349dd54, doc/supply_split.rst).
set crossing_codes {
    ss_1v62_85               {40960 24576}
    ff_1v62_85               {32768 20480}
    ff_1v98_85_passives_high {53248 32768}
    ss_1v62_m40_passives_low {24576 16384}
}
set corner [spice::env SIGNOFF_CORNER]
lassign {32768 20480} code_hp code_gp
if {[dict exists $crossing_codes $corner]} { lassign [dict get $crossing_codes $corner] code_hp code_gp }
puts "codes $code_hp and $code_gp"

# One chopper period a window: the codes are multiples of 4096, so every SC cycle is the same, and
# one chopper period holds each chopper phase once
set settings [spice::bench_settings $root code_hp $code_hp code_gp $code_gp flops 0 window_cycles 8 widths 1]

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

# make drive-path holds the switches' gates at ideal pulses in place of the driver's outputs
if {[info exists env(LOCK_SUPPLY_IDEAL_DRIVE)] && $env(LOCK_SUPPLY_IDEAL_DRIVE) eq "1"} {
    puts "ideal pulses between each rail and its gate level on the switches' gates, in place of the driver's outputs"
    dict set settings ideal_drive 1
}

# and the SC and chopper phases at bench sources in place of the phase cells' outputs
if {[info exists env(LOCK_SUPPLY_IDEAL_PHASES)] && $env(LOCK_SUPPLY_IDEAL_PHASES) eq "1"} {
    puts "SC and chopper phases from bench sources, in place of the phase cells' outputs"
    dict set settings ideal_phases 1
}

# and R_in into a node held at vdd/2 in place of the integrator's input
if {[info exists env(LOCK_SUPPLY_IDEAL_INTEGRATOR)] && $env(LOCK_SUPPLY_IDEAL_INTEGRATOR) eq "1"} {
    puts "R_in into a node held at vdd/2, in place of the integrator's input"
    dict set settings ideal_integrator 1
}

# and sources at the given gate levels, vg_hp and vdd - vg_gp, in place of switch_bias's outputs
if {[info exists env(LOCK_SUPPLY_IDEAL_LEVELS)] && $env(LOCK_SUPPLY_IDEAL_LEVELS) ne ""} {
    puts "gate levels held at $env(LOCK_SUPPLY_IDEAL_LEVELS) V, in place of switch_bias's outputs"
    dict set settings ideal_levels $env(LOCK_SUPPLY_IDEAL_LEVELS)
}

# Find the lock at each end of the supply range
set guess [openloop::predict $code_hp $code_gp [spice::env SIGNOFF_TEMP]]
set locks [openloop::supply_locks $settings {1.62 1.98} $guess 0.01]
foreach vdd {1.62 1.98} {
    set lock($vdd) [dict get $locks $vdd]
    puts [format "f_lock_v%03d_mhz = %.6f" [expr {round($vdd * 100)}] [expr {$lock($vdd) / 1e6}]]
}

set mean [expr {($lock(1.62) + $lock(1.98)) / 2}]
puts [format "shift_ppm = %.2f" [expr {abs($lock(1.98) - $lock(1.62)) / $mean * 1e6}]]
