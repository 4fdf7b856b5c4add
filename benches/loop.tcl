# Closed loop on transistors

set root [pwd]
source [file join $root scripts closedloop.tcl]
source [file join $root scripts trimfile.tcl]

set dir [spice::env SIGNOFF_DIR]
set corner [spice::env SIGNOFF_CORNER]
set vdd [spice::env SIGNOFF_VDD]
set trim [trimfile::read [file join $root trim production.txt]]

# Choose the codes
# The typical corner runs the production trim. Elsewhere the codes are multiples of 4096, so the
# modulators leave no residue and the lock falls where the corner's passives put it.
if {$corner eq "tt_1v80_27"} {
    set code_hp [dict get $trim code_hp]
    set code_gp [dict get $trim code_gp]
} else {
    set code_hp 32768
    set code_gp 20480
}
set settings [dict create root $root dir $dir vdd $vdd \
    header [spice::env SIGNOFF_HEADER] netlist [spice::env SIGNOFF_NETLIST] \
    logic [spice::logic_model $dir $root] code_hp $code_hp code_gp $code_gp bank [dict get $trim bank]]
puts "codes $code_hp and $code_gp, bank [dict get $trim bank]"

# Estimate the lock open loop
# Four short runs with a bench clock place the lock well enough to preset the closed loop near it.
source [file join $root scripts openloop.tcl]
set nominal [expr {16 * (($code_hp / 65536.0) / 225e3 - ($code_gp / 65536.0) / 245e3) / 0.5e-12}]
puts "open-loop estimate"
set guess [openloop::lock [dict merge $settings [dict create label open]] $nominal 0.01]
if {abs($guess / $nominal - 1) > 0.01} {
    set guess [openloop::lock [dict merge $settings [dict create label open_fine]] $guess 0.004]
}
set vf_points $openloop::points
puts [format "open_loop_mhz = %.6f" [expr {$guess / 1e6}]]

# Preset vctl 0.5% either side of the estimate
puts "ring curve"
set span [expr {$vdd - 0.4}]
set points {}
for {set k 0} {$k <= 6} {incr k} { lappend points [format %.4f [expr {0.2 + $span * $k / 6.0}]] }
set curve [closedloop::ring_curve $settings $points]
puts "  $curve"

set windows 100
set settle 20e-6
set decks {}
foreach side {low high} factor {0.995 1.005} {
    set preset [expr {$guess * $factor}]
    set vctl [closedloop::vctl_for $curve $preset]
    set vf [measure::at {*}$vf_points $preset]
    puts [format "  %s: preset %.4f MHz, vctl %.4f V, vf %.5f V" $side [expr {$preset / 1e6}] $vctl $vf]
    lappend decks [closedloop::deck $settings loop_$side $vctl $vf $preset $windows]
}
puts "closed-loop runs"
set runs {}
foreach side {low high} text [spice::run_all $decks] {
    lassign [closedloop::boundaries $text loop_$side $windows] times levels
    set run [closedloop::drift $times $levels $settle $code_hp $code_gp]
    lassign $run frequency level slope middle
    puts [format "  %s: %.6f MHz and vctl %.5f V at %.1f us, vctl moving %.4f mV/ms" $side \
        [expr {$frequency / 1e6}] $level [expr {$middle * 1e6}] [expr {$slope}]]
    lappend runs $run
}

lassign [closedloop::lock {*}$runs] lock tau gain
puts [format "kvco_mhz_per_v = %.3f" [expr {$gain / 1e6}]]
puts [format "lock_mhz = %.6f" [expr {$lock / 1e6}]]
puts [format "time_constant_ms = %.4f" [expr {$tau * 1e3}]]
if {$corner eq "tt_1v80_27"} {
    puts [format "lock_error_ppm = %.1f" [expr {abs($lock - 32e6) / 32e6 * 1e6}]]
}
