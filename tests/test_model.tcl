# Real-number model and its block figures

source [file join $root scripts model.tcl]
source [file join $root scripts extract.tcl]
source [file join $root scripts plot.tcl]

# Trim targets: a curve ln f = ln f27 + 9 b (T - 27) + b (T - 27)^2 through the two goals meets
# 32 MHz at 27 C and equal ends
set bow -2.1e-6
lassign [model::goals $bow 32e6] warm hot
set slope [expr {9 * $bow}]
proc curve {t} { upvar slope slope bow bow; expr {32e6 * exp($slope * ($t - 27) + $bow * ($t - 27) ** 2)} }
check_near "trim goal at 25 C lies on the curve" $warm [curve 25] 1e-3
check_near "trim goal at 85 C lies on the curve" $hot [curve 85] 1e-3
check_near "the curve's ends are equal" [curve -40] [curve 85] 1e-3

# Solving the planes, and the refusal of codes outside the range
set plane_warm {0.0 2000.0 -1900.0}
set plane_hot {0.0 1950.0 -1800.0}
lassign [model::solve $plane_warm $plane_hot 32e6 31.75e6] code_hp code_gp
check_near "solved codes meet the 25 C goal" [expr {2000.0 * $code_hp - 1900.0 * $code_gp}] 32e6 2000
check_near "solved codes meet the 85 C goal" [expr {1950.0 * $code_hp - 1800.0 * $code_gp}] 31.75e6 2000
check_error "the model's trim refuses a code above 57344" {model::solve {0.0 500.0 -100.0} {0.0 490.0 -95.0} 32e6 31.8e6} "*outside 8192 to 57344*refused*"
check_error "the model's trim refuses a code below 8192" {model::check_codes 8191 20000} "*code_hp = 8191 lies outside*"

# Settling figures from windows {time frequency vctl}
set windows {4968 32.1e6 0.9 5000 32.016e6 0.9 5032 31.99e6 0.9 5064 32.0e6 0.9}
check_near "settling error counts windows from 5 ms" [model::settling_error $windows 5000 32e6] 500 1e-6
check_error "settling error needs a window after the time" {model::settling_error $windows 6000 32e6} "*no window after*"
check "settled time is the first window of the last run within bound" {[model::settled_from $windows 400 32e6] == 5032}

# Block figures from synthetic logs with a known answer
set vdd 1.8; set hold 0.9; set period 31.25e-9
set packet 0.48e-12; set g_hp 5e-6; set g_gp 4.5e-6
proc hq {n} { upvar period period g_hp g_hp hold hold; expr {-$n * $period * $g_hp * $hold - 40e-15 + ($n == 8 ? 3e-15 : 0.0)} }
proc gq {n} { upvar period period g_gp g_gp hold hold; expr {$n * $period * $g_gp * $hold + 95e-15 + 0.5e-15 * $n} }
proc log_of {charges} {
    set lines {"window_ns = 500"}
    set index 0
    foreach q $charges {
        lappend lines "q$index = $q" "r$index = 0" "e$index = [expr {$index < 4 ? 1e-5 : -1e-5}]" "vref$index = 0.9" "vctl$index = 0.85"
        incr index
    }
    return [join $lines \n]
}
set hp_charges [list $packet [expr {$packet + [gq 2]}]]
foreach n {3 4 5 6 7 8 9 10 11 12 13 14} { lappend hp_charges [expr {$packet + [hq $n] + [gq 2]}] }
set gp_charges {}
foreach n {3 4 5 6 7 8 9 10 11 12 13} { lappend gp_charges [expr {$packet + [hq 14] + [gq $n]}] }
set integrator "r_in = 1.5e6\nc_int = 2e-10\nc_vf = 1e-10\ngain = 1e5"
set ring "ring_hz = 2.8e7\nring_hz = 3.6e7"
set figures [extract::figures $vdd 27 [log_of $hp_charges] [log_of $gp_charges] $integrator $ring {0.8 1.0}]
check_near "extraction recovers Cs" [dict get $figures c_s] [expr {$packet / 0.9}] 1e-18
check_near "extraction recovers R_hp's conductance" [dict get $figures g_hp] $g_hp 1e-12
check_near "extraction recovers R_gp's conductance" [dict get $figures g_gp] [expr {$g_gp + 0.5e-15 / ($period * 0.9)}] 1e-12
check_near "extraction finds R_hp's edge charge at 4/16" [lindex [dict get $figures edge_hp] 2] -40e-15 1e-19
check_near "extraction finds R_hp's extra charge at 8/16" [lindex [dict get $figures edge_hp] 6] -37e-15 1e-19
check_near "extraction gives 2/16 the edge charge of 3/16" [lindex [dict get $figures edge_hp] 0] [lindex [dict get $figures edge_hp] 1] 1e-21
check_near "extraction finds the residual offset" [dict get $figures offset] 0.0 1e-12
check_near "extraction finds the chopped part" [dict get $figures offset_chop] 1e-5 1e-12
check "extraction keeps the ring's table" {[dict get $figures ring] eq {0.8 2.8e7 1.0 3.6e7}}
check_error "extraction refuses a missing charge" {extract::figures $vdd 27 "window_ns = 500" [log_of $gp_charges] $integrator $ring {0.8 1.0}} "*missing*"

# The model against its own equation, in Icarus: the open-loop lock at fixed widths
set work [file join $root build work model test]
file mkdir $work
if {[auto_execok iverilog] eq "" || [auto_execok vvp] eq ""} {
    check "iverilog and vvp are installed" 0
} else {
    model::compile $root $work
    set params [file join $root tests cases model_typical.txt]
    set lock [model::open_lock $work $params 32768 20480 30e6]
    foreach name {vdd c_s g_hp g_gp vref offset} { set p($name) [model::parameter $params $name] }
    set text [read [set channel [open $params]]][close $channel]
    set edges_hp [lmap {_ v} [regexp -all -inline -line {^edge_hp\s+(\S+)$} $text] { set v }]
    set edges_gp [lmap {_ v} [regexp -all -inline -line {^edge_gp\s+(\S+)$} $text] { set v }]
    set vf [expr {$p(vref) + $p(offset)}]
    set charge [expr {$p(c_s) * ($p(vdd) - $vf) + [lindex $edges_hp 6] + [lindex $edges_gp 3]}]
    set current [expr {8 * $p(g_hp) * $vf - 5 * $p(g_gp) * ($p(vdd) - $vf)}]
    set figures [dict create vdd $p(vdd) c_s $p(c_s) g_hp $p(g_hp) g_gp $p(g_gp) c_vf [model::parameter $params c_vf]]
    set expected [model::ripple_lock $figures 8 5 $vf [expr {[lindex $edges_hp 6] + [lindex $edges_gp 3]}] [expr {$current / $charge}]]
    check_near "the model's open-loop lock follows its equation with vf's ripple within 0.1%" [expr {$lock / $expected}] 1.0 1e-3
    set bogus [file join $work bogus.txt]
    set channel [open $bogus w]; puts $channel "vdd 1.8\nbogus 1"; close $channel
    check_error "the model refuses a parameter it does not know" {model::open_lock $work $bogus 32768 20480 30e6} "*failed*unknown parameter*"
}

# The ripple lock: with a vast vf capacitance it is the plain equation, and a garbled input fails
set plain [dict create vdd 1.8 c_s 5e-13 c_vf 1e-6 g_hp 5e-6 g_gp 4.5e-6]
set equation [expr {(8 * 5e-6 * 0.9 - 5 * 4.5e-6 * 0.9) / (5e-13 * 0.9 + 1e-14)}]
check_near "the ripple lock without ripple is the plain equation" [expr {[model::ripple_lock $plain 8 5 0.9 1e-14 30e6] / $equation}] 1.0 1e-6
set rippled [dict replace $plain c_vf 1e-10]
check "a ripple moves the lock" {abs([model::ripple_lock $rippled 8 5 0.9 1e-14 30e6] / $equation - 1) > 1e-3}
check_error "the ripple lock refuses a missing figure" {model::ripple_lock [dict remove $plain g_gp] 8 5 0.9 0 30e6} "*needs g_gp*"
check_error "the ripple lock refuses a garbled figure" {model::ripple_lock [dict replace $plain c_s x] 8 5 0.9 0 30e6} "*not a number*"

# Plot ticks
check "plot ticks fall on round steps" {[lmap t [plot::ticks 0.0 1.0] { format %.6g $t }] eq {0 0.2 0.4 0.6 0.8 1}}

# Figures between the run temperatures lie on the quadratic through them
set quadratic {}
foreach t {-40 25 85} {
    set value [expr {1.0 + 0.01 * $t + 1e-4 * $t * $t}]
    dict set quadratic $t [dict create vdd 1.8 c_s $value ring [list 0.9 [expr {3e7 * $value}]] \
        edge_hp [lrepeat 13 [expr {-4e-14 * $value}]] edge_gp [lrepeat 13 [expr {9e-14 * $value}]]]
}
set between [extract::interpolate $quadratic {-40 25 85} 27]
set expected [expr {1.0 + 0.27 + 1e-4 * 729}]
check_near "interpolation follows a quadratic" [dict get $between c_s] $expected 1e-12
check_near "interpolation follows a quadratic in the ring's table" [lindex [dict get $between ring] 1] [expr {3e7 * $expected}] 1e-3
check_near "interpolation follows a quadratic in the edge charges" [lindex [dict get $between edge_gp] 5] [expr {9e-14 * $expected}] 1e-24
check "interpolation keeps the supply" {[dict get $between vdd] == 1.8}
check_error "interpolation needs three temperatures" {extract::interpolate $quadratic {-40 25} 27} "*three temperatures*"
