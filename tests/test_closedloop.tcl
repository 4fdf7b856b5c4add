# Closed-loop measurement tests

source [file join $root scripts closedloop.tcl]

# Build one synthetic run around a 32 MHz lock with tau 1 ms and K 50 MHz/V
# vctl approaches its lock value exponentially; the ring adds a drift of its own at fixed vctl,
# and the chopper adds a pattern to both frequency and vctl.
proc synthetic_run {offset drift count} {
    set lock 32e6
    set gain 50e6
    set tau 1e-3
    set pattern {0 900 -400 300 -1200 500 100 -200}
    set t 1e-6
    set times [list $t]
    set levels [list 0.9]
    for {set k 1} {$k < $count} {incr k} {
        set middle [expr {$t + 8.0 / $lock}]
        set distance [expr {$offset * exp(-$middle / $tau)}]
        set frequency [expr {$lock + $distance + $drift * $middle + [lindex $pattern [expr {$k % 8}]]}]
        set t [expr {$t + 16.0 / $frequency}]
        lappend times $t
        set end [expr {$offset * exp(-$t / $tau)}]
        lappend levels [expr {0.9 + $end / $gain + 2e-5 * [lindex $pattern [expr {$k % 8}]] / 1200}]
    }
    return [list $times $levels]
}

# One run's fit: vctl slope is -distance / (gain tau)
lassign [synthetic_run 160e3 0 120] times levels
lassign [closedloop::drift $times $levels 10e-6 32768 20480] frequency level slope middle
set distance [expr {160e3 * exp(-$middle / 1e-3)}]
check_near "drift gives the frequency at the middle" $frequency [expr {32e6 + $distance}] 40
check_near "drift gives the vctl slope with its sign" $slope [expr {-$distance / 50e6 / 1e-3}] 0.05
check_error "drift needs enough windows after settling" {closedloop::drift $times $levels 60e-6 32768 20480} "*too few*"

# Lock and time constant, with and without a drift of the ring at fixed vctl
foreach drift {0 300e6} name {"no ring drift" "a ring drift of 300 MHz/s"} {
    set low [closedloop::drift {*}[synthetic_run -160e3 $drift 120] 10e-6 32768 20480]
    set high [closedloop::drift {*}[synthetic_run 190e3 $drift 120] 10e-6 32768 20480]
    lassign [closedloop::lock $low $high] lock tau gain
    check_near "lock with $name" $lock [expr {32e6 + $drift * [lindex $low 3]}] 300
    check_near "time constant with $name" $tau 1e-3 0.03e-3
    check_near "ring gain with $name" $gain 50e6 1e6
}
set low [closedloop::drift {*}[synthetic_run -160e3 0 120] 10e-6 32768 20480]
set high [closedloop::drift {*}[synthetic_run 190e3 0 120] 10e-6 32768 20480]
lassign [closedloop::lock $high $low] lock
check_near "lock with the runs in the other order" $lock 32e6 300
check_error "lock refuses runs at one vctl" {closedloop::lock {32e6 0.9 1.0} {32.1e6 0.9 -1.0}} "*same vctl*"
check_error "lock refuses a garbled run" {closedloop::lock {32e6 0.9 abc} {32.1e6 0.91 -1.0}} "*not a number*"

# Boundaries read from a log, and a short log fails
set log "edge = 1.0e-06\nlevel = 0.9\nedge = 1.5e-06\nlevel = 0.9001\n"
lassign [closedloop::boundaries $log test 2] times levels
check "boundaries read edges and levels" {$times eq {1.0e-06 1.5e-06} && $levels eq {0.9 0.9001}}
check_error "boundaries refuse a short log" {closedloop::boundaries $log test 3} "*gave 2 window boundaries*"

# vctl interpolation on a ring curve, rising and out of range
set curve {0.2 20e6 0.9 32e6 1.6 60e6}
check_near "vctl for 32 MHz" [closedloop::vctl_for $curve 32e6] 0.9 1e-9
check_near "vctl between points" [closedloop::vctl_for $curve 46e6] 1.25 1e-9
check_error "vctl outside the curve fails" {closedloop::vctl_for $curve 70e6} "*outside the ring curve*"

# Fixed-width pairs at the corners of the cell around a code pair
check "cell points floor both codes to 4096" {[closedloop::cell_points 46275 34328] eq {{45056 32768} {49152 32768} {45056 36864} {49152 36864}}}
check "cell points stay inside the range at the top" {[closedloop::cell_points 57344 57344] eq {{53248 53248} {57344 53248} {53248 57344} {57344 57344}}}
check_error "cell points refuse a code out of range" {closedloop::cell_points 4096 32768} "*outside 8192*"
check_error "cell points refuse a garbled code" {closedloop::cell_points 4x96 32768} "*outside 8192*"

# Surface through the four locks, read back at a pair with a residue
# f = 2 MHz + 2170 Hz per code_hp - 1990 Hz per code_gp + 1.1e-3 Hz per code_hp code_gp
proc surface_lock {hp gp} { expr {2e6 + 2170.0 * $hp - 1990.0 * $gp + 1.1e-3 * $hp * $gp} }
set rows [lmap pair [closedloop::cell_points 46275 34328] { list {*}$pair [surface_lock {*}$pair] }]
set surface [closedloop::surface $rows]
check_near "surface gives the lock inside its cell" [closedloop::surface_at $surface 46275 34328] [surface_lock 46275 34328] 1e-2
check_near "surface gives the lock outside its cell" [closedloop::surface_at $surface 53248 40960] [surface_lock 53248 40960] 1e-2
check_error "surface refuses three points" {closedloop::surface [lrange $rows 0 2]} "*exactly four*"
check_error "surface refuses a garbled point" {closedloop::surface [lreplace $rows 0 0 {45056 32768 x}]} "*not a number*"
check_error "surface refuses a garbled code" {closedloop::surface_at $surface 46275 x} "*not a number*"

# Codes scaled by one factor to the target on the surface
set lock_before [closedloop::surface_at $surface 46275 34328]
lassign [closedloop::scale_to $surface 46275 34328 [expr {$lock_before * 0.998}]] hp gp
check_near "scaled codes reach the target to within rounding" [surface_lock $hp $gp] [expr {$lock_before * 0.998}] [expr {$lock_before * 1e-4}]
check_near "scaling keeps the ratio of the codes" [expr {double($hp) / $gp}] [expr {46275.0 / 34328}] 1e-4
check "scaling down lowers both codes" {$hp < 46275 && $gp < 34328}
check_error "scaling refuses a surface with no positive lock" {closedloop::scale_to {-1e6 0 0 0} 46275 34328 32e6} "*no positive lock*"
check_error "scaling refuses a target that rounding cannot reach" {closedloop::scale_to {0 1e9 0 0} 46275 34328 32e6} "*ppm*"

# Pair nearest the target among the neighbours of the reference pair
set pair [closedloop::corner_pair $surface 32e6 46275 34328]
set best 1.0
foreach hp {40960 45056 49152 53248} {
    foreach gp {28672 32768 36864 40960} {
        set best [expr {min($best, abs([surface_lock $hp $gp] / 32e6 - 1))}]
    }
}
check_near "corner pair locks as near 32 MHz as any neighbour" [expr {abs([surface_lock {*}$pair] / 32e6 - 1)}] $best 1e-9
check "corner pair is a pair of multiples of 4096" {[lindex $pair 0] % 4096 == 0 && [lindex $pair 1] % 4096 == 0}
check "corner pair stays within a step of the reference" {abs([lindex $pair 0] - 46275) < 8192 && abs([lindex $pair 1] - 34328) < 8192}
proc surface_through {hp gp} { list [expr {32e6 - 2170.0 * $hp + 1990.0 * $gp}] 2170.0 -1990.0 0.0 }
check "corner pair finds the top neighbour" {[closedloop::corner_pair [surface_through 53248 32768] 32e6 46275 34328] eq {53248 32768}}
check "corner pair finds the bottom neighbour" {[closedloop::corner_pair [surface_through 40960 28672] 32e6 46275 34328] eq {40960 28672}}
check "corner pair ignores a better pair two steps away" {[closedloop::corner_pair [surface_through 36864 24576] 32e6 46275 34328] ne {36864 24576}}
set edge [closedloop::corner_pair [surface_through 57344 8192] 32e6 57344 8192]
check "corner pair keeps to the code range" {[lindex $edge 0] <= 57344 && [lindex $edge 1] >= 8192 && $edge eq {57344 8192}}

# Bracketing of the lock by two runs, in both orders
check "runs either side bracket the lock" {[closedloop::brackets {31.9e6 0.8 1} {32.1e6 0.9 -1} 32e6] == 1}
check "runs either side bracket the lock, reversed" {[closedloop::brackets {32.1e6 0.9 -1} {31.9e6 0.8 1} 32e6] == 1}
check "runs on one side do not bracket the lock" {[closedloop::brackets {32.07e6 0.8 -1} {32.39e6 0.9 -2} 31.97e6] == 0}

# Residue removal on a code that leaves one
# Each window's frequency carries 3 MHz per unit of code_hp's residue in that window, up to 1/16,
# and vctl at its end 5 mV per unit, so about 190 kHz and 300 uV, as large as the distance from
# lock and its drift. The fit must take both out.
proc residue_run {offset count shift} {
    set lock 32e6
    set gain 50e6
    set tau 1e-3
    set residue [measure::residue 46275 [expr {$count + 1}]]
    set t 1e-6
    set times [list $t]
    set levels [list 0.9]
    for {set k 1} {$k < $count} {incr k} {
        set here [lindex $residue [expr {$k - 1 + $shift}]]
        set middle [expr {$t + 8.0 / $lock}]
        set distance [expr {$offset * exp(-$middle / $tau)}]
        set frequency [expr {$lock + $distance + 3e6 * $here}]
        set t [expr {$t + 16.0 / $frequency}]
        lappend times $t
        lappend levels [expr {0.9 + $offset * exp(-$t / $tau) / $gain + 5e-3 * $here}]
    }
    return [list $times $levels]
}
lassign [residue_run 160e3 120 0] times levels
lassign [closedloop::drift $times $levels 10e-6 46275 20480] frequency level slope middle
set truth [expr {-160e3 * exp(-$middle / 1e-3) / 50e6 / 1e-3}]
check_near "drift takes out a known residue from the vctl slope" $slope $truth [expr {1e-3 * abs($truth)}]

# Show that the check above has teeth: a fit that drops the residue, or one whose residue is a
# window out of step, misses by far more than its tolerance.
lassign [closedloop::drift $times $levels 10e-6 45056 20480] - - dropped
check "a fit without the residue misses the slope by over 0.3%" {abs($dropped / $truth - 1) > 0.003} "(off by [expr {($dropped / $truth - 1) * 100}]%)"
lassign [residue_run 160e3 120 1] times levels
lassign [closedloop::drift $times $levels 10e-6 46275 20480] - - shifted
check "a residue one window out of step misses the slope by over 0.3%" {abs($shifted / $truth - 1) > 0.003} "(off by [expr {($shifted / $truth - 1) * 100}]%)"

# Garbled boundaries
check_error "boundaries refuse a garbled edge" {closedloop::boundaries "edge = 1.0e-06\nlevel = 0.9\nedge = abc\nlevel = 0.9\n" test 2} "*not a number*"
check_error "boundaries refuse a nan level" {closedloop::boundaries "edge = 1.0e-06\nlevel = nan\nedge = 1.5e-06\nlevel = 0.9\n" test 2} "*not a number*"
