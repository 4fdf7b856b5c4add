# Simulator log checks

source [file join $root scripts spice.tcl]

# Read logs kept in tests/cases, named as the decks that wrote them
set cases [file join $root tests cases]
check "a clean log is returned" {[string match "*16/ring_period = 3.2e+07*" [spice::check_log [file join $cases spice_good.sp]]]}
check_error "a failed measure fails the run" {spice::check_log [file join $cases spice_failed_measure.sp]} "*a measure failed*"
check_error "an error line fails the run" {spice::check_log [file join $cases spice_error.sp]} "*unknown subckt*"
check_error "a log with no analysis fails" {spice::check_log [file join $cases spice_idle.sp]} "*ran no analysis*"
check_error "a missing log fails" {spice::check_log [file join $cases spice_absent.sp]} "*left no log*"

# Real ngspice logs of garbled decks, kept beside the decks that wrote them
check_error "an ignored instance line fails the run though ngspice exits 0" {spice::check_log [file join $cases spice_invalid_line.sp]} "*'rbottom out' is not a valid resistor instance line*"
check_error "an undefined parameter fails the run" {spice::check_log [file join $cases spice_undefined_parameter.sp]} {*Undefined parameter \[rtop\]*}
check_error "a subcircuit call short of a node fails the run" {spice::check_log [file join $cases spice_too_few_nodes.sp]} "*Too few parameters for subcircuit type \"divider\"*"
check_error "an interrupted simulation fails the run" {spice::check_log [file join $cases spice_interrupted.sp]} "*Simulation interrupted due to error!*"
check_error "the interruption is named beside its cause" {spice::check_log [file join $cases spice_too_few_nodes.sp]} "*Too few parameters*/ Simulation interrupted due to error!*"

# A run whose ngspice exits non-zero fails even with a clean log
set scratch [file join $root build tests spice]
file mkdir $scratch
file copy -force [file join $cases spice_exit_code.sp] $scratch
check_error "a non-zero exit of ngspice fails the run" {spice::run [file join $scratch spice_exit_code.sp]} "*exited with 3*"

# Runs at a lower priority still return their logs, and a niceness outside nice's range is refused
set spice::niceness 10
check_error "a run at niceness 10 still keeps ngspice's exit code" {spice::run [file join $scratch spice_exit_code.sp]} "*exited with 3*"
set spice::niceness 25
check_error "a niceness above 19 is refused" {spice::run [file join $scratch spice_exit_code.sp]} "*outside 0 to 19*"
set spice::niceness x
check_error "a garbled niceness is refused" {spice::run [file join $scratch spice_exit_code.sp]} "*outside 0 to 19*"
set spice::niceness 0

# A bench's starting settings come from signoff's environment, with the logic's model made local
set saved [array get ::env SIGNOFF_*]
foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
check_error "bench settings outside signoff fail" {spice::bench_settings $root} "*not set; run this bench through signoff*"
set fake [file join $scratch fake_root]
file delete -force $fake
file mkdir [file join $fake benches] [file join $fake run]
set channel [open [file join $fake benches logic_rtl.spice] w]
puts $channel {.model logic_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/Logic.vvp"]}
close $channel
file mkdir [file join $fake build]
close [open [file join $fake build Logic.vvp] w]
array set ::env [list SIGNOFF_DIR [file join $fake run] SIGNOFF_VDD 1.62 SIGNOFF_HEADER h.spice SIGNOFF_NETLIST n.spice]
set settings [spice::bench_settings $fake bank 7]
check "bench settings carry the supply and the extra pairs" {[dict get $settings vdd] == 1.62 && [dict get $settings bank] == 7}
check "bench settings point at a local logic model" {[dict get $settings logic] eq [file join $fake run logic_rtl.spice]}
set channel [open [dict get $settings logic]]
set text [read $channel]
close $channel
check "the local logic model names the lower-case link" {[string match "*./logic.vvp*" $text]}
foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
array set ::env $saved
