# Closed loop on transistors

set root [pwd]
source [file join $root scripts closedloop.tcl]
source [file join $root scripts trimfile.tcl]
source [file join $root scripts openloop.tcl]

set dir [spice::env SIGNOFF_DIR]
set corner [spice::env SIGNOFF_CORNER]
set vdd [spice::env SIGNOFF_VDD]
set trim [trimfile::read [file join $root trim production.txt]]
set settings [dict create root $root dir $dir vdd $vdd \
    header [spice::env SIGNOFF_HEADER] netlist [spice::env SIGNOFF_NETLIST] \
    logic [spice::logic_model $dir $root] bank [dict get $trim bank]]

# Choose the codes and the bank
# The typical corner runs the production trim and its bank. Elsewhere the codes are the multiples
# of 4096 that lock nearest 32 MHz, and the bank is the one that centres the ring on that lock.
set temperature [spice::env SIGNOFF_TEMP]
if {$corner eq "tt_1v80_27"} {
    set code_hp [dict get $trim code_hp]
    set code_gp [dict get $trim code_gp]
    set bank [dict get $trim bank]
    set guess 32e6
} else {
    # The open-loop locks at the four corners of the cell of multiples of 4096 around the
    # production codes give a surface that chooses the pair. Each lock comes from one 1% bracket:
    # in the loop runs of the CI of 5729441 at ss and ff, its secant in the period fell within 0.5%
    # of the lock of a second, finer bracket, even with the lock 16% outside the first, which is
    # close enough to choose between pairs some 10% apart; the chosen pair's own lock is measured
    # below. Each guess is the design's prediction, scaled by the ratio of the last lock found to
    # its own.
    set rows {}
    set scale 1.0
    set index 0
    foreach pair [closedloop::cell_points [dict get $trim code_hp] [dict get $trim code_gp]] {
        lassign $pair hp gp
        incr index
        puts "open-loop lock at fixed widths $hp and $gp"
        set predicted [openloop::predict $hp $gp $temperature]
        set lock [openloop::lock [dict merge $settings [dict create code_hp $hp code_gp $gp label cell$index]] \
            [expr {$scale * $predicted}] 0.01]
        set scale [expr {$lock / $predicted}]
        puts [format "  %.6f MHz" [expr {$lock / 1e6}]]
        lappend rows [list $hp $gp $lock]
    }
    set surface [closedloop::surface $rows]
    lassign [closedloop::corner_pair $surface 32e6 [dict get $trim code_hp] [dict get $trim code_gp]] code_hp code_gp
    set guess [closedloop::surface_at $surface $code_hp $code_gp]
    puts [format "surface_mhz = %.6f" [expr {$guess / 1e6}]]
    puts "centring bank"
    set bank [closedloop::centre_bank $settings $guess [dict get $trim bank]]
}
dict set settings code_hp $code_hp
dict set settings code_gp $code_gp
dict set settings bank $bank
puts "codes $code_hp and $code_gp, bank $bank"

# Open-loop lock and vf's fixed point at the loop's own codes
# vf at the start of a cycle depends on the pulse widths and, at tt, on the residue pattern from
# reset, by a few millivolts, and a preset that far off leaves a transient with vf's time constant
# of about 18 us that the integrator adds to both runs' slopes. Two trial frequencies 0.4% either
# side of the guess give the fixed point against frequency and the open-loop lock, which centres
# the closed-loop presets. At tt the production codes leave a residue, so that lock is an estimate
# of the closed loop's, not a figure of it.
puts "open-loop lock and vf fixed point at the loop's codes"
set estimate [openloop::lock [dict merge $settings [dict create label codes]] $guess 0.004]
set vf_points $openloop::points
puts [format "open_loop_mhz = %.6f" [expr {$estimate / 1e6}]]

# Preset vctl 0.5% either side of the estimate
# A coarse ring curve finds the segment, and a fine one 30 mV either side of each preset's vctl
# interpolates it, because the coarse points sit a quarter volt apart on a curved line.
puts "ring curve"
set span [expr {$vdd - 0.4}]
set points {}
for {set k 0} {$k <= 6} {incr k} { lappend points [format %.4f [expr {0.2 + $span * $k / 6.0}]] }
set curve [closedloop::ring_curve $settings $points]
puts "  $curve"
set fine {}
foreach factor {0.995 1.005} {
    set rough [closedloop::vctl_for $curve [expr {$estimate * $factor}]]
    foreach step {-0.03 0 0.03} { lappend fine [format %.4f [expr {$rough + $step}]] }
}
set fine_curve [closedloop::ring_curve $settings [lsort -real -unique $fine]]
puts "  $fine_curve"

# vf starts where the open-loop runs reach their fixed point at each preset
# The fixed point holds at a cycle's start; the first cycle after reset dumps a packet with no
# resistor pulse, so the starting value lies about one packet below it (doc/design_failures.rst).
lassign $vf_points f1 - vf1 f2 - vf2

set windows 72
set settle 6e-6
set decks {}
foreach side {low high} factor {0.995 1.005} {
    set preset [expr {$estimate * $factor}]
    set vctl [closedloop::vctl_for $fine_curve $preset]
    set vf [measure::at $f1 $vf1 $f2 $vf2 $preset]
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
puts [format "estimate_error_ppm = %.1f" [expr {($estimate / $lock - 1) * 1e6}]]
puts [format "presets_bracket = %d" [closedloop::brackets {*}$runs $lock]]
puts [format "time_constant_ms = %.4f" [expr {$tau * 1e3}]]
puts [format "lock_offset_ppm = %.1f" [expr {($lock / 32e6 - 1) * 1e6}]]
if {$corner eq "tt_1v80_27"} {
    puts [format "lock_error_ppm = %.1f" [expr {abs($lock - 32e6) / 32e6 * 1e6}]]
}
