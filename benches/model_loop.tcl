# The loop over temperature and time in the real-number model, at one corner
#
# Block figures from transistor runs at -40, 25 and 85 C, and at the corner's own temperature on the
# quadratic through them (scripts/extract.tcl), the ring at the bank that centres it at 25 C; then, in the
# model, the two-point trim at 25 and 85 C, the frequency at each of those temperatures with that
# trim, settling from 1% either side of lock in 32 us windows, a reset during operation and a
# power-up.
#
# With the argument "trim" the bench is make trim's: it measures the bow in the model at tt and
# writes the production trim file (code_hp, code_gp, bank and the bow) into its run folder.

set root [pwd]
source [file join $root scripts extract.tcl]
source [file join $root scripts model.tcl]
source [file join $root scripts closedloop.tcl]
source [file join $root scripts trimfile.tcl]

set spice::niceness 5
set model::niceness 5
set mode [lindex $argv 0]
set dir [spice::env SIGNOFF_DIR]
set corner [spice::env SIGNOFF_CORNER]
set vdd [spice::env SIGNOFF_VDD]
set own [spice::env SIGNOFF_TEMP]
set base [spice::bench_settings $root]
set target 32e6

# Temperatures of the block runs: the trim's two and the cold end. Every block figure of these
# models is smooth in temperature, and the resistors' bow is a quadratic, which three temperatures
# carry; the corner's own temperature, where it is not one of them, takes its figures from the
# quadratic through them (extract::interpolate). The deviation below is the peak to peak of the
# quadratic through the locks, sampled each degree from -40 to 85 C, or of the locks themselves
# where that is larger.
set runs {-40 25 85}
set temperatures $runs
if {$own ni $temperatures} { lappend temperatures $own }

# Bank whose frequency at mid-range vctl lies nearest 32 MHz at 25 C
puts "bank search at 25 C, vctl [expr {$vdd / 2}] V"
set bank [extract::centre_bank [dict merge $base [dict create temperature 25]] $target]
puts "bank = $bank"

# Block figures
puts "block runs at [join $runs {, }] C"
set figures [extract::at $base $runs $bank]
if {$own ni $runs} { dict set figures $own [extract::interpolate $figures $runs $own] }
set channel [open [file join $dir ring.txt] w]
puts $channel "# temperature (C), vctl (V) and ring frequency (Hz) at bank $bank at $corner: ring runs at [join $runs {, }] C, other temperatures on the quadratic through them"
foreach temperature $temperatures {
    foreach {v f} [dict get $figures $temperature ring] { puts $channel "$temperature $v $f" }
}
close $channel
foreach temperature $temperatures {
    extract::report [dict get $figures $temperature] $temperature
    set params($temperature) [extract::write [dict get $figures $temperature] [file join $dir model_[extract::label $temperature].txt]]
}
model::compile $root $dir

# Lock of each temperature at a trimmed code pair, in closed loop from a preset on the trim's own
# curve, 32 MHz at 27 C bent by the bow; the open-loop lock is no preset here, because over its
# 16 cycles a code with a residue carries a share of the accumulator's carries that can put it 2%
# away from the mean (doc/model.rst)
proc locks_over {temperatures code_hp code_gp bow} {
    global params dir target
    set cases {}
    foreach temperature $temperatures {
        set x [expr {$temperature - 27.0}]
        set preset [expr {$target * exp(9 * $bow * $x + $bow * $x * $x)}]
        lappend cases [dict create params $params($temperature) code_hp $code_hp code_gp $code_gp preset $preset]
    }
    return [lmap result [model::closed_loop $dir $cases] { dict get $result mean }]
}

# Peak to peak in ppm of the least-squares quadratic through the locks, from -40 to 85 C
proc quadratic_spread {temperatures locks} {
    set ones {}; set linear {}; set square {}
    foreach temperature $temperatures {
        lappend ones 1.0
        lappend linear [expr {$temperature - 27.0}]
        lappend square [expr {($temperature - 27.0) ** 2}]
    }
    lassign [measure::regress $locks [list $ones $linear $square]] a b c
    set low ""; set high ""
    for {set t -40} {$t <= 85} {incr t} {
        set x [expr {$t - 27.0}]
        set f [expr {$a + $b * $x + $c * $x * $x}]
        if {$low eq "" || $f < $low} { set low $f }
        if {$high eq "" || $f > $high} { set high $f }
    }
    return [expr {($high - $low) / (($high + $low) / 2) * 1e6}]
}

# Bow: curvature of ln f about 27 C through three temperatures
proc bow_of {t1 f1 t2 f2 t3 f3} {
    set x1 [expr {$t1 - 27.0}]; set x2 [expr {$t2 - 27.0}]; set x3 [expr {$t3 - 27.0}]
    set y1 [expr {log($f1)}]; set y2 [expr {log($f2)}]; set y3 [expr {log($f3)}]
    return [expr {(($y3 - $y1) / ($x3 - $x1) - ($y2 - $y1) / ($x2 - $x1)) / ($x3 - $x2)}]
}

if {$mode eq "trim"} {
    # The bow, from a first trim with a bow of -2e-6 per K2, then the trim again with it
    set bow -2e-6
    for {set pass 1} {$pass <= 2} {incr pass} {
        lassign [model::trim $dir $params(85) $params(25) $bow $target] code_hp code_gp
        lassign [locks_over {-40 25 85} $code_hp $code_gp $bow] f_cold f_warm f_hot
        set measured [bow_of -40 $f_cold 25 $f_warm 85 $f_hot]
        puts [format "pass %d: codes %d and %d, %.6f, %.6f and %.6f MHz at -40, 25 and 85 C, bow %.4e per K2" \
            $pass $code_hp $code_gp [expr {$f_cold / 1e6}] [expr {$f_warm / 1e6}] [expr {$f_hot / 1e6}] $measured]
        set bow $measured
    }
    lassign [model::trim $dir $params(85) $params(25) $bow $target] code_hp code_gp
    set bow_ppb [expr {round($bow * 1e9)}]
    puts "code_hp = $code_hp"
    puts "code_gp = $code_gp"
    puts "bank = $bank"
    puts "bow_ppb_per_k2 = $bow_ppb"
    set channel [open [file join $dir production.txt] w]
    puts $channel "# Production trim of nosto-clock, generated by make trim (benches/model_loop.tcl trim)."
    puts $channel "# The real-number model at $corner with block figures from transistor runs at -40, 25 and 85 C:"
    puts $channel "# f(27 C) at 32 MHz and f(85 C) below it by the model's bow, so that f(-40 C) equals f(85 C)."
    puts $channel "# The bank puts 32 MHz nearest mid-range vctl at 25 C. The bow is in 1e-9 per K2 of ln f."
    puts $channel "# Do not edit."
    puts $channel "code_hp = $code_hp"
    puts $channel "code_gp = $code_gp"
    puts $channel "bank = $bank"
    puts $channel "bow_ppb_per_k2 = $bow_ppb"
    close $channel
    exit 0
}

# The production test program's bow, from the trim file
set production [trimfile::read [file join $root trim production.txt]]
if {![dict exists $production bow_ppb_per_k2]} { error "model_loop: trim/production.txt has no bow_ppb_per_k2; run make trim" }
set bow [expr {[dict get $production bow_ppb_per_k2] * 1e-9}]
puts [format "production bow %.4e per K2" $bow]

# Two-point trim at 25 and 85 C
# A corner's trim that misses its goals stands with its miss printed, so that the rows still judge it
lassign [model::trim $dir $params(85) $params(25) $bow $target 0] code_hp code_gp plane_warm plane_hot
puts "trim_code_hp = $code_hp"
puts "trim_code_gp = $code_gp"

# Frequency over temperature with that trim
set sweep [lsort -real $temperatures]
set locks [locks_over $sweep $code_hp $code_gp $bow]
set low ""; set high ""
foreach temperature $sweep lock $locks {
    puts [format "f_%s_mhz = %.6f" [string map {- m} $temperature] [expr {$lock / 1e6}]]
    if {$low eq "" || $lock < $low} { set low $lock }
    if {$high eq "" || $lock > $high} { set high $lock }
}
set channel [open [file join $dir sweep.txt] w]
puts $channel "# temperature (C) and frequency (Hz) with the trim, model at $corner"
foreach temperature $sweep lock $locks { puts $channel "$temperature $lock" }
close $channel
set sampled [expr {($high - $low) / (($low + $high) / 2) * 1e6}]
set fitted [quadratic_spread $sweep $locks]
puts [format "deviation_sampled_ppm = %.1f" $sampled]
puts [format "deviation_quadratic_ppm = %.1f" $fitted]
puts [format "deviation_ppm = %.1f" [expr {max($sampled, $fitted)}]]

# Settling cases at the corner's own temperature
# Codes within 50 LSB of 1/2, 1/3 and 1/4 with the other code set for 32 MHz at 25 C, the pair of
# R3 and a pair with code_hp exactly twice code_gp.
lassign $plane_warm a b c
set cases [list \
    trim $code_hp $code_gp \
    half [expr {32768 + 37}] [expr {round(($target - $a - $b * (32768 + 37)) / $c)}] \
    third [expr {round(($target - $a - $c * (21845 + 23)) / $b)}] [expr {21845 + 23}] \
    quarter [expr {round(($target - $a - $c * (16384 + 41)) / $b)}] [expr {16384 + 41}] \
    beat 30000 16610]
set twice [expr {round(($target - $a) / (2 * $b + $c))}]
lappend cases integer [expr {2 * $twice}] $twice
# Each case's lock first, in closed loop from a preset on the 25 C plane, then the runs from 1%
# above and below it
set runs {}
foreach {name hp gp} $cases {
    model::check_codes $hp $gp
    lappend runs [dict create params $params($own) code_hp $hp code_gp $gp preset [expr {$a + $b * $hp + $c * $gp}]]
}
set first_locks [lmap result [model::closed_loop $dir $runs] { dict get $result mean }]
set side_runs {}
foreach run $runs first $first_locks {
    foreach side {1.01 0.99} {
        lappend side_runs [dict merge $run [dict create preset [expr {$first * $side}] run_us 6030 average_from_us 5000]]
    }
}
set side_results [model::closed_loop $dir $side_runs]
set worst 0
set index 0
set lock_results {}
foreach {name hp gp} $cases {
    set above [lindex $side_results $index]
    set below [lindex $side_results [expr {$index + 1}]]
    # the lock is the mean of both runs from 5 ms on, where what is left of the two steps cancels
    set lock [expr {([dict get $above mean] + [dict get $below mean]) / 2}]
    lappend lock_results [dict create mean $lock]
    set starts [lmap run [list $above $below] { expr {([lindex [dict get $run windows] 1] / $lock - 1) * 1e6} }]
    set errors {}
    foreach side {above below} {
        set windows [dict get [set $side] windows]
        incr index
        set channel [open [file join $dir settling_${name}_$side.txt] w]
        puts $channel "# window end (us), frequency (Hz) and vctl (V), model at $corner, codes $hp and $gp"
        foreach {time frequency vctl} $windows { puts $channel "$time $frequency $vctl" }
        close $channel
        set error [model::settling_error $windows 5000 $lock]
        lappend errors $error
        if {$error > $worst} { set worst $error }
    }
    puts [format "settling %s: codes %d and %d, lock %.6f MHz, first windows %+.0f and %+.0f ppm, worst window after 5 ms %.1f ppm from above, %.1f ppm from below" \
        $name $hp $gp [expr {$lock / 1e6}] {*}$starts {*}$errors]
}
puts [format "settling_error_ppm = %.1f" $worst]

# A reset of 100 us during operation, and a power-up with C_int empty
set trim_lock [dict get [lindex $lock_results 0] mean]
lassign [model::closed_loop $dir [list \
    [dict create params $params($own) code_hp $code_hp code_gp $code_gp preset $trim_lock run_us 4000 average_from_us 3500 reset_at_us 500 reset_for_us 100] \
    [dict create params $params($own) code_hp $code_hp code_gp $code_gp power_up 1 run_us 8000 average_from_us 7000]]] reset power
set back [model::settled_from [dict get $reset windows] 500 $trim_lock]
set up [model::settled_from [dict get $power windows] 500 $trim_lock]
set worst_reset 0
foreach {time frequency vctl} [dict get $reset windows] {
    if {$time >= 500 && $time <= 600} { set worst_reset [expr {max($worst_reset, abs($frequency / $trim_lock - 1) * 1e6)}] }
}
# A loop that is not back within 500 ppm by the run's end prints so, with no time; these figures
# belong to no row
if {$back eq ""} {
    puts "reset_recovery: not within 500 ppm by the end of the 4 ms run"
} else {
    puts [format "reset_recovery_us = %.1f" [expr {max(0.0, $back - 600)}]]
}
puts [format "reset_excursion_ppm = %.1f" $worst_reset]
if {$up eq ""} {
    puts "power_up: not within 500 ppm by the end of the 8 ms run"
} else {
    puts [format "power_up_settled_ms = %.3f" [expr {$up / 1e3}]]
}
