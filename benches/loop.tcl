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

# Estimate the lock from the codes and the nominal divider
set guess [expr {16 * (($code_hp / 65536.0) / 225e3 - ($code_gp / 65536.0) / 245e3) / 0.5e-12}]
if {$corner eq "tt_1v80_27"} { set guess 32e6 }

# Preset vctl 0.5% either side of the estimate
puts "ring curve"
set span [expr {$vdd - 0.4}]
set points {}
for {set k 0} {$k <= 6} {incr k} { lappend points [format %.4f [expr {0.2 + $span * $k / 6.0}]] }
set curve [closedloop::ring_curve $settings $points]
puts "  $curve"

set windows 180
set settle 40e-6
set results {}
foreach side {low high} factor {0.995 1.005} {
    set vctl [closedloop::vctl_for $curve [expr {$guess * $factor}]]
    set times [closedloop::run $settings loop_$side $vctl $windows]
    lassign [closedloop::drift $times $settle $code_hp $code_gp] frequency slope middle
    puts [format "  %s: %.6f MHz at %.1f us, drifting %.4f MHz/ms" $side [expr {$frequency / 1e6}] [expr {$middle * 1e6}] [expr {$slope / 1e9}]]
    lappend results $frequency $slope
}

lassign [measure::lock_from_slopes {*}$results] lock tau
puts [format "lock_mhz = %.6f" [expr {$lock / 1e6}]]
puts [format "time_constant_ms = %.4f" [expr {$tau * 1e3}]]
if {$corner eq "tt_1v80_27"} {
    puts [format "lock_error_ppm = %.1f" [expr {abs($lock - 32e6) / 32e6 * 1e6}]]
}
