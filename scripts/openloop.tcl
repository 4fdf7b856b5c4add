# Open-loop lock point of the divider and integrator

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] spice.tcl]

namespace eval openloop {
    # SC cycles in one window: two chopper periods
    variable cycles 16
    # clk32 cycles from reset release to past the window's start, the second fall of clk_sc
    variable lead 40
    variable vg_node xintegrator.ninv
    # trial frequencies and vf fixed points of the last lock search
    variable points {}
}

# Write the bench circuit for one trial frequency and one starting vf
proc openloop::deck {path settings} {
    variable cycles
    variable lead
    variable vg_node
    dict with settings {}
    set period [expr {1.0 / $frequency}]
    set release 200e-9
    set stop [expr {$release + ($lead + 16 * $cycles + 8) * $period}]

    set lines [list "* open-loop lock point, $label" \
        ".include \"$header\"" ".include \"$netlist\"" \
        ".include \"$root/spice/f2v.spice\"" ".include \"$root/spice/integrator.spice\"" \
        ".include \"$logic\""]
    if {[info exists temperature]} { lappend lines ".temp $temperature" }
    lappend lines ".param vdd=$vdd" \
        "vsupply vdd 0 $vdd" \
        "ibias vdd ibias 1u"

    # bench clock with 100 ps edges through the output impedance of a small driver
    set high [expr {$period / 2 - 100e-12}]
    lappend lines "vclock clock_source 0 pulse(0 $vdd [expr {$period / 4}] 100p 100p $high $period)" \
        "rclock clock_source clk32 2k" "cclock clk32 0 5f" \
        "vreset rst_n 0 pwl(0 0 $release 0 [expr {$release + 100e-12}] $vdd)"

    # static codes
    foreach name {hp gp} code [list $code_hp $code_gp] {
        for {set bit 0} {$bit < 16} {incr bit} {
            lappend lines "vcode_${name}$bit code_${name}$bit 0 [expr {($code >> $bit) & 1 ? $vdd : 0}]"
        }
    }
    set codes {}
    foreach name {hp gp} { for {set bit 0} {$bit < 16} {incr bit} { lappend codes code_${name}$bit } }

    # blocks as in nosto_analog, with the bench clock in place of the ring
    lappend lines "xlogic vdd 0 clk32 rst_n $codes clk_sc clk_chop pwm_hp pwm_gp logic_rtl" \
        "xbias vdd 0 ibias vdd ib_ota bias" \
        "xphase_sc vdd 0 clk_sc sc_high sc_high_b sc_low sc_low_b nonoverlap" \
        "xphase_chop vdd 0 clk_chop ch1 ch1_b ch2 ch2_b nonoverlap" \
        "xdriver vdd 0 pwm_hp pwm_gp sel_hp sel_gp_b driver" \
        "xf2v vdd 0 sc_low sc_low_b sc_high sc_high_b sel_hp sel_gp_b vf vref f2v" \
        "xintegrator vdd 0 ib_ota vf vref ch1 ch1_b ch2 ch2_b vctl integrator" \
        "cring vctl 0 20f" \
        ".ic v(vf)=$vf_start v(vctl)=[expr {$vdd / 2}]"

    # measure over whole windows from the second SC cycle after reset
    set middle [expr {$vdd / 2}]
    lappend lines ".control" \
        "tran 1n $stop" \
        "meas tran window_start when v(clk_sc)=$middle fall=2" \
        "let window_end = window_start + [expr {16 * $cycles * $period}]" \
        "meas tran vf_start find v(vf) at=\$&window_start" \
        "meas tran vf_end find v(vf) at=\$&window_end" \
        "let difference = v(vf) - v($vg_node)" \
        "meas tran charge integ difference from=\$&window_start to=\$&window_end" \
        "meas tran vf_mean avg v(vf) from=\$&window_start to=\$&window_end" \
        "rusage time" ".endc" ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Lock frequency of one selection at one supply
# Two trial frequencies, each from two starting values of vf, give the fixed point of vf over the
# window and the net charge into the integrator there. The lock is where that charge is zero.
proc openloop::lock {settings guess spread} {
    variable cycles
    variable points
    set points {}
    set results {}
    foreach frequency [list [expr {$guess * (1 - $spread)}] [expr {$guess * (1 + $spread)}]] {
        set runs {}
        foreach offset {-0.004 0.004} {
            set vdd [dict get $settings vdd]
            set name [format "%s_%.4f_%s" [dict get $settings label] [expr {$frequency / 1e6}] [expr {$offset > 0 ? "up" : "down"}]]
            set path [file join [dict get $settings dir] $name.sp]
            puts "  run $name"
            openloop::deck $path [dict merge $settings [dict create frequency $frequency vf_start [expr {$vdd / 2 + $offset}]]]
            lappend runs [measure::values [spice::run $path] {vf_start vf_end charge}]
        }
        lassign $runs first second
        set fixed [measure::fixed_point [dict get $first vf_start] [dict get $first vf_end] [dict get $second vf_start] [dict get $second vf_end]]
        set charge [measure::at [dict get $first vf_start] [dict get $first charge] [dict get $second vf_start] [dict get $second charge] $fixed]
        puts [format "    %.4f MHz: vf fixed point %.6f V, net integral %.4e V s" [expr {$frequency / 1e6}] $fixed $charge]
        lappend results $frequency $charge
        lappend points $frequency $fixed
    }
    return [measure::zero {*}$results]
}
