# Open-loop search tests

source [file join $root scripts openloop.tcl]

# Stand in for the simulated lock with a net charge that is linear in 1/f, zero at 33 MHz
# The interpolated zero then carries the same curvature error as a real bracket.
rename openloop::lock openloop::simulated_lock
set calls 0
proc openloop::lock {settings guess spread} {
    incr ::calls
    set truth 33e6
    set low [expr {$guess * (1 - $spread)}]
    set high [expr {$guess * (1 + $spread)}]
    set charge_low [expr {1 - $truth / $low}]
    set charge_high [expr {1 - $truth / $high}]
    return [measure::zero $low $charge_low $high $charge_high]
}

puts "  search from 3% below with a coarse bracket"
set lock [openloop::search {label stub} 32.0e6 0.01]
check_near "search finds the lock from 3% below" $lock 33e6 100
puts "  search from 0.1% above with fine brackets only"
set calls 0
set lock [openloop::search {label stub} 33.033e6 0]
check_near "search finds the lock from 0.1% above" $lock 33e6 100
check "a close guess needs one fine bracket" {$calls == 1}

# Stand in for a lock that runs away, which must stop the search
proc openloop::lock {settings guess spread} { return [expr {$guess * 1.01}] }
check_error "search stops when the lock never settles" {openloop::search {label stub} 33e6 0} "*did not settle*"
rename openloop::lock ""
rename openloop::simulated_lock openloop::lock

# Prediction of the nominal design
check "predicted R_hp lock falls with temperature" {[openloop::predict 32768 0 85] < [openloop::predict 32768 0 -40]}
check "predicted lock falls as code_gp rises" {[openloop::predict 32768 20480] < [openloop::predict 32768 16384]}
# The drawn divider locks at 29.14 MHz for this pair at tt, 1.8 V, 27 C, extracted
check_near "predicted lock at the bench's pair" [openloop::predict 32768 20480 27] 29.14e6 0.4e6

# Zero crossing in the period
puts "  net charge linear in the period, bracket 10% below the lock"
check_near "a far bracket lands on the lock" [openloop::zero_in_period 29e6 [expr {1 - 32e6 / 29e6}] 29.3e6 [expr {1 - 32e6 / 29.3e6}]] 32e6 1
check_near "the order of the bracket does not matter" [openloop::zero_in_period 29.3e6 [expr {1 - 32e6 / 29.3e6}] 29e6 [expr {1 - 32e6 / 29e6}]] 32e6 1
check_error "a garbled bracket fails" {openloop::zero_in_period 29e6 x 29.3e6 0.1} "*not a number*"
check_error "a zero frequency fails" {openloop::zero_in_period 0 0.1 29.3e6 0.2} "*positive*"

# Lock planes from a stand-in search that knows the true plane at each temperature
# The stand-in follows the design's prediction with a gain error, an extra bow and an intercept.
proc true_lock {code_hp code_gp temperature} {
    set bow [expr {1 - 5e-7 * ($temperature - 27) ** 2}]
    return [expr {1.5e5 + 0.96 * $bow * [openloop::predict $code_hp $code_gp $temperature]}]
}
rename openloop::search openloop::simulated_search
set guesses {}
proc openloop::search {settings guess coarse {fine 0.0015}} {
    lappend ::guesses [expr {$guess / [true_lock [dict get $settings code_hp] [dict get $settings code_gp] [dict get $settings temperature]] - 1}]
    return [true_lock [dict get $settings code_hp] [dict get $settings code_gp] [dict get $settings temperature]]
}
puts "  planes at three temperatures from a stand-in search"
set planes [openloop::planes {label stub} {-40 27 85} {{32768 16384} {36864 16384} {32768 20480}}]
lassign [dict get $planes 85] a b c
check_near "plane slope of code_hp at 85 C" $b [expr {([true_lock 36864 16384 85] - [true_lock 32768 16384 85]) / 4096}] 0.01
check_near "plane slope of code_gp at 85 C" $c [expr {([true_lock 32768 20480 85] - [true_lock 32768 16384 85]) / 4096}] 0.01
check_near "plane intercept at 85 C" $a 1.5e5 1
set worst 0.0
foreach error [lrange $guesses 1 end] { if {abs($error) > $worst} { set worst [expr {abs($error)}] } }
check "every guess after the first lies within the 0.5% bracket" {$worst < 0.005} "(worst [format %.4f $worst])"
rename openloop::search ""
rename openloop::simulated_search openloop::search

# Known answer of the lock from net charge
# Stand in for ngspice with a divider whose vf map over the window is end = 0.9 + 0.6 (start - 0.9)
# + 2e-9 (f - 33 MHz), and whose net integral is 1e-10 (start - fixed point) plus a part linear in
# the period that is zero at 33 MHz. The lock must come out at 33 MHz from brackets either side.
set stub_dir [file join [pwd] build tests openloop]
file mkdir $stub_dir
rename spice::run_all spice::real_run_all
proc spice::run_all {decks} {
    set logs {}
    foreach deck $decks {
        set text [read [set channel [open $deck]]][close $channel]
        regexp {vclock clock_source 0 pulse\(\S+ \S+ \S+ \S+ \S+ \S+ (\S+)\)} $text -> period
        regexp {\.ic v\(vf\)=(\S+)} $text -> preset
        # the first cycle after reset dumps a packet of 5 mV with no resistor pulse
        set start [expr {$preset + 0.005}]
        set frequency [expr {1.0 / $period}]
        set fixed [expr {0.9 + 2e-9 * ($frequency - 33e6) / 0.4}]
        set end [expr {0.9 + 0.6 * ($start - 0.9) + 2e-9 * ($frequency - 33e6)}]
        set charge [expr {1e-10 * ($start - $fixed) + 3e-3 * ($period - 1 / 33e6)}]
        lappend logs "vf_start = $start\nvf_end = $end\ncharge = $charge\n"
    }
    return $logs
}
set settings [dict create root [pwd] dir $stub_dir header h netlist n logic l vdd 1.8 label stub \
    code_hp 32768 code_gp 20480]
check_near "lock from net charge, bracket below" [openloop::lock $settings 32.5e6 0.01] 33e6 1
check_near "lock from net charge, bracket above" [openloop::lock $settings 33.6e6 0.01] 33e6 1
check_near "lock from net charge, wide bracket" [openloop::lock $settings 33e6 0.05] 33e6 1
lassign $openloop::points f1 fixed1 preset1 f2 fixed2 preset2
check_near "fixed point at the lower trial frequency" $fixed1 [expr {0.9 + 2e-9 * ($f1 - 33e6) / 0.4}] 1e-9
check_near "starting vf lies one first-cycle packet below the fixed point" $preset2 [expr {$fixed2 - 0.005}] 1e-9
rename spice::run_all ""
rename spice::real_run_all spice::run_all

# The divider's deck with bench sources: the integrator by default, or R_in into a held node
set base [dict create root [pwd] header h netlist n logic l vdd 1.8 label deck code_hp 32768 code_gp 20480 \
    frequency 32e6 vf_start 0.9 bench_clocks 1]
proc deck_text {settings} {
    set path [file join $::stub_dir deck.sp]
    openloop::deck $path $settings
    return [read [set channel [open $path]]][close $channel]
}
set text [deck_text $base]
check "the bench-source deck holds the integrator" {[string match "*xintegrator vdd 0 ib_ota vf vref*" $text] && [string match "*v(vf) - v(xintegrator.ninv)*" $text]}
set text [deck_text [dict merge $base {virtual_ground vref}]]
check "a virtual ground held at vref replaces the integrator" {![string match "*xintegrator*" $text] && [string match "*evg vg_ideal 0 vref 0 1*" $text] && [string match "*v(vf) - v(vg_ideal)*" $text]}
set text [deck_text [dict merge $base {virtual_ground half}]]
check "a virtual ground held at vdd/2 follows the supply" {[string match "*evg vg_ideal 0 vdd 0 0.5*" $text]}
check_error "a garbled virtual ground is refused" {deck_text [dict merge $base {virtual_ground vrf}]} "*integrator, vref or half*"

# The logic's deck and its diagnostic replacements, each keeping every cell in the deck
set logic_base [dict remove $base bench_clocks]
set plain [deck_text $logic_base]
check "the logic's deck drives the switches from the driver" {[string match "*xdriver vdd 0 vg_hp vg_gp pwm_hp pwm_gp sel_hp sel_gp_b driver*" $plain] && ![string match "*bsel_hp*" $plain]}
check "a window of two chopper periods by default" {[regexp {window_end = window_start \+ (\S+)} $plain -> span] && abs($span - 256 / 32e6) < 1e-15}
set text [deck_text [dict merge $logic_base {window_cycles 8}]]
check "a window of one chopper period" {[regexp {window_end = window_start \+ (\S+)} $text -> span] && abs($span - 128 / 32e6) < 1e-15}
check_error "a window of part of a chopper period is refused" {deck_text [dict merge $logic_base {window_cycles 4}]} "*whole chopper periods*"
set text [deck_text [dict merge $logic_base {ideal_drive 1}]]
check "ideal drive leaves the driver unloaded and drives the gates" {[string match "*pwm_hp pwm_gp sel_hp_idle sel_gp_b_idle driver*" $text] && [string match "*bsel_hp sel_hp 0 v=v(vg_hp)*v(pwm_hp)/1.8*" $text] && [string match "*bsel_gp sel_gp_b 0 v=1.8-(1.8-v(vg_gp))*v(pwm_gp)/1.8*" $text]}
set text [deck_text [dict merge $logic_base {ideal_phases 1}]]
check "ideal phases leave both phase cells unloaded and drive the phases" {[string match "*clk_sc sc_high_idle sc_high_b_idle sc_low_idle sc_low_b_idle nonoverlap*" $text] && [string match "*clk_chop ch1_idle ch1_b_idle ch2_idle ch2_b_idle nonoverlap*" $text] && [regexp -line {^vsc_low } $text] && [regexp -line {^vch2_b } $text] && ![regexp -line {^vpwm_hp } $text]}
set text [deck_text [dict merge $logic_base {ideal_levels {1.15 1.21}}]]
check "ideal gate levels keep switch_bias on outputs of its own" {[string match "*xswitch_bias vdd 0 vg_hp_idle vg_gp_idle switch_bias*" $text] && [string match "*vlevel_hp vg_hp 0 1.15*" $text] && [string match "*vlevel_gp vdd vg_gp 1.21*" $text]}
set text [deck_text [dict merge $logic_base {ideal_integrator 1}]]
check "an ideal integrator input keeps the integrator on a held node" {[string match "*xintegrator vdd 0 ib_ota vf_idle vref*" $text] && [string match "*rin vf vg_ideal 1.5meg*" $text] && [string match "*v(vf) - v(vg_ideal)*" $text]}

# Affine vf map from two runs, and a run settled with its slopes
set first [dict create frequency 30e6 start 0.8 vf_start 0.805 vf_end 0.807 charge -1e-8]
set second [dict create frequency 30e6 start 0.81 vf_start 0.815 vf_end 0.813 charge 6e-8]
set fit [openloop::fit $first $second]
check_near "vf map slope of a known pair" [dict get $fit vf_end] 0.6 1e-12
check_near "charge slope of a known pair" [dict get $fit charge] 7e-6 1e-15
set point [openloop::settle $first $fit]
check_near "fixed point of a known pair" [dict get $point fixed] 0.81 1e-12
check_near "net charge at the fixed point of a known pair" [dict get $point charge] 2.5e-8 1e-15
check_near "preset that reaches the fixed point" [dict get $point preset] [expr {[dict get $point fixed] - 0.005}] 1e-12
check_near "the second run settles to the same point" [dict get [openloop::settle $second $fit] charge] 2.5e-8 1e-15
check_error "a fit of two runs at one vf fails" {openloop::fit $first $first} "*same vf*"
check_error "a fit across two frequencies fails" {openloop::fit $first [dict replace $second frequency 31e6]} "*one frequency*"
check_error "a run with a garbled charge fails" {openloop::settle [dict replace $first charge nan] $fit} "*not a number*"
check_error "a run with no window end fails" {openloop::settle [dict remove $first vf_end] $fit} "*no vf_end*"

# Values between two trial frequencies go linearly in the period
set low [dict create frequency 30e6 preset 0.80]
set high [dict create frequency 20e6 preset 0.90]
check_near "preset interpolated in the period" [openloop::in_period $low $high preset 24e6] 0.85 1e-12
check_error "a garbled preset fails" {openloop::in_period $low [dict replace $high preset x] preset 24e6} "*not a number*"
check "settings at 1.98 V carry the supply and its label" {[dict get [openloop::at_supply {label s} 1.98 fine] label] eq "s_v198_fine"}

# Locks at two supplies from one coarse and one shared fine bracket
# Stand in for ngspice with a divider whose lock is 33 MHz at 1.62 V and 900 ppm lower at 1.98 V,
# whose net charge is linear in the period with a slope of 37 V, and whose first cycle dumps a
# packet of 2.8 mV per volt of supply before the window.
proc stub_lock {vdd} { return [expr {33e6 * (1 - 900e-6 * ($vdd - 1.62) / 0.36)}] }
proc stub_packet {vdd period} { return [expr {2.8e-3 * $vdd}] }
rename spice::run_all spice::real_run_all
set decks 0
proc spice::run_all {decks} {
    set logs {}
    foreach deck $decks {
        incr ::decks
        set text [read [set channel [open $deck]]][close $channel]
        regexp {vclock clock_source 0 pulse\(\S+ \S+ \S+ \S+ \S+ \S+ (\S+)\)} $text -> period
        regexp {\.ic v\(vf\)=(\S+)} $text -> preset
        regexp {vsupply vdd 0 (\S+)} $text -> vdd
        set start [expr {$preset + [stub_packet $vdd $period]}]
        set frequency [expr {1.0 / $period}]
        set fixed [expr {$vdd / 2 + 2e-9 * ($frequency - 33e6) / 0.4}]
        set end [expr {$fixed + 0.6 * ($start - $fixed)}]
        set charge [expr {7e-6 * ($start - $fixed) + 37 * (1 / [stub_lock $vdd] - $period)}]
        lappend logs "vf_start = $start\nvf_end = $end\ncharge = $charge\n"
    }
    return $logs
}
set settings [dict create root [pwd] dir $stub_dir header h netlist n logic l code_hp 32768 code_gp 20480]
puts "  locks at 1.62 and 1.98 V from a guess 1.5% high"
set locks [openloop::supply_locks $settings {1.62 1.98} [expr {33e6 * 1.015}] 0.01]
check_near "lock at 1.62 V" [dict get $locks 1.62] 33e6 1
check_near "lock at 1.98 V, 900 ppm lower" [dict get $locks 1.98] [stub_lock 1.98] 1
check "a lock of both supplies takes ten runs" {$decks == 10} "(took $decks)"

puts "  a first-cycle packet that does not follow the supply"
set decks 0
proc stub_packet {vdd period} { return [expr {$vdd < 1.8 ? 2.8e-3 * $vdd : 3.2e-3 * $vdd}] }
set locks [openloop::supply_locks $settings {1.62 1.98} [expr {33e6 * 1.015}] 0.01]
check_near "lock at 1.98 V from pairs, whatever the packet does" [dict get $locks 1.98] [stub_lock 1.98] 1
check "pairs at 1.98 V need no second search" {$decks == 10} "(took $decks)"

puts "  a first-cycle packet that is curved in the period"
set decks 0
proc stub_packet {vdd period} { return [expr {2.8e-3 * $vdd + 4.4e15 * ($period - 30e-9) ** 2}] }
set locks [openloop::supply_locks $settings {1.62 1.98} [expr {33e6 * 1.015}] 0.01]
check_near "lock at 1.62 V after a far single start" [dict get $locks 1.62] 33e6 1
check "a far single start is run again in pairs" {$decks > 10} "(took $decks)"
proc stub_packet {vdd period} { return [expr {2.8e-3 * $vdd}] }

puts "  a lock at 1.98 V outside the fine bracket"
set decks 0
proc stub_lock {vdd} { return [expr {33e6 * (1 - 4000e-6 * ($vdd - 1.62) / 0.36)}] }
set locks [openloop::supply_locks $settings {1.62 1.98} [expr {33e6 * 1.015}] 0.01]
check_near "lock at 1.98 V found again outside the bracket" [dict get $locks 1.98] [stub_lock 1.98] 1
check "the lock outside the bracket takes more runs" {$decks > 10} "(took $decks)"

puts "  a garbled log"
proc spice::run_all {decks} { return [lrepeat [llength $decks] "vf_start = 0.8\nvf_end = x\ncharge = 1e-9\n"] }
check_error "a garbled log stops the supply locks" {openloop::supply_locks $settings {1.62 1.98} 33e6 0.01} "*vf_end*"
rename spice::run_all ""
rename spice::real_run_all spice::run_all
