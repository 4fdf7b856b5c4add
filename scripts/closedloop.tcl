# Closed loop on transistors

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] spice.tcl]

namespace eval closedloop {
    variable vctl_node xanalog.vctl
    variable vg_node xanalog.xintegrator.ninv
    variable vf_node xanalog.vf
}

# Common lines of a deck: models, cells, supplies, codes and bank
proc closedloop::preamble {settings} {
    dict with settings {}
    set lines [list ".include \"$header\"" ".include \"$netlist\"" \
        ".include \"$root/spice/f2v.spice\"" ".include \"$root/spice/integrator.spice\"" \
        ".include \"$root/spice/nosto_analog.spice\"" ".include \"$logic\"" \
        ".param vdd=$vdd" "vsupply vdd 0 $vdd" "ibias vdd ibias 1u"]
    foreach name {hp gp} code [list $code_hp $code_gp] {
        for {set bit 0} {$bit < 16} {incr bit} {
            lappend lines "vcode_${name}$bit code_${name}$bit 0 [expr {($code >> $bit) & 1 ? $vdd : 0}]"
        }
    }
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "vbank$bit bank$bit 0 [expr {($bank >> $bit) & 1 ? $vdd : 0}]"
    }
    return $lines
}

# Ring frequency against vctl, the ring alone with the loop's bank
proc closedloop::ring_curve {settings points} {
    dict with settings {}
    set path [file join $dir ring_curve.sp]
    set lines [list "* ring against vctl" {*}[closedloop::preamble $settings] \
        "vcontrol vctl 0 [lindex $points 0]" \
        "xbias vdd 0 ibias ib_ring ib_ota bias" "rota vdd ib_ota 100k" \
        "xring vdd 0 vctl bank0 bank1 bank2 bank3 bank4 ib_ring clk_out ring" "cload clk_out 0 50f" \
        ".control"]
    set middle [expr {$vdd / 2}]
    foreach point $points {
        lappend lines "alter vcontrol dc = $point" "tran 0.2n 3u" \
            "meas tran ring_period trig v(clk_out) val=$middle rise=20 targ v(clk_out) val=$middle rise=52" \
            "print 32/ring_period"
    }
    lappend lines ".endc" ".end"
    set channel [open $path w]; puts $channel [join $lines \n]; close $channel
    set text [spice::run $path]
    set curve {}
    set values [regexp -all -inline -line {^32/ring_period\s*=\s*(\S+)} $text]
    if {[llength $values] != 2 * [llength $points]} {
        error "closedloop: the ring curve gave [expr {[llength $values] / 2}] of [llength $points] frequencies"
    }
    foreach point $points {_ value} $values {
        measure::numbers "ring frequency" [list $value]
        lappend curve $point $value
    }
    return $curve
}

# vctl that gives a frequency, interpolated on the ring curve
proc closedloop::vctl_for {curve frequency} {
    foreach {v1 f1} [lrange $curve 0 end-2] {v2 f2} [lrange $curve 2 end] {
        if {$v2 eq ""} break
        if {($frequency - $f1) * ($frequency - $f2) <= 0} {
            return [measure::at $f1 $v1 $f2 $v2 $frequency]
        }
    }
    error "closedloop: [format %.3f [expr {$frequency / 1e6}]] MHz lies outside the ring curve"
}

# One closed-loop run from a preset vctl; returns window end times, one per SC cycle
proc closedloop::run {settings name vctl_start windows} {
    variable vf_node
    variable vctl_node
    variable vg_node
    dict with settings {}
    set path [file join $dir $name.sp]
    set stop [expr {($windows + 4) * 16 / 28e6 + 2e-6}]
    set middle [expr {$vdd / 2}]
    set vref [expr {$vdd / 2}]
    set lines [list "* closed loop from vctl $vctl_start" {*}[closedloop::preamble $settings] \
        "vreset rst_n 0 pwl(0 0 1u 0 1.0001u $vdd)" \
        "xlogic vdd 0 clk_out rst_n [closedloop::code_nodes] clk_sc clk_chop pwm_hp pwm_gp logic_rtl" \
        "xanalog vdd 0 ibias bank0 bank1 bank2 bank3 bank4 clk_sc clk_chop pwm_hp pwm_gp clk_out nosto_analog" \
        "cload clk_out 0 50f" \
        ".ic v($vctl_node)=$vctl_start v($vf_node)=$vref v($vg_node)=$vref" \
        ".control" "save v(clk_out) v(clk_sc) v($vf_node) v($vctl_node)" "tran 1n $stop" \
        "let count = 1" \
        "dowhile count <= $windows" \
        "meas tran cycle_start when v(clk_sc)=$middle fall=\$&count" \
        "let search = cycle_start - 6n" \
        "meas tran boundary when v(clk_out)=$middle rise=1 td=\$&search" \
        "echo boundary \$&count \$&boundary" \
        "let count = count + 1" \
        "end" \
        "meas tran vf_mean avg v($vf_node) from=[expr {$stop / 2}] to=$stop" \
        "meas tran vctl_end find v($vctl_node) at=$stop" \
        ".endc" ".end"]
    set channel [open $path w]; puts $channel [join $lines \n]; close $channel
    puts "  run $name"
    set text [spice::run $path]
    set times {}
    foreach {_ index time} [regexp -all -inline -line {^boundary\s+(\d+)\s+(\S+)$} $text] {
        lappend times $time
    }
    if {[llength $times] != $windows} {
        error "closedloop: $name gave [llength $times] of $windows window boundaries"
    }
    measure::numbers "window boundaries of $name" $times $windows
    return $times
}

proc closedloop::code_nodes {} {
    set nodes {}
    foreach name {hp gp} { for {set bit 0} {$bit < 16} {incr bit} { lappend nodes code_${name}$bit } }
    return $nodes
}

# Frequency drift of one run after vf settles, with each modulator's residue taken out
proc closedloop::drift {times settle code_hp code_gp} {
    set frequencies [measure::window_frequencies $times 16]
    set residue_hp [measure::residue $code_hp [llength $times]]
    set residue_gp [measure::residue $code_gp [llength $times]]
    set t {}; set f {}; set rhp {}; set rgp {}
    foreach start [lrange $times 0 end-1] end [lrange $times 1 end] frequency $frequencies \
            hp [lrange $residue_hp 0 end-1] gp [lrange $residue_gp 0 end-1] {
        if {$start < $settle} continue
        lappend t [expr {($start + $end) / 2}]
        lappend f $frequency
        lappend rhp $hp
        lappend rgp $gp
    }
    set regressors [list [lrepeat [llength $t] 1.0] $t]
    foreach residue [list $rhp $rgp] {
        if {[llength [lsort -unique $residue]] > 1} { lappend regressors $residue }
    }
    lassign [measure::regress $f $regressors] intercept slope
    set middle [expr {([lindex $t 0] + [lindex $t end]) / 2}]
    return [list [expr {$intercept + $slope * $middle}] $slope $middle]
}
