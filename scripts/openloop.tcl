# Open-loop lock point of the divider and integrator

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] spice.tcl]

namespace eval openloop {
    # SC cycles in one window: two chopper periods, unless the settings' window_cycles gives another
    # whole number of chopper periods (8 SC cycles each)
    variable cycles 16
    # clk32 cycles from reset release to past the window's start, the second fall of clk_sc
    variable lead 40
    variable vg_node xintegrator.ninv
    # trial frequencies, vf fixed points and the starting vf that reaches each, of the last lock search
    variable points {}
}

# Hold the integrator in unity feedback for the operating point and release it after 1 ns
# With the switch closed the OTA settles at its own offset, so that every node inside it is where
# it will be when the run starts, and C_int holds the given voltage from vctl to the virtual
# ground. Presetting vctl and the virtual ground with .ic instead puts the OTA's first stage at a
# rail whenever its offset differs from zero, and the virtual ground then takes about 3 us to come
# back, a third of a window (doc/design_failures.rst). The nodes may sit inside subcircuits.
proc openloop::integrator_start {vctl_node vg_node across} {
    return [list \
        "sinitial $vctl_node initial_across initial_control 0 initial_feedback" \
        "vinitial_across initial_across $vg_node $across" \
        "vinitial_control initial_control 0 pwl(0 1 1n 0)" \
        ".model initial_feedback sw vt=0.5 vh=0 ron=1k roff=1e15"]
}

# Write the bench circuit for one trial frequency and one starting vf
proc openloop::deck {path settings} {
    variable cycles
    variable lead
    variable vg_node
    dict with settings {}
    set window [expr {[info exists window_cycles] ? $window_cycles : $cycles}]
    if {![string is integer -strict $window] || $window <= 0 || $window % 8} {
        error "openloop: a window holds whole chopper periods of 8 SC cycles, not $window cycles"
    }
    set period [expr {1.0 / $frequency}]
    set release 200e-9
    set stop [expr {$release + ($lead + 16 * $window + 8) * $period}]

    # A divider netlist named for an attempt comes before the signoff netlist, so that its
    # definition of f2v is the one ngspice keeps, since it ignores a later one.
    set lines [list "* open-loop lock point, $label" ".include \"$header\""]
    if {[info exists f2v]} { lappend lines ".include \"$f2v\"" }
    lappend lines ".include \"$netlist\"" ".include \"$root/spice/f2v.spice\"" ".include \"$logic\""
    if {[info exists temperature]} { lappend lines ".temp $temperature" }
    lappend lines ".param vdd=$vdd" "vsupply vdd 0 $vdd"

    # With bench_clocks set, bench sources take the place of the logic and the phase cells, for the
    # configuration of the drawn divider, which simulates the drawn cells, the switch drivers and
    # the switches' gate levels only.
    # A virtual_ground of vref or half takes the integrator out, for a diagnosis: R_in then runs
    # into a node held at vref, without loading it, or at vdd/2, as an ideal integrator's input
    # would, so that the divider's share of a figure can be told from the OTA's and vref's.
    if {[info exists bench_clocks] && $bench_clocks} {
        lappend lines {*}[openloop::bench_sources $vdd $period $release $code_hp $code_gp] \
            "xswitch_bias vdd 0 vg_hp vg_gp switch_bias" \
            "xdriver vdd 0 vg_hp vg_gp pwm_hp pwm_gp sel_hp sel_gp_b driver" \
            "xf2v vdd 0 sc_low sc_low_b sc_high sc_high_b sel_hp sel_gp_b vf vref f2v"
        if {![info exists virtual_ground]} { set virtual_ground integrator }
        switch -- $virtual_ground {
            integrator {
                lappend lines "ibias_ota ib_ota 0 1u" \
                    "xintegrator vdd 0 ib_ota vf vref ch1 ch1_b ch2 ch2_b vctl integrator" \
                    "cring vctl 0 20f" \
                    ".ic v(vf)=$vf_start" {*}[openloop::integrator_start vctl $vg_node 0]
                openloop::measures lines $vdd $period $stop $window
            }
            vref - half {
                set held [expr {$virtual_ground eq "vref" ? "vref 0 1" : "vdd 0 0.5"}]
                lappend lines "rin vf vg_ideal 1.5meg" "evg vg_ideal 0 $held" ".ic v(vf)=$vf_start"
                openloop::measures lines $vdd $period $stop $window vg_ideal
            }
            default { error "openloop: virtual_ground is integrator, vref or half, not $virtual_ground" }
        }
        set channel [open $path w]
        puts $channel [join $lines \n]
        close $channel
        return
    }

    # bench clock with 100 ps edges through the output impedance of a small driver
    set high [expr {$period / 2 - 100e-12}]
    lappend lines "ibias vdd ibias 1u" \
        "vclock clock_source 0 pulse(0 $vdd [expr {$period / 4}] 100p 100p $high $period)" \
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
    # With flops set, the RTL's outputs are taken again by the kit's flip-flops on transistors, so
    # that the edges reaching the divider follow corner and supply, one clk32 cycle later (pwm_gp,
    # which the logic moves on the falling edge, by a falling-edge flip-flop). The
    # flip-flops make a run about eight times slower, so only the supply benches set it.
    if {[info exists flops] && $flops} {
        lappend lines "xlogic vdd 0 clk32 rst_n $codes logic_sc logic_chop logic_hp logic_gp logic_rtl"
        foreach {flop input output cell} {sc logic_sc clk_sc dfrtp_1 chop logic_chop clk_chop dfrtp_1
                hp logic_hp pwm_hp dfrtp_1 gp logic_gp pwm_gp dfrtn_1} {
            lappend lines "xflop_$flop clk32 $input vdd 0 0 vdd vdd $output sky130_fd_sc_hd__$cell"
        }
    } else {
        lappend lines "xlogic vdd 0 clk32 rst_n $codes clk_sc clk_chop pwm_hp pwm_gp logic_rtl"
    }
    # With ideal_drive set, for a diagnosis of the drive path under mismatch, the switches' gates
    # take the logic's pulses scaled between each rail and its gate level, with no delay of their
    # own. The driver stays in the deck with its outputs unloaded, so that every other device
    # draws the same mismatch from a sample's seed as in the deck with the driver in place.
    # With ideal_phases set, the SC and chopper phases come from bench sources timed as the logic
    # times them, and the phase cells stay in the deck with their outputs unloaded, for the same
    # reason.
    set driven [expr {[info exists ideal_drive] && $ideal_drive ? {sel_hp_idle sel_gp_b_idle} : {sel_hp sel_gp_b}}]
    set phased [expr {[info exists ideal_phases] && $ideal_phases}]
    # With ideal_integrator set, R_in runs from vf into a node held at vdd/2, as in the bench
    # sources' virtual ground, and the integrator stays in the deck on an input of its own.
    set held [expr {[info exists ideal_integrator] && $ideal_integrator}]
    set integrated [expr {$held ? "vf_idle" : "vf"}]
    # With ideal_levels set to a pair {vg_hp vdd-vg_gp}, sources hold the switches' gate levels, and
    # switch_bias stays in the deck on outputs of its own.
    set fixed_levels [expr {[info exists ideal_levels] && [llength $ideal_levels] == 2}]
    set levels [expr {$fixed_levels ? "vg_hp_idle vg_gp_idle" : "vg_hp vg_gp"}]
    set sc_outputs [expr {$phased ? {sc_high_idle sc_high_b_idle sc_low_idle sc_low_b_idle} : {sc_high sc_high_b sc_low sc_low_b}}]
    set chop_outputs [expr {$phased ? {ch1_idle ch1_b_idle ch2_idle ch2_b_idle} : {ch1 ch1_b ch2 ch2_b}}]
    lappend lines "xbias vdd 0 ibias vdd ib_ota bias" \
        "xphase_sc vdd 0 clk_sc $sc_outputs nonoverlap" \
        "xphase_chop vdd 0 clk_chop $chop_outputs nonoverlap" \
        "xswitch_bias vdd 0 $levels switch_bias" \
        "xdriver vdd 0 vg_hp vg_gp pwm_hp pwm_gp $driven driver" \
        "xf2v vdd 0 sc_low sc_low_b sc_high sc_high_b sel_hp sel_gp_b vf vref f2v" \
        "xintegrator vdd 0 ib_ota $integrated vref ch1 ch1_b ch2 ch2_b vctl integrator" \
        "cring vctl 0 20f" \
        ".ic v(vf)=$vf_start" {*}[openloop::integrator_start vctl $vg_node 0]
    if {$fixed_levels} {
        lassign $ideal_levels level_hp level_gp
        lappend lines "vlevel_hp vg_hp 0 $level_hp" "vlevel_gp vdd vg_gp $level_gp"
    }
    if {$held} {
        lappend lines "vf_idle vf_idle 0 [expr {$vdd / 2}]" "rin vf vg_ideal 1.5meg" "evg vg_ideal 0 vdd 0 0.5"
    }
    if {$phased} {
        foreach line [openloop::bench_sources $vdd $period $release 32768 20480] {
            if {[regexp {^[vr](sc_low|sc_high|ch1|ch2)} $line]} { lappend lines $line }
        }
    }
    if {[info exists ideal_drive] && $ideal_drive} {
        lappend lines "bsel_hp sel_hp 0 v=v(vg_hp)*v(pwm_hp)/$vdd" \
            "bsel_gp sel_gp_b 0 v=$vdd-($vdd-v(vg_gp))*v(pwm_gp)/$vdd"
    }

    openloop::measures lines $vdd $period $stop $window [expr {$held ? "vg_ideal" : ""}]
    if {[info exists widths] && $widths} { openloop::width_measures lines $vdd }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Measure the first pulse of each switch in the window, where its gate crosses 0.5 V from its
# source's rail, about where the switch starts to conduct, and the logic's pulse at mid-supply,
# with the mean gate levels over the window; the lines go before the measures' end
proc openloop::width_measures {name vdd} {
    upvar 1 $name lines
    set end [lsearch -exact $lines "rusage time"]
    if {$end < 0} { error "openloop: the measures have no end to put the widths before" }
    set middle [expr {$vdd / 2}]
    set gp_level [expr {$vdd - 0.5}]
    set added [list \
        "meas tran hp_on when v(sel_hp)=0.5 rise=1 td=\$&window_start" \
        "meas tran hp_off when v(sel_hp)=0.5 fall=1 td=\$&hp_on" \
        "let hp_width = hp_off - hp_on" "print hp_width" \
        "meas tran gp_on when v(sel_gp_b)=$gp_level fall=1 td=\$&window_start" \
        "meas tran gp_off when v(sel_gp_b)=$gp_level rise=1 td=\$&gp_on" \
        "let gp_width = gp_off - gp_on" "print gp_width" \
        "meas tran pwm_hp_on when v(pwm_hp)=$middle rise=1 td=\$&window_start" \
        "meas tran pwm_hp_off when v(pwm_hp)=$middle fall=1 td=\$&pwm_hp_on" \
        "let pwm_hp_width = pwm_hp_off - pwm_hp_on" "print pwm_hp_width" \
        "meas tran pwm_gp_on when v(pwm_gp)=$middle rise=1 td=\$&window_start" \
        "meas tran pwm_gp_off when v(pwm_gp)=$middle fall=1 td=\$&pwm_gp_on" \
        "let pwm_gp_width = pwm_gp_off - pwm_gp_on" "print pwm_gp_width" \
        "meas tran vg_hp_mean avg v(vg_hp) from=\$&window_start to=\$&window_end" \
        "meas tran vg_gp_mean avg v(vg_gp) from=\$&window_start to=\$&window_end"]
    set lines [linsert $lines $end {*}$added]
}

# Measure over whole windows from the second SC cycle after reset
proc openloop::measures {name vdd period stop cycles {ground ""}} {
    variable vg_node
    upvar 1 $name lines
    if {$ground eq ""} { set ground $vg_node }
    set middle [expr {$vdd / 2}]
    lappend lines ".control" \
        "tran 1n $stop" \
        "meas tran window_start when v(clk_sc)=$middle fall=2" \
        "let window_end = window_start + [expr {16 * $cycles * $period}]" \
        "meas tran vf_start find v(vf) at=\$&window_start" \
        "meas tran vf_end find v(vf) at=\$&window_end" \
        "let difference = v(vf) - v($ground)" \
        "meas tran charge integ difference from=\$&window_start to=\$&window_end" \
        "meas tran vf_mean avg v(vf) from=\$&window_start to=\$&window_end" \
        "rusage time" ".endc" ".end"
}

# Bench sources for the SC phases, the chopper phases and the resistor switches' drivers
# Each cycle of 16 clock periods starts where R_hp's pulse starts, sixteenth 0, and each resistor
# conducts for n periods, n = code/4096, R_gp's pulse half a period after R_hp's, as the logic
# drives them. The capacitor charges in sixteenths 15 and 0 and dumps in 1 to 14, and the chopper
# turns where the charge starts, every fourth cycle. Phases keep 3 ns of dead time, edges take
# 100 ps, and every source drives through 2 kohm. ch1 conducts from the start, as the chopper's
# phase cell holds it while reset holds clk_chop low, so that the operating point finds the OTA
# with its inputs connected; its source is written as the pulse of its off time.
proc openloop::bench_sources {vdd period release code_hp code_gp} {
    foreach code [list $code_hp $code_gp] {
        if {$code % 4096} { error "openloop: bench clocks need codes that are multiples of 4096, not $code" }
    }
    set edge 100e-12
    set dead 3e-9
    set cycle [expr {16 * $period}]
    set chop [expr {128 * $period}]
    set lines {}
    set start [expr {$release + $period / 4 + $period}]
    foreach {name active delay width repeat} [list \
            sc_low 1 [expr {$start - $period + $dead}] [expr {2 * $period - 2 * $dead}] $cycle \
            sc_high 1 [expr {$start + $period + $dead}] [expr {14 * $period - 2 * $dead}] $cycle \
            ch1 0 [expr {$start + 63 * $period - $dead}] [expr {64 * $period + 2 * $dead}] $chop \
            ch2 1 [expr {$start + 63 * $period + $dead}] [expr {64 * $period - 2 * $dead}] $chop \
            pwm_hp 1 $start [expr {($code_hp / 4096) * $period}] $cycle \
            pwm_gp 1 [expr {$start + $period / 2}] [expr {($code_gp / 4096) * $period}] $cycle] {
        set low [expr {$active ? 0 : $vdd}]
        set high [expr {$active ? $vdd : 0}]
        set outputs [list $name $low $high]
        if {$name in {sc_low sc_high ch1 ch2}} { lappend outputs ${name}_b $high $low }
        foreach {output from to} $outputs {
            lappend lines [format "v%s %s_source 0 pulse(%g %g %.9g %g %g %.9g %.9g)" \
                $output $output $from $to $delay $edge $edge $width $repeat] "r$output ${output}_source $output 2k"
        }
    }

    # clk_sc for the measures only, with no load
    lappend lines [format "vclk_sc clk_sc 0 pulse(0 %g %.9g %g %g %.9g %.9g)" $vdd [expr {$start + $period}] $edge $edge \
        [expr {14 * $period}] $cycle]
    return $lines
}

namespace eval openloop {
    # each trial frequency of the last lock search, settled, with the slopes of its vf map
    variable settled {}
    # distance from a single start's vf to its fixed point beyond which the run is not trusted
    # The slopes it borrows are good to a few tenths of a percent, and 1 uV at the fixed point is
    # about 5 ppm of lock.
    variable reach 100e-6
}

# Lock frequency of one selection at one supply
# Two trial frequencies, each from two starting values of vf, give the fixed point of vf over the
# window and the net charge into the integrator there. The lock is where that charge is zero.
proc openloop::lock {settings guess spread} {
    variable points
    variable settled
    set points {}
    set settled {}
    set results {}
    set vdd [dict get $settings vdd]
    set frequencies [list [expr {$guess * (1 - $spread)}] [expr {$guess * (1 + $spread)}]]

    # Both trial frequencies from both starting values at once, four ngspice processes
    set trials {}
    foreach frequency $frequencies {
        foreach start [openloop::starts $vdd] side {down up} {
            lappend trials [dict create settings $settings frequency $frequency start $start side $side]
        }
    }
    foreach {first second} [openloop::trials $trials] {
        set point [openloop::settle $first [openloop::fit $first $second]]
        openloop::report $point
        lappend settled $point
        lappend results [dict get $point frequency] [dict get $point charge]
        lappend points [dict get $point frequency] [dict get $point fixed] [dict get $point preset]
    }
    return [openloop::zero_in_period {*}$results]
}

# Starting values of vf for a pair of runs, either side of mid-supply
proc openloop::starts {vdd} {
    return [list [expr {$vdd / 2 - 0.004}] [expr {$vdd / 2 + 0.004}]]
}

# Write and run trial decks at once, and return each trial with what its run measured
# A trial holds its settings, frequency, starting vf and a side that names its deck.
proc openloop::trials {trials} {
    set decks {}
    foreach trial $trials {
        dict with trial {}
        set name [format "%s_%.4f_%s" [dict get $settings label] [expr {$frequency / 1e6}] $side]
        set path [file join [dict get $settings dir] $name.sp]
        puts "  run $name"
        openloop::deck $path [dict merge $settings [dict create frequency $frequency vf_start $start]]
        lappend decks $path
    }
    set results {}
    foreach trial $trials log [spice::run_all $decks] {
        lappend results [dict merge [dict remove $trial settings] [measure::values $log {vf_start vf_end charge}]]
    }
    return $results
}

# Affine map of a window against vf at its start, from two runs at one frequency
# The map carries vf at the window's end, the net charge and the starting value that was set.
proc openloop::fit {first second} {
    set names {frequency start vf_start vf_end charge}
    foreach run [list $first $second] {
        foreach name $names {
            if {![dict exists $run $name]} { error "openloop: a run for the fit has no $name" }
        }
        measure::numbers "vf map" [dict values [dict filter $run key {*}$names]] 5
    }
    if {[dict get $first frequency] != [dict get $second frequency]} {
        error "openloop: a fit needs two runs at one frequency"
    }
    set step [expr {[dict get $second vf_start] - [dict get $first vf_start]}]
    if {$step == 0} { error "openloop: both runs reached the window at the same vf, so the map can't be fitted" }
    set fit [dict create frequency [dict get $first frequency]]
    foreach name {vf_end charge start} {
        dict set fit $name [expr {([dict get $second $name] - [dict get $first $name]) / $step}]
    }
    if {abs([dict get $fit vf_end] - 1.0) < 1e-9} { error "openloop: the vf map has a slope of 1 and no fixed point" }
    return $fit
}

# Fixed point of vf over the window, the net charge there and the starting value that reaches it,
# from one run and the map's slopes
# With the logic in place, the first cycle after reset carries a packet and no resistor pulse,
# because the modulators' levels load only at its end, so vf must start about one packet below the
# fixed point.
proc openloop::settle {run fit} {
    foreach name {frequency start vf_start vf_end charge} {
        if {![dict exists $run $name]} { error "openloop: a run to settle has no $name" }
    }
    measure::numbers "settled run" [dict values [dict filter $run key frequency start vf_start vf_end charge]] 5
    measure::numbers "vf map slopes" [list [dict get $fit vf_end] [dict get $fit charge] [dict get $fit start]] 3
    dict with run {}
    set gain [dict get $fit vf_end]
    set fixed [expr {($vf_end - $gain * $vf_start) / (1.0 - $gain)}]
    set away [expr {$fixed - $vf_start}]
    return [dict create frequency $frequency fixed $fixed away $away \
        charge [expr {$charge + [dict get $fit charge] * $away}] preset [expr {$start + [dict get $fit start] * $away}] \
        gain $gain charge_slope [dict get $fit charge] start_slope [dict get $fit start]]
}

# Print one settled trial frequency
proc openloop::report {point} {
    dict with point {}
    puts [format "    %.4f MHz: vf fixed point %.6f V from a start of %.6f V, net integral %.4e V s" \
        [expr {$frequency / 1e6}] $fixed $preset $charge]
}

# Frequency where the net charge crosses zero, interpolated in the period
# Over a fixed number of cycles the resistors' charge grows with the period and the packets' does
# not, so the net charge is a straight line in the period and a far bracket still lands close.
proc openloop::zero_in_period {frequency1 charge1 frequency2 charge2} {
    measure::numbers "lock bracket" [list $frequency1 $charge1 $frequency2 $charge2] 4
    if {$frequency1 <= 0 || $frequency2 <= 0} { error "openloop: trial frequencies must be positive" }
    set period [measure::zero [expr {1.0 / $frequency1}] $charge1 [expr {1.0 / $frequency2}] $charge2]
    if {$period <= 0} { error "openloop: the bracket puts the lock at a period of $period s" }
    return [expr {1.0 / $period}]
}

# Lock expected from the nominal design at a code pair and temperature
# R_hp and R_gp follow the kit's sheet temperature coefficients about 30 C, and the packet includes
# the switches' and R_gp's edge charge and the drawn divider's wiring.
proc openloop::predict {code_hp code_gp {temperature 27}} {
    set dt [expr {$temperature - 30.0}]
    set r_hp [expr {198e3 * (1 + 5.14e-4 * $dt + 1.22e-6 * $dt * $dt)}]
    set r_gp [expr {218e3 * (1 + 8.92e-4 * $dt + 0.84e-6 * $dt * $dt)}]
    set packet 0.595e-12
    return [expr {16 * (($code_hp / 65536.0) / $r_hp - ($code_gp / 65536.0) / $r_gp) / $packet}]
}

# Lock of one selection, from a coarse bracket about the guess and fine brackets about each result
# A fine bracket is repeated while the lock falls outside it, because the zero found by
# extrapolation carries the curvature of the net charge against frequency.
proc openloop::search {settings guess coarse {fine 0.0015}} {
    set label [dict get $settings label]
    if {$coarse > 0} {
        set guess [openloop::lock [dict replace $settings label ${label}_coarse] $guess $coarse]
    }
    for {set pass 1} {$pass <= 3} {incr pass} {
        set lock [openloop::lock [dict replace $settings label ${label}_fine$pass] $guess $fine]
        if {abs($lock - $guess) <= $fine * $guess} { return $lock }
        puts [format "  lock %.6f MHz lies outside the bracket, searching again" [expr {$lock / 1e6}]]
        set guess $lock
    }
    error "openloop: the lock of $label did not settle inside a bracket of [expr {$fine * 100}]%"
}

# Locks of one selection at several supplies, from a coarse bracket at the first supply and one fine
# bracket about its result that every supply shares
# The coarse bracket runs both starting values at each frequency. The first supply's fine runs each
# start from the coarse bracket's preset, interpolated in the period, and are settled with the coarse
# slopes. The other supplies' fine runs are pairs, both starting values at each frequency, because
# vf's fixed point does not scale with the supply closely enough for a single start: at 1.98 V the
# scaled preset landed 0.3 to 0.7 mV from it in every run of the CI of 315b72d, so that every
# single start was run again. All fine runs go at once. A first-supply run that lands farther than
# reach, or a lock outside the fine bracket, is searched again in pairs.
proc openloop::supply_locks {settings supplies guess coarse {fine 0.0015}} {
    variable reach
    variable settled
    set first [lindex $supplies 0]

    # Coarse bracket at the first supply
    puts "coarse lock at $first V"
    set center [openloop::lock [openloop::at_supply $settings $first coarse] $guess $coarse]
    lassign $settled low high
    puts [format "  coarse lock %.6f MHz" [expr {$center / 1e6}]]

    # Fine bracket at every supply at once
    set frequencies [list [expr {$center * (1 - $fine)}] [expr {$center * (1 + $fine)}]]
    set trials {}
    foreach vdd $supplies {
        foreach frequency $frequencies {
            if {$vdd == $first} {
                set preset [openloop::in_period $low $high preset $frequency]
                lappend trials [dict create settings [openloop::at_supply $settings $vdd fine] frequency $frequency \
                    side preset start $preset]
                continue
            }
            foreach start [openloop::starts $vdd] side {down up} {
                lappend trials [dict create settings [openloop::at_supply $settings $vdd fine] frequency $frequency \
                    side $side start $start]
            }
        }
    }
    puts "fine bracket at [join $supplies { and }] V"
    set runs [openloop::trials $trials]

    # Settle each run and find each supply's lock: the first supply's with the coarse slopes, the
    # others' with the slopes of their own pairs
    set locks {}
    foreach vdd $supplies {
        puts "  at $vdd V"
        set results {}
        set far 0
        foreach frequency $frequencies {
            if {$vdd == $first} {
                set run [lindex $runs 0]
                set runs [lrange $runs 1 end]
                set fit [dict create]
                foreach {name key} {vf_end gain charge charge_slope start start_slope} {
                    dict set fit $name [openloop::in_period $low $high $key [dict get $run frequency]]
                }
                set point [openloop::settle $run $fit]
                if {abs([dict get $point away]) > $reach} { set far 1 }
            } else {
                lassign [lrange $runs 0 1] down up
                set runs [lrange $runs 2 end]
                set point [openloop::settle $down [openloop::fit $down $up]]
            }
            openloop::report $point
            lappend results [dict get $point frequency] [dict get $point charge]
        }
        set lock [openloop::zero_in_period {*}$results]

        # Search again with pairs when a run landed far or the lock left the bracket
        if {$far} {
            puts [format "  a run at %s V landed more than %.0f uV from its fixed point, searching with pairs" $vdd [expr {$reach * 1e6}]]
            set lock [openloop::search [openloop::at_supply $settings $vdd fine] $lock 0 $fine]
        } elseif {abs($lock - $center) > $fine * $center} {
            puts [format "  lock %.6f MHz at %s V lies outside the bracket, searching again" [expr {$lock / 1e6}] $vdd]
            set lock [openloop::search [openloop::at_supply $settings $vdd fine] $lock 0 $fine]
        }
        dict set locks $vdd $lock
    }
    return $locks
}

# Settings at one supply for one stage of a search, labelled v162_coarse for 1.62 V
proc openloop::at_supply {settings vdd stage} {
    set label [format "v%03d_%s" [expr {round($vdd * 100)}] $stage]
    if {[dict exists $settings label]} { set label [dict get $settings label]_$label }
    return [dict merge $settings [dict create vdd $vdd label $label]]
}

# One value of two settled trial frequencies, interpolated linearly in the period
proc openloop::in_period {low high name frequency} {
    return [measure::at [expr {1.0 / [dict get $low frequency]}] [dict get $low $name] \
        [expr {1.0 / [dict get $high frequency]}] [dict get $high $name] [expr {1.0 / $frequency}]]
}

# Lock plane f = a + b code_hp + c code_gp at each temperature, from three code pairs
# Every code is a multiple of 4096, so each cycle carries the same pulse and the lock has no
# modulator residue. A fine bracket of 0.5% is enough here because the lock is interpolated in the
# period.
proc openloop::planes {base temperatures pairs} {
    set result {}
    set previous ""
    foreach temperature $temperatures {
        set rows {}
        foreach pair $pairs {
            lassign $pair code_hp code_gp
            puts "lock at $temperature C with codes $code_hp and $code_gp"
            set here [dict merge $base [dict create temperature $temperature code_hp $code_hp code_gp $code_gp \
                label [format "t%s_%d_%d" [string map {- m} $temperature] $code_hp $code_gp]]]
            set guess [openloop::guess $rows $previous $code_hp $code_gp $temperature]
            if {$guess eq ""} {
                set lock [openloop::search $here [openloop::predict $code_hp $code_gp $temperature] 0.01 0.005]
            } else {
                set lock [openloop::search $here $guess 0 0.005]
            }
            puts [format "  lock %.6f MHz" [expr {$lock / 1e6}]]
            lappend rows [list $code_hp $code_gp $lock]
        }
        set plane [measure::plane $rows]
        dict set result $temperature $plane
        set previous [list $temperature $plane]
    }
    return $result
}

# Best guess of a lock from what is measured so far, or nothing before the first lock
# The nearest lock at this temperature is moved by the design's own prediction. Before that, the last
# temperature's plane is moved by the design's temperature coefficients.
proc openloop::guess {rows previous code_hp code_gp temperature} {
    set predicted [openloop::predict $code_hp $code_gp $temperature]
    set nearest ""
    foreach row $rows {
        lassign $row h g lock
        set distance [expr {abs($h - $code_hp) + abs($g - $code_gp)}]
        if {$nearest eq "" || $distance < $nearest} {
            set nearest $distance
            set guess [expr {$lock * $predicted / [openloop::predict $h $g $temperature]}]
        }
    }
    if {$nearest ne ""} { return $guess }
    if {$previous ne ""} {
        lassign $previous warmer plane
        lassign $plane a b c
        return [expr {($a + $b * $code_hp + $c * $code_gp) * $predicted / [openloop::predict $code_hp $code_gp $warmer]}]
    }
    return ""
}
