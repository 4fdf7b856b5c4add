# Runs of the real-number model in Icarus

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] openloop.tcl]

namespace eval model {
    variable image ""
    # nice level of the model's runs, as for ngspice
    variable niceness 0
    # closed-loop runs from a preset at the open-loop lock: settle, then average over one period
    # of the accumulators, 4096 SC cycles
    variable settle_us 4000
    variable average_us 2100
}

# Compile the model with the product RTL into the run's folder
proc model::compile {root dir} {
    variable image
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} { error "model: $tool is not installed" }
    }
    set image [file join $dir nosto_model.vvp]
    set sources [list [file join $root rtl nosto_logic.sv] [file join $root model nosto_model.sv] \
        [file join $root model tb nosto_model_tb.sv]]
    exec iverilog -g2012 -I [file join $root model tb] -s nosto_model_tb -o $image {*}$sources 2>@1
    return $image
}

# Run several model runs at once, each a list of plusargs, and return their outputs in order
proc model::run_all {dir runs} {
    variable image
    variable niceness
    if {$image eq ""} { error "model: compile the model first" }
    set jobs {}
    set index 0
    foreach arguments $runs {
        incr index
        set log [file join $dir model_run_$index.log]
        file delete $log $log.status
        set quoted [lmap argument $arguments { string cat ' $argument ' }]
        lappend jobs "(nice -n $niceness vvp -n '$image' [join $quoted] > '$log' 2>&1; echo \$? > '$log.status') &"
    }
    exec sh -c "[join $jobs { }] wait"
    set outputs {}
    set index 0
    foreach arguments $runs {
        incr index
        set log [file join $dir model_run_$index.log]
        set text [read [set channel [open $log]]][close $channel]
        set status [string trim [read [set channel [open $log.status]]][close $channel]]
        if {$status ne "0" || [regexp -nocase {error|fatal} $text]} {
            error "model: run $index ([join $arguments]) failed: [string range $text 0 400]"
        }
        if {![regexp {\$finish called} $text]} { error "model: run $index ([join $arguments]) did not finish" }
        lappend outputs $text
    }
    return $outputs
}

# Open-loop lock of the model at fixed pulse widths, as the transistors' open-loop bench finds it
# Two trial frequencies, each from two starting values of vf, give the fixed point of vf over the
# window and the integral of vf - vg there; the lock is where that integral is zero.
proc model::open_lock {dir params code_hp code_gp guess {spread 0.005}} {
    for {set pass 1} {$pass <= 4} {incr pass} {
        set vdd [model::parameter $params vdd]
        set starts [list [expr {$vdd / 2 - 0.004}] [expr {$vdd / 2 + 0.004}]]
        set frequencies [list [expr {$guess * (1 - $spread)}] [expr {$guess * (1 + $spread)}]]
        set runs {}
        foreach frequency $frequencies {
            foreach start $starts {
                lappend runs [list +params=$params +code_hp=$code_hp +code_gp=$code_gp +frequency=$frequency +vf_start=$start]
            }
        }
        set results {}
        foreach text [model::run_all $dir $runs] { lappend results [measure::values $text {vf_start vf_end charge}] }
        set pairs {}
        foreach frequency $frequencies pair [list [lrange $results 0 1] [lrange $results 2 3]] {
            lassign $pair first second
            set fixed [measure::fixed_point [dict get $first vf_start] [dict get $first vf_end] [dict get $second vf_start] [dict get $second vf_end]]
            set charge [measure::at [dict get $first vf_start] [dict get $first charge] [dict get $second vf_start] [dict get $second charge] $fixed]
            lappend pairs $frequency $charge
        }
        set lock [openloop::zero_in_period {*}$pairs]
        if {abs($lock - $guess) <= $spread * $guess} { return $lock }
        set guess $lock
    }
    error "model: the open-loop lock at $code_hp and $code_gp did not settle inside a bracket"
}

# Value of one parameter in a parameter file
proc model::parameter {path name} {
    set text [read [set channel [open $path]]][close $channel]
    if {![regexp -line "^$name\\s+(\\S+)\$" $text -> value]} { error "model: $path has no $name" }
    return $value
}

# Lock of fixed widths from the model's equation with vf's ripple inside a cycle
# vf's mean is the virtual ground (vbar), but each branch conducts, and the capacitor leaves vf, at
# fixed places in the cycle: R_hp from sixteenth 0 for n_hp sixteenths, R_gp half a sixteenth later
# for n_gp, the capacitor on vf from sixteenth 1 to 15. The ripple of the packet and of the pulses,
# a few mV, is drawn to first order on a grid of 64 steps a sixteenth, and the lock is solved with
# each branch's mean vf and the vf at which the capacitor leaves. edges is the edge charge a cycle.
proc model::ripple_lock {figures n_hp n_gp vbar edges guess} {
    foreach name {c_s c_vf g_hp g_gp vdd} {
        if {![dict exists $figures $name]} { error "model: the ripple lock needs $name" }
        set $name [dict get $figures $name]
    }
    measure::numbers "ripple lock inputs" [list $c_s $c_vf $g_hp $g_gp $vdd $n_hp $n_gp $vbar $edges $guess] 10
    if {$guess <= 0 || $c_vf <= 0} { error "model: the ripple lock needs a positive guess and c_vf" }
    set steps 64
    set total [expr {16 * $steps}]
    set f $guess
    for {set pass 0} {$pass < 4} {incr pass} {
        set dt [expr {1.0 / $f / $steps}]
        set r 0.0
        set ripple {}
        for {set k 0} {$k < $total} {incr k} {
            set t [expr {double($k) / $steps}]
            if {$k == $steps} { set r [expr {$r + $c_s * ($vdd - $vbar) / ($c_vf + $c_s)}] }
            set c [expr {$c_vf + (($t >= 1.0 && $t < 15.0) ? $c_s : 0.0)}]
            lappend ripple $r
            if {$t < $n_hp} { set r [expr {$r - $g_hp * $vbar * $dt / $c}] }
            if {$t >= 0.5 && $t < 0.5 + $n_gp} { set r [expr {$r + $g_gp * ($vdd - $vbar) * $dt / $c}] }
        }

        # Make the cycle periodic and of zero mean
        set drift [expr {$r / $total}]
        set mean 0.0
        set periodic {}
        set k 0
        foreach value $ripple {
            set value [expr {$value - $drift * $k}]
            lappend periodic $value
            set mean [expr {$mean + $value / $total}]
            incr k
        }
        set sum_hp 0.0; set sum_gp 0.0; set count_hp 0; set count_gp 0
        set k 0
        foreach value $periodic {
            set t [expr {($k + 0.5) / $steps}]
            if {$t < $n_hp} { set sum_hp [expr {$sum_hp + $value - $mean}]; incr count_hp }
            if {$t >= 0.5 && $t < 0.5 + $n_gp} { set sum_gp [expr {$sum_gp + $value - $mean}]; incr count_gp }
            incr k
        }
        if {$count_hp == 0 || $count_gp == 0} { error "model: the ripple lock needs both pulses" }
        set leave [expr {$vbar + [lindex $periodic [expr {15 * $steps - 1}]] - $mean}]
        set current [expr {$n_hp * $g_hp * ($vbar + $sum_hp / $count_hp) - $n_gp * $g_gp * ($vdd - $vbar - $sum_gp / $count_gp)}]
        set packet [expr {$c_s * ($vdd - $leave) + $edges}]
        if {$current <= 0 || $packet <= 0} { error "model: the ripple lock has no positive solution" }
        set f [expr {$current / $packet}]
    }
    return $f
}

# Closed-loop runs: each a dictionary of params, code_hp, code_gp, preset (Hz) and optional run_us,
# average_from_us, reset_at_us, reset_for_us, power_up. Returns per run its windows
# {time_us frequency vctl ...} and its mean frequency over the averaging span.
proc model::closed_loop {dir cases} {
    variable settle_us
    variable average_us
    set runs {}
    foreach case $cases {
        set run_us [expr {$settle_us + $average_us}]
        set average_from $settle_us
        if {[dict exists $case run_us]} { set run_us [dict get $case run_us] }
        if {[dict exists $case average_from_us]} { set average_from [dict get $case average_from_us] }
        set arguments [list +params=[dict get $case params] +code_hp=[dict get $case code_hp] \
            +code_gp=[dict get $case code_gp] +run_us=$run_us +average_from_us=$average_from]
        if {[dict exists $case power_up] && [dict get $case power_up]} {
            lappend arguments +power_up
        } else {
            lappend arguments +preset_hz=[dict get $case preset]
        }
        foreach key {reset_at_us reset_for_us} {
            if {[dict exists $case $key]} { lappend arguments +$key=[dict get $case $key] }
        }
        lappend runs $arguments
    }
    set results {}
    foreach text [model::run_all $dir $runs] {
        set windows {}
        foreach {_ time frequency vctl} [regexp -all -inline -line {^window (\S+) (\S+) (\S+)$} $text] {
            lappend windows $time $frequency $vctl
        }
        if {![llength $windows]} { error "model: a closed-loop run printed no windows" }
        measure::numbers "model windows" $windows 3
        set mean [dict get [measure::values $text {mean_hz}] mean_hz]
        lappend results [dict create windows $windows mean $mean]
    }
    return $results
}

# Lock frequency of each code pair in closed loop, from a preset at a guess
proc model::locks {dir params pairs guesses} {
    set cases {}
    foreach pair $pairs guess $guesses {
        lassign $pair code_hp code_gp
        lappend cases [dict create params $params code_hp $code_hp code_gp $code_gp preset $guess]
    }
    return [lmap result [model::closed_loop $dir $cases] { dict get $result mean }]
}

# Production trim in the model: f(27 C) at the target and f(85 C) below it by the known bow
# The bow b is the curvature of ln f in K^-2 about 27 C. With f(-40) equal to f(85) the slope is
# 9 b, so ln f(25) lies -14 b and ln f(85) 3886 b from ln f(27). Each temperature's plane comes
# from three pairs of fixed pulse widths; Newton steps in closed loop at the solved codes follow.
# With strict set, a trim still moving after three steps fails;
# without it, the codes of the last step stand and the miss is printed.
proc model::trim {dir hot warm bow target {strict 1}} {
    set pairs {{32768 16384} {40960 16384} {32768 24576}}
    lassign [model::goals $bow $target] goal_warm goal_hot
    set rows_warm {}
    set rows_hot {}
    # The planes from the open-loop lock at these fixed widths, which carry no modulator residue;
    # the closed loop follows at the solved codes
    set locks {}
    foreach params [list $warm $hot] {
        foreach pair $pairs { lappend locks [model::open_lock $dir $params {*}$pair [model::guess {*}$pair]] }
    }
    foreach pair $pairs lock [lrange $locks 0 2] { lappend rows_warm [list {*}$pair $lock] }
    foreach pair $pairs lock [lrange $locks 3 5] { lappend rows_hot [list {*}$pair $lock] }
    set plane_warm [measure::plane $rows_warm]
    set plane_hot [measure::plane $rows_hot]
    lassign [model::solve $plane_warm $plane_hot $goal_warm $goal_hot] code_hp code_gp
    puts "trim: planes at 25 C [model::plane_text $plane_warm], at 85 C [model::plane_text $plane_hot]"
    puts "trim: first codes $code_hp and $code_gp"

    # Newton steps on the measured locks at the solved codes, with the planes' slopes, until both
    # lie within 50 ppm of their goals, about one LSB of code_hp, or the next step rounds to no
    # change of either code; the lock is not quite linear in the codes, because the edge charge
    # moves with the pulse widths
    lassign $plane_warm a1 b1 c1
    lassign $plane_hot a2 b2 c2
    for {set step 1} {$step <= 4} {incr step} {
        lassign [lmap result [model::closed_loop $dir [list \
            [dict create params $warm code_hp $code_hp code_gp $code_gp preset $goal_warm] \
            [dict create params $hot code_hp $code_hp code_gp $code_gp preset $goal_hot]]] { dict get $result mean }] f_warm f_hot
        puts [format "trim: at codes %d and %d, 25 C %.6f MHz against %.6f, 85 C %.6f MHz against %.6f" \
            $code_hp $code_gp [expr {$f_warm / 1e6}] [expr {$goal_warm / 1e6}] [expr {$f_hot / 1e6}] [expr {$goal_hot / 1e6}]]
        if {abs($f_warm / $goal_warm - 1) < 50e-6 && abs($f_hot / $goal_hot - 1) < 50e-6} break
        if {$step == 4} {
            set miss [format "%.1f and %.1f ppm" [expr {($f_warm / $goal_warm - 1) * 1e6}] [expr {($f_hot / $goal_hot - 1) * 1e6}]]
            if {$strict} { error "trim: the codes were still moving after three steps ($miss from the goals)" }
            puts "trim: after three steps the codes lie $miss from the goals at 25 and 85 C"
            break
        }
        lassign [model::solve [list [expr {$f_warm - $goal_warm}] $b1 $c1] [list [expr {$f_hot - $goal_hot}] $b2 $c2] 0 0 0] d_hp d_gp
        # one LSB of code_hp moves f by about 60 ppm, so a step that rounds to nothing is as near
        # as the codes go
        if {$d_hp == 0 && $d_gp == 0} break
        set code_hp [expr {$code_hp + $d_hp}]
        set code_gp [expr {$code_gp + $d_gp}]
        model::check_codes $code_hp $code_gp
    }
    puts "trim: codes $code_hp and $code_gp"
    return [list $code_hp $code_gp $plane_warm $plane_hot]
}

# Frequencies that the trim sets at 25 and 85 C for a bow b in ln f per K2 about 27 C
proc model::goals {bow target} {
    return [list [expr {$target * exp(-14 * $bow)}] [expr {$target * exp(3886 * $bow)}]]
}

# Codes where two planes a + b code_hp + c code_gp meet their goals
proc model::solve {plane1 plane2 goal1 goal2 {check 1}} {
    lassign $plane1 a1 b1 c1
    lassign $plane2 a2 b2 c2
    set determinant [expr {$b1 * $c2 - $b2 * $c1}]
    if {abs($determinant) < 1e-300} { error "model: the planes leave the codes undetermined" }
    set r1 [expr {$goal1 - $a1}]
    set r2 [expr {$goal2 - $a2}]
    set code_hp [expr {round(($r1 * $c2 - $r2 * $c1) / $determinant)}]
    set code_gp [expr {round(($b1 * $r2 - $b2 * $r1) / $determinant)}]
    if {$check} { model::check_codes $code_hp $code_gp }
    return [list $code_hp $code_gp]
}

# The trim refuses codes outside 8192 to 57344, where a cycle could lose its pulse's edges
proc model::check_codes {code_hp code_gp} {
    foreach name {code_hp code_gp} value [list $code_hp $code_gp] {
        if {$value < 8192 || $value > 57344} {
            error "trim: $name = $value lies outside 8192 to 57344, so some cycles would lose a pulse edge; the trim is refused"
        }
    }
}

proc model::plane_text {plane} {
    lassign $plane a b c
    return [format "%.4f MHz %+.3f Hz/LSB hp %+.3f Hz/LSB gp" [expr {$a / 1e6}] $b $c]
}

# A first guess of a lock, from the design's nominal figures
proc model::guess {code_hp code_gp} {
    return [openloop::predict $code_hp $code_gp 27]
}

# Largest error of the 32 us windows after a time, in ppm of a lock
proc model::settling_error {windows after lock} {
    set worst 0
    set count 0
    foreach {time frequency vctl} $windows {
        if {$time < $after} continue
        incr count
        set error [expr {abs($frequency / $lock - 1) * 1e6}]
        if {$error > $worst} { set worst $error }
    }
    if {!$count} { error "model: no window after $after us" }
    return $worst
}

# First window time from which every window stays within a bound of a lock, in us
proc model::settled_from {windows bound lock} {
    set from ""
    foreach {time frequency vctl} $windows {
        if {abs($frequency / $lock - 1) * 1e6 > $bound} {
            set from ""
        } elseif {$from eq ""} {
            set from $time
        }
    }
    return $from
}
