# Supply current with the logic as kit cells

set root [pwd]
source [file join $root scripts spice.tcl]
source [file join $root scripts trimfile.tcl]
source [file join $root scripts ties.tcl]
source [file join $root scripts measure.tcl]
source [file join $root scripts closedloop.tcl]

set dir [spice::env SIGNOFF_DIR]
set vdd [spice::env SIGNOFF_VDD]
set trim [trimfile::read [file join $root trim production.txt]]
set logic [file join $root build logic nosto_logic.spice]
if {![file exists $logic]} {
    puts stderr "supply_current: $logic is missing; run make"
    exit 1
}

# Every kit cell that synthesis used must come with the netlist that signoff gives the bench
proc subckt_names {file pattern} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return [lsort -unique [regexp -all -inline $pattern $text]]
}
set used [subckt_names $logic {sky130_fd_sc_hd__[a-z0-9_]+}]
set given [subckt_names [spice::env SIGNOFF_NETLIST] {(?i)\.subckt\s+sky130_fd_sc_hd__[a-z0-9_]+}]
set given [lmap line $given {string tolower [lindex $line 1]}]
set missing [lmap name $used {expr {$name in $given ? [continue] : $name}}]
if {[llength $missing] > 0} {
    puts stderr "supply_current: add these kit cells to the bench's cell list: [join $missing]"
    exit 1
}

# Tie the production trim
set ties [file join $dir ties.spice]
set channel [open $ties w]
puts $channel [ties::subckt [dict get $trim code_hp] [dict get $trim code_gp] [dict get $trim bank]]
close $channel
puts "codes [dict get $trim code_hp] and [dict get $trim code_gp], bank [dict get $trim bank]"

# Start the ring at 32 MHz and release reset early
# A ring curve with the production bank gives the vctl of 32 MHz. The integrator starts in unity
# feedback with C_int holding that vctl against vdd/2, as in the closed-loop decks, so that the ring
# runs near 32 MHz from the start. The current is averaged over one chopper period, 128 clk32
# cycles, from the 16th rising edge of clk32 after reset, once the first SC cycle (a packet and no
# resistor pulse) is over; every pattern of the logic and the analog blocks, the SC cycle of 16 and
# the chopper period of 128, repeats within it. The run stops 0.2 us after the window even with the
# ring 5% slow. clk_chop's first rise, 64 cycles after reset, shows that the logic runs.
set settings [dict create root $root dir $dir vdd $vdd \
    header [spice::env SIGNOFF_HEADER] netlist [spice::env SIGNOFF_NETLIST] logic $logic \
    code_hp [dict get $trim code_hp] code_gp [dict get $trim code_gp] bank [dict get $trim bank]]
set points {}
for {set k 0} {$k <= 6} {incr k} { lappend points [format %.4f [expr {0.2 + ($vdd - 0.4) * $k / 6.0}]] }
set curve [closedloop::ring_curve $settings $points]
set vctl [closedloop::vctl_for $curve 32e6]
puts [format "vctl for 32 MHz: %.4f V" $vctl]
set release 0.3e-6
set stop [expr {$release + 0.2e-6 + 144 / (0.95 * 32e6)}]
set middle [expr {$vdd / 2}]
set lines [list "* supply current with the logic as kit cells" \
    ".include \"[spice::env SIGNOFF_HEADER]\"" ".include \"[spice::env SIGNOFF_NETLIST]\"" \
    ".include \"$root/spice/f2v.spice\"" \
    ".include \"$root/spice/nosto_analog.spice\"" ".include \"$logic\"" ".include \"$ties\"" \
    ".param vdd=$vdd" \
    "vsupply vdd 0 $vdd" \
    "ibias vdd ibias 1u" \
    "vreset reset_source 0 pwl(0 0 $release 0 [expr {$release + 1e-9}] $vdd)" \
    "rreset reset_source rst_n 1k" \
    [ties::instance vdd 0] \
    "xlogic vdd 0 clk_out rst_n [ties::code_nodes] clk_sc clk_chop pwm_hp pwm_gp logic_cells" \
    "xanalog vdd 0 ibias rst_n [ties::bank_nodes] clk_sc clk_chop pwm_hp pwm_gp clk_out nosto_analog" \
    "cload clk_out 0 50f" \
    ".ic v(xanalog.vf)=$middle" \
    {*}[openloop::integrator_start xanalog.vctl xanalog.xintegrator.ninv [expr {$vctl - $middle}]] \
    ".option klu" \
    ".control" \
    "save i(vsupply) v(clk_chop) v(clk_out)" \
    "tran 1n $stop" \
    "meas tran window_start when v(clk_out)=$middle rise=16 td=$release" \
    "meas tran window_end when v(clk_out)=$middle rise=144 td=$release" \
    "meas tran chop_rise when v(clk_chop)=$middle rise=1" \
    "meas tran idd avg i(vsupply) from=window_start to=window_end" \
    "let idd_ua = -idd * 1e6" \
    "let window_us = (window_end - window_start) * 1e6" \
    "let ring_mhz = 128 / (window_end - window_start) / 1e6" \
    "let chop_rise_us = (chop_rise - $release) * 1e6" \
    "print idd_ua window_us ring_mhz chop_rise_us" \
    "rusage time" ".endc" ".end"]
set deck [file join $dir supply_current.sp]
set channel [open $deck w]
puts $channel [join $lines \n]
close $channel

# Run and report
puts "supply current run"
if {[catch {
    set figures [measure::values [spice::run $deck] {idd_ua window_us ring_mhz chop_rise_us}]
} message]} {
    puts stderr "supply_current: $message"
    exit 1
}
puts [format "window_us = %.4f" [dict get $figures window_us]]
puts [format "chop_rise_us = %.4f" [dict get $figures chop_rise_us]]
puts [format "ring_mhz = %.3f" [dict get $figures ring_mhz]]
puts [format "idd_ua = %.3f" [dict get $figures idd_ua]]
