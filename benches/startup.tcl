# Start-up from a supply ramp

set root [pwd]
source [file join $root scripts spice.tcl]
source [file join $root scripts trimfile.tcl]
source [file join $root scripts ties.tcl]
source [file join $root scripts measure.tcl]

set dir [spice::env SIGNOFF_DIR]

# One run a corner, off the longest path when all benches run at once: at a lower priority it
# leaves the supply-current run and the loop bench's chain of runs to go first
set spice::niceness 10
set vdd [spice::env SIGNOFF_VDD]
set trim [trimfile::read [file join $root trim production.txt]]

# Tie the production trim
set ties [file join $dir ties.spice]
set channel [open $ties w]
puts $channel [ties::subckt [dict get $trim code_hp] [dict get $trim code_gp] [dict get $trim bank]]
close $channel
puts "codes [dict get $trim code_hp] and [dict get $trim code_gp], bank [dict get $trim bank]"

# Watch for the second rise of a clock after reset is released, to stop the run there
# Two toggle flip-flops count the rises through an ADC bridge, which loads nothing, and the
# count's upper bit comes out as a node that the control block's stop command reads.
namespace eval startup {}
proc startup::watch {clock reset vdd} {
    return [list \
        "awatch_inputs \[$clock $reset\] \[watch_clock watch_reset\] watch_bridge" \
        "awatch_first watch_first_b watch_clock NULL ~watch_reset watch_first watch_first_b watch_flop" \
        "awatch_second watch_second_b ~watch_first NULL ~watch_reset watch_second watch_second_b watch_flop" \
        "awatch_done \[watch_second\] \[watch_done\] watch_output" \
        [format ".model watch_bridge adc_bridge(in_low=%g in_high=%g rise_delay=10p fall_delay=10p)" [expr {0.45 * $vdd}] [expr {0.55 * $vdd}]] \
        ".model watch_flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)" \
        ".model watch_output dac_bridge(out_low=0 out_high=1)"]
}

# Ramp the supply in 1 us with the bias current following it, release reset 0.5 us later
set release 1.5e-6
set middle [expr {$vdd / 2}]
set lines [list "* start-up from a supply ramp" \
    ".include \"[spice::env SIGNOFF_HEADER]\"" ".include \"[spice::env SIGNOFF_NETLIST]\"" \
    ".include \"$root/spice/f2v.spice\"" \
    ".include \"$root/spice/nosto_analog.spice\"" ".include \"[spice::logic_model $dir $root]\"" \
    ".include \"$root/benches/loads/pulse_flops.spice\"" ".include \"$ties\"" \
    ".param vdd=$vdd" \
    "vsupply vdd 0 pwl(0 0 1u $vdd)" \
    "ibias vdd ibias pwl(0 0 1u 1u)" \
    "vreset reset_source 0 pwl(0 0 $release 0 [expr {$release + 1e-9}] $vdd)" \
    "rreset reset_source rst_n 1k" \
    "vhigh high 0 pwl(0 0 1u $vdd)" \
    [ties::instance high 0] \
    "xlogic vdd 0 clk_out rst_n [ties::code_nodes] rtl_sc rtl_chop rtl_hp rtl_gp logic_rtl" \
    "xflops vdd 0 clk_out rtl_sc rtl_chop rtl_hp rtl_gp clk_sc clk_chop pwm_hp pwm_gp pulse_flops" \
    "xanalog vdd 0 ibias rst_n [ties::bank_nodes] clk_sc clk_chop pwm_hp pwm_gp clk_out nosto_analog" \
    "cload clk_out 0 50f" \
    {*}[startup::watch xanalog.sc_high rst_n $vdd] \
    ".control" \
    "save v(watch_done) v(xanalog.sc_high) v(xanalog.vctl) v(xanalog.vf) v(xanalog.vref) v(clk_out)" \
    "stop when v(watch_done) > 0.5" \
    "tran 1n 5.5u uic" \
    "meas tran vctl_release find v(xanalog.vctl) at=$release" \
    "meas tran vref_release find v(xanalog.vref) at=$release" \
    "meas tran vf_release find v(xanalog.vf) at=$release" \
    "meas tran ring_period trig v(clk_out) val=$middle rise=1 td=$release targ v(clk_out) val=$middle rise=9 td=$release" \
    "meas tran clock_start when v(xanalog.sc_high)=$middle rise=2 td=$release" \
    "let ring_mhz = 8 / ring_period / 1e6" \
    "let clock_us = clock_start * 1e6" \
    "print vctl_release vref_release vf_release ring_mhz clock_us" \
    "rusage time" ".endc" ".end"]
set deck [file join $dir startup.sp]
set channel [open $deck w]
puts $channel [join $lines \n]
close $channel

# Run and report
puts "start-up run"
if {[catch {
    set figures [measure::values [spice::run $deck] {vctl_release vref_release vf_release ring_mhz clock_us}]
} message]} {
    puts stderr "startup: $message"
    exit 1
}
foreach name {vctl_release vref_release vf_release} {
    puts [format "%s = %.4f" $name [dict get $figures $name]]
}
puts [format "release_mid_supply = %.4f" $middle]
puts [format "ring_mhz = %.3f" [dict get $figures ring_mhz]]
puts [format "clock_us = %.4f" [dict get $figures clock_us]]
