# Simulator log checks

source [file join $root scripts spice.tcl]

# Read logs kept in tests/cases, named as the decks that wrote them
set cases [file join $root tests cases]
check "a clean log is returned" {[string match "*16/ring_period = 3.2e+07*" [spice::check_log [file join $cases spice_good.sp]]]}
check_error "a failed measure fails the run" {spice::check_log [file join $cases spice_failed_measure.sp]} "*a measure failed*"
check_error "an error line fails the run" {spice::check_log [file join $cases spice_error.sp]} "*unknown subckt*"
check_error "a log with no analysis fails" {spice::check_log [file join $cases spice_idle.sp]} "*ran no analysis*"
check_error "a missing log fails" {spice::check_log [file join $cases spice_absent.sp]} "*left no log*"

# A run whose ngspice exits non-zero fails even with a clean log
set scratch [file join $root build tests spice]
file mkdir $scratch
file copy -force [file join $cases spice_exit_code.sp] $scratch
check_error "a non-zero exit of ngspice fails the run" {spice::run [file join $scratch spice_exit_code.sp]} "*exited with 3*"
