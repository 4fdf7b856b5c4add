# The model against the transistors on the open-loop lock point at fixed pulse widths
#
# At the corner and the run's temperature: the block runs give the model its figures
# (scripts/extract.tcl), the model finds its open-loop lock, and the transistors' open-loop bench
# finds theirs from a bracket about the model's. Both take S1's definition of lock: vf repeats over
# 16 SC cycles and the integral of vf - vg over them is zero. The pulse widths are 8/16 and 5/16,
# the selection of the supply bench.

set root [pwd]
source [file join $root scripts extract.tcl]
source [file join $root scripts model.tcl]

set spice::niceness 5
set model::niceness 5
set dir [spice::env SIGNOFF_DIR]
set temperature [spice::env SIGNOFF_TEMP]
# The transistors' windows are one chopper period: the codes are multiples of 4096, so every SC
# cycle is the same, and the model's window of two chopper periods gives the same lock
set base [spice::bench_settings $root code_hp 32768 code_gp 20480 flops 0 temperature $temperature window_cycles 8]

# Block figures at this temperature; the ring plays no part in the open loop
set decks [list [extract::toggling_deck $base $temperature hp] [extract::toggling_deck $base $temperature gp] \
    [extract::integrator_deck $base $temperature]]
lassign [spice::run_all $decks] hp gp integrator
set figures [extract::figures [dict get $base vdd] $temperature $hp $gp $integrator "" {}]
extract::report $figures $temperature
set params [extract::write $figures [file join $dir model.txt]]

# The model's lock
# The divider's figures come from runs at 32 MHz, while this selection locks 17% below to 6% above
# it at the corners; part of the edge charge goes with time rather than with the pulse, about 1 fC
# per MHz of clock at ff, 85 C (doc/design_failures.rst), which the model leaves out.
model::compile $root $dir
set model_lock [model::open_lock $dir $params 32768 20480 [model::guess 32768 20480]]
puts [format "model_lock_mhz = %.6f" [expr {$model_lock / 1e6}]]

# The transistors' lock, from a bracket of 0.5% about the model's, searched again while the lock
# falls outside it; a bracket of 1.5% put the lock at ff, 85 C 330 ppm from that of a bracket of
# 0.2%, from the curvature of the net charge against the period
set transistor_lock [openloop::search [dict merge $base [dict create label open]] $model_lock 0 0.005]
puts [format "transistor_lock_mhz = %.6f" [expr {$transistor_lock / 1e6}]]
puts [format "lock_error_ppm = %.1f" [expr {abs($model_lock / $transistor_lock - 1) * 1e6}]]
