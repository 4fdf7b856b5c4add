# Closed loop on transistors

set root [pwd]
source [file join $root scripts closedloop.tcl]
source [file join $root scripts trimfile.tcl]
source [file join $root scripts openloop.tcl]

# When all benches run at once, the supply-current run, the longest single simulation, goes first,
# then this bench's chain of runs, then the benches whose runs only fill the cores
set spice::niceness 5

set corner [spice::env SIGNOFF_CORNER]
set vdd [spice::env SIGNOFF_VDD]
set trim [trimfile::read [file join $root trim production.txt]]
set settings [spice::bench_settings $root bank [dict get $trim bank]]

# Choose the codes and the bank
# The typical corner runs the production trim and its bank. Elsewhere the loop runs the pair of
# multiples of 4096 that locks nearest 32 MHz there, with the bank that centres the ring on it, as
# make corner-codes found them (benches/corner_codes.tcl), outside CI, with their open-loop lock
# as the guess below.
if {$corner eq "tt_1v80_27"} {
    set codes $trim
    set guess 32e6
} else {
    set codes [trimfile::read [file join $root trim corner_$corner.txt]]
    if {![dict exists $codes lock_khz]} { error "loop: trim/corner_$corner.txt has no lock_khz; run make corner-codes" }
    set guess [expr {[dict get $codes lock_khz] * 1e3}]
}
set code_hp [dict get $codes code_hp]
set code_gp [dict get $codes code_gp]
set bank [dict get $codes bank]
dict set settings code_hp $code_hp
dict set settings code_gp $code_gp
dict set settings bank $bank
puts "codes $code_hp and $code_gp, bank $bank"

# Open-loop lock and vf's fixed point at the loop's own codes
# vf at the start of a cycle depends on the pulse widths and, at tt, on the residue pattern from
# reset, by a few millivolts, and a preset that far off leaves a transient with vf's time constant
# of about 18 us that the integrator adds to both runs' slopes. Two trial frequencies 0.4% either
# side of the guess give the fixed point against frequency and the open-loop lock, which centres
# the closed-loop presets at ss and ff. At tt the production codes leave a residue, so that lock is
# only a rough estimate of the closed loop's, and the presets sit about 32 MHz (below).
puts "open-loop lock and vf fixed point at the loop's codes"
set estimate [openloop::lock [dict merge $settings [dict create label codes]] $guess 0.004]
set vf_points $openloop::points
puts [format "open_loop_mhz = %.6f" [expr {$estimate / 1e6}]]

# Codes chosen for another circuit lock far from 32 MHz; a neighbouring pair lies about a quarter
# away in code_hp or code_gp and within a few percent on the diagonal
if {abs($estimate / 32e6 - 1) > 0.1} {
    puts stderr [format "loop: codes %d and %d lock at %.3f MHz, more than 10%% from 32 MHz; run make corner-codes (or make trim at tt)" \
        $code_hp $code_gp [expr {$estimate / 1e6}]]
    exit 1
}

# Preset vctl 0.5% either side of a centre: at tt 32 MHz itself, elsewhere the open-loop lock
# At tt the production codes leave a residue, and over the open-loop window of 16 cycles the
# accumulators' carries can differ from their mean by most of a sixteenth, which put the open-loop
# lock of the model's trim 1.9% above the closed loop's (doc/design_failures.rst); presets either
# side of it then both lay above the lock. Presets either side of 32 MHz bracket any lock within
# 5000 ppm of it, five times the row's limit. The corners' codes are multiples of 4096, whose
# open-loop lock carries no residue.
set centre [expr {$corner eq "tt_1v80_27" ? $guess : $estimate}]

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
    set rough [closedloop::vctl_for $curve [expr {$centre * $factor}]]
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
    set preset [expr {$centre * $factor}]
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
