# Block figures for the real-number model, from transistor runs at one corner and temperature
#
# Four decks a temperature, run together:
# - two toggling decks: the divider with the RTL, the SC phase cell and the drivers, the first with
#   the integrator and its chopper's phase cell, clocked at 32 MHz (or another given period) from a
#   bench source with vf held at vdd/2, the codes changing every SC cycle.
#   The first gives the packet with no pulse, R_gp alone at 2/16 and R_hp at 3/16 to 14/16 with
#   R_gp at 2/16; the second R_gp at 3/16 to 13/16 with R_hp at 14/16. The charge that the divider
#   puts into vf in each cycle gives the packet, each branch's conductance and each pulse's edge
#   charge at each width. The edge charge is not one figure a pulse: it moves by up to 17 fC where
#   a pulse ends with the other branch's pulse or with an SC phase (doc/model.rst). The virtual
#   ground over the first deck's first eight cycles, one chopper period, gives the residual offset
#   and its chopped part.
# - integrator: R_in and C_int as in the R_in C_int bench, the OTA's DC gain in place as in the
#   integrator's AC bench, and the capacitance of vf with every switch open.
# - ring: frequency against vctl at the given bank.

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] openloop.tcl]
source [file join [file dirname [info script]] closedloop.tcl]

namespace eval extract {
    # codes of each deck's cycles, in sixteenths (code / 4096)
    variable decks {
        hp {{0 0} {0 2} {3 2} {4 2} {5 2} {6 2} {7 2} {8 2} {9 2} {10 2} {11 2} {12 2} {13 2} {14 2}}
        gp {{14 3} {14 4} {14 5} {14 6} {14 7} {14 8} {14 9} {14 10} {14 11} {14 12} {14 13}}
    }
    # SC cycles in a window
    variable length 1
    # first SC cycle of the first window: the fourth fall of clk_sc after reset, where clk_chop
    # rises; the first eight cycles span one chopper period
    variable first_cycle 4
    variable period 31.25e-9
}

proc extract::label {temperature} {
    return [format "t%s" [string map {- m} $temperature]]
}

# The toggling deck
proc extract::toggling_deck {settings temperature part} {
    variable decks
    variable length
    variable first_cycle
    variable period
    dict with settings {}
    # a clock period in the settings takes the place of 32 MHz
    set windows [dict get $decks $part]
    set name toggling_${part}_[extract::label $temperature]
    if {[info exists tag]} { append name _$tag }
    set path [file join $dir $name.sp]
    set release 200e-9
    set cycles [expr {$first_cycle + $length * [llength $windows]}]

    # Clock rises at period/4 + k period. Two edges after the release bring the synchroniser out of
    # reset, and SC cycle c starts on the edge that brings the counter to 16 c.
    set first_edge [expr {int(ceil(($release - $period / 4) / $period))}]
    set cycle_start [expr {$first_edge + 1}]
    set stop [expr {$period / 4 + ($cycle_start + 16 * $cycles + 4) * $period}]

    set lines [list "* block figures for the model, toggling run $part at $temperature C" \
        ".include \"$header\"" ".include \"$netlist\"" ".include \"$root/spice/f2v.spice\"" ".include \"$logic\"" \
        ".temp $temperature" ".param vdd=$vdd" "vsupply vdd 0 $vdd" "ibias vdd ibias 1u"]
    set high [expr {$period / 2 - 100e-12}]
    lappend lines "vclock clock_source 0 pulse(0 $vdd [expr {$period / 4}] 100p 100p $high $period)" \
        "rclock clock_source clk32 2k" "cclock clk32 0 5f" \
        "vreset rst_n 0 pwl(0 0 $release 0 [expr {$release + 100e-12}] $vdd)"

    # Each window's codes take effect from its first cycle: the levels load near the end of the
    # cycle before, so the code bits change in the middle of that cycle.
    foreach name {hp gp} index {0 1} {
        for {set bit 0} {$bit < 16} {incr bit} {
            set points [list 0 0]
            set previous 0
            foreach window $windows number [lsearch -all $windows *] {
                set code [expr {[lindex $window $index] * 4096}]
                set level [expr {($code >> $bit) & 1 ? $vdd : 0}]
                set change [expr {$period / 4 + ($cycle_start + 16 * ($first_cycle + $length * $number - 1) + 8) * $period}]
                if {$level != $previous} {
                    lappend points [format %.6g $change] $previous [format %.6g [expr {$change + 100e-12}]] $level
                    set previous $level
                }
            }
            lappend lines "vcode_${name}$bit code_${name}$bit 0 pwl([join $points])"
        }
    }
    set codes {}
    foreach name {hp gp} { for {set bit 0} {$bit < 16} {incr bit} { lappend codes code_${name}$bit } }
    set hold [expr {$vdd / 2}]
    lappend lines "xlogic vdd 0 clk32 rst_n $codes clk_sc clk_chop pwm_hp pwm_gp logic_rtl" \
        "xbias vdd 0 ibias vdd ib_ota bias" \
        "xphase_sc vdd 0 clk_sc sc_high sc_high_b sc_low sc_low_b nonoverlap" \
        "xswitch_bias vdd 0 vg_hp vg_gp switch_bias" \
        "xdriver vdd 0 vg_hp vg_gp pwm_hp pwm_gp sel_hp sel_gp_b driver" \
        "xf2v vdd 0 sc_low sc_low_b sc_high sc_high_b sel_hp sel_gp_b vf vref f2v" \
        "vhold vf 0 $hold"

    # The integrator, for its offset, in the first deck only; with vf held its current is a few
    # picoamperes, and the second deck leaves it out
    set middle [expr {$vdd / 2}]
    if {$part eq "hp"} {
        set ground $openloop::vg_node
        lappend lines "xphase_chop vdd 0 clk_chop ch1 ch1_b ch2 ch2_b nonoverlap" \
            "xintegrator vdd 0 ib_ota vf vref ch1 ch1_b ch2 ch2_b vctl integrator" \
            "cring vctl 0 20f" \
            {*}[openloop::integrator_start vctl $openloop::vg_node 0]
    } else {
        set ground vf
        lappend lines "rchop clk_chop 0 2k" "vctl_held vctl 0 $middle"
    }
    lappend lines ".control" "set numdgt=12" "save v(clk_sc) v(vf) v(vref) v($ground) v(vctl) i(vhold)" "tran 1n $stop"
    for {set edge 0} {$edge <= [llength $windows]} {incr edge} {
        lappend lines "meas tran edge$edge when v(clk_sc)=$middle fall=[expr {$first_cycle + $length * $edge}]"
    }
    lappend lines "let ground_error = v($ground) - v(vref)" "let across = v(vf) - v($ground)"
    for {set window 0} {$window < [llength $windows]} {incr window} {
        set from "\$&edge$window"
        set to "\$&edge[expr {$window + 1}]"
        lappend lines "meas tran q$window integ i(vhold) from=$from to=$to" \
            "meas tran r$window integ across from=$from to=$to" \
            "meas tran e$window avg ground_error from=$from to=$to" \
            "meas tran vref$window avg v(vref) from=$from to=$to" \
            "meas tran vctl$window avg v(vctl) from=$from to=$to"
    }
    lappend lines "let window_ns = (edge1 - edge0) * 1e9" "print window_ns" "rusage time" ".endc" ".end"
    set channel [open $path w]; puts $channel [join $lines \n]; close $channel
    return $path
}

# The integrator's R_in, C_int and gain, and vf's capacitance
proc extract::integrator_deck {settings temperature} {
    dict with settings {}
    set path [file join $dir integrator_[extract::label $temperature].sp]
    set lines [list "* block figures for the model, integrator at $temperature C" \
        ".include \"$header\"" ".include \"$netlist\"" ".include \"$root/spice/f2v.spice\"" \
        ".include \"$root/spice/integrator.spice\"" \
        ".include \"$root/benches/loads/bias_source.spice\"" ".include \"$root/benches/loads/chopper_phases.spice\"" \
        ".include \"$root/benches/loads/f2v_source.spice\"" ".include \"$root/benches/loads/ring_load.spice\"" \
        ".temp $temperature" ".param vdd=$vdd" "vsupply vdd 0 $vdd" \
        "* R_in with 50 mV across it at the virtual ground's level, C_int at the same bias" \
        "vtop top 0 dc [expr {$vdd / 2 + 0.05}]" "xrin top bottom 0 integrator_rin" "vbottom bottom 0 dc [expr {$vdd / 2}]" \
        "vcap cap 0 dc [expr {$vdd / 2}] ac 1" "xcint cap capb integrator_cint" "vcapb capb 0 dc [expr {$vdd / 2}]" \
        "* the OTA in place, chopper held in phase one, driven in series with vref" \
        "vclock clock 0 $vdd" "xphases vdd 0 clock ch1 ch1_b ch2 ch2_b chopper_phases" \
        "xbias vdd 0 ib_ring ib_ota bias_source" "xsource vdd 0 vf vref_source f2v_source" \
        "vdrive vref_source vref dc 0 ac 1" \
        "xintegrator vdd 0 ib_ota vf vref ch1 ch1_b ch2 ch2_b vctl integrator" \
        "xring vdd 0 vctl ib_ring ring_load" "lfeedback vctl vf 1e15" \
        "* vf of a second divider with every switch open, driven at mid-supply" \
        "rclock2 clk_sc2 0 2k" "rhp2 pwm_hp2 0 2k" "rgp2 pwm_gp2 0 2k" \
        "xphase2 vdd 0 clk_sc2 sc_high2 sc_high_b2 sc_low2 sc_low_b2 nonoverlap" \
        "xswitch_bias2 vdd 0 vg_hp2 vg_gp2 switch_bias" \
        "xdriver2 vdd 0 vg_hp2 vg_gp2 pwm_hp2 pwm_gp2 sel_hp2 sel_gp_b2 driver" \
        "xf2v2 vdd 0 sc_low2 sc_low_b2 sc_high2 sc_high_b2 sel_hp2 sel_gp_b2 vf2 vref2 f2v" \
        "vprobe vf2 0 dc [expr {$vdd / 2}] ac 1" \
        ".control" "set numdgt=12" "op" "let r_in = 0.05 / abs(i(vbottom))" "print r_in" \
        "ac lin 1 1k 1k" \
        "let c_int = abs(imag(i(vcapb))) / (2 * pi * 1e3)" "print c_int" \
        "let c_vf = abs(imag(i(vprobe))) / (2 * pi * 1e3)" "print c_vf" \
        "ac lin 1 1m 1m" \
        "let gain = abs(v(vctl) / (v(vref) - v(xintegrator.ninv)))" "print gain" \
        "rusage time" ".endc" ".end"]
    set channel [open $path w]; puts $channel [join $lines \n]; close $channel
    return $path
}

# Ring frequency against vctl at one bank, the ring alone with its bias
proc extract::ring_deck {settings temperature bank points} {
    dict with settings {}
    set path [file join $dir ring_[extract::label $temperature].sp]
    set bits {}
    for {set bit 0} {$bit < 5} {incr bit} { lappend bits [expr {($bank >> $bit) & 1 ? "vdd" : "0"}] }
    set lines [list "* ring against vctl for the model at $temperature C, bank $bank" \
        ".include \"$header\"" ".include \"$netlist\"" ".include \"$root/benches/loads/ota_bias_input.spice\"" \
        ".temp $temperature" ".param vdd=$vdd" "vsupply vdd 0 $vdd" "ibias vdd ibias 1u" \
        "vcontrol vctl 0 [lindex $points 0]" \
        "xbias vdd 0 ibias ib_ring ib_ota bias" "xload vdd ib_ota ota_bias_input" \
        "xring vdd 0 vctl [join $bits] ib_ring clk_out ring" "cload clk_out 0 50f" \
        ".control" "set numdgt=12" "save v(clk_out)"]
    set middle [expr {$vdd / 2}]
    foreach point $points {
        lappend lines "alter vcontrol dc = $point" "tran 0.2n 1.2u" \
            "meas tran ring_period trig v(clk_out) val=$middle rise=4 targ v(clk_out) val=$middle rise=20" \
            "let ring_hz = 16 / ring_period" "print ring_hz"
    }
    lappend lines "rusage time" ".endc" ".end"
    set channel [open $path w]; puts $channel [join $lines \n]; close $channel
    return $path
}

# vctl points of the ring's table: mid-supply and 40 mV steps to 80 mV either side, about 7 MHz
# at the ring's gain near 32 MHz, so that every preset and settling case lies inside
proc extract::ring_points {vdd} {
    set points {}
    foreach step {-2 -1 0 1 2} { lappend points [format %.3f [expr {$vdd / 2 + 0.04 * $step}]] }
    return $points
}

# Charge per cycle into vf from the divider in each window of a toggling log: what the held source
# took in, plus what R_in carried off
proc extract::charges {text count r_in} {
    variable length
    set names {window_ns}
    for {set window 0} {$window < $count} {incr window} { lappend names q$window r$window e$window vref$window vctl$window }
    set t [measure::values $text $names]
    set result {}
    for {set window 0} {$window < $count} {incr window} {
        lappend result [expr {([dict get $t q$window] + [dict get $t r$window] / $r_in) / double($length)}]
    }
    return [list $result $t]
}

# Figures of one temperature from the four logs
proc extract::figures {vdd temperature hp_log gp_log integrator ring points {clock ""}} {
    variable decks
    variable length
    variable period
    if {$clock ne ""} { set period $clock }
    set i [measure::values $integrator {r_in c_int c_vf gain}]
    set r_in [dict get $i r_in]
    lassign [extract::charges $hp_log [llength [dict get $decks hp]] $r_in] hp_charges t
    lassign [extract::charges $gp_log [llength [dict get $decks gp]] $r_in] gp_charges

    # The clock period of the run, from a window's length of 16 periods a cycle
    set run_period [expr {[dict get $t window_ns] * 1e-9 / (16 * $length)}]
    if {abs($run_period / $period - 1) > 1e-3} { error "extract: the toggling run's windows last [dict get $t window_ns] ns" }

    # Charge of each pulse width: H(n) with R_gp at 2/16 taken off, G(n) with R_hp at 14/16 taken off
    set hold [expr {$vdd / 2}]
    set packet [lindex $hp_charges 0]
    set gp2 [expr {[lindex $hp_charges 1] - $packet}]
    foreach n {3 4 5 6 7 8 9 10 11 12 13 14} charge [lrange $hp_charges 2 end] {
        set h($n) [expr {$charge - $packet - $gp2}]
    }
    set g(2) $gp2
    foreach n {3 4 5 6 7 8 9 10 11 12 13} charge $gp_charges {
        set g($n) [expr {$charge - $packet - $h(14)}]
    }
    # the pulses that end with the other branch's: R_hp at 2/16 and R_gp at 14/16, outside the range
    # of any trim, take their neighbour's edge charge

    # Conductances from widths whose ends meet neither the other branch nor an SC phase edge
    set g_hp [expr {-($h(13) - $h(9)) / (4 * $run_period * $hold)}]
    set g_gp [expr {($g(13) - $g(9)) / (4 * $run_period * ($vdd - $hold))}]
    set edges_hp {}
    set edges_gp {}
    for {set n 2} {$n <= 14} {incr n} {
        set hn [expr {$n == 2 ? 3 : $n}]
        set gn [expr {$n == 14 ? 13 : $n}]
        lappend edges_hp [expr {$h($hn) + $hn * $run_period * $g_hp * $hold}]
        lappend edges_gp [expr {$g($gn) - $gn * $run_period * $g_gp * ($vdd - $hold)}]
    }

    # Offset over the first eight cycles, one chopper period: clk_chop is high in the first four
    set high 0.0; set low 0.0; set vref 0.0; set vctl 0.0
    for {set window 0} {$window < 8} {incr window} {
        if {$window < 4} {
            set high [expr {$high + [dict get $t e$window] / 4}]
        } else {
            set low [expr {$low + [dict get $t e$window] / 4}]
        }
        set vref [expr {$vref + [dict get $t vref$window] / 8}]
        set vctl [expr {$vctl + [dict get $t vctl$window] / 8}]
    }

    set result [dict create \
        vdd $vdd \
        c_vf [dict get $i c_vf] \
        c_s [expr {$packet / ($vdd - $hold)}] \
        g_hp $g_hp \
        g_gp $g_gp \
        r_in $r_in \
        c_int [dict get $i c_int] \
        gain [dict get $i gain] \
        vref $vref \
        offset [expr {($low + $high) / 2}] \
        offset_chop [expr {($high - $low) / 2}] \
        vctl_offset $vctl]
    dict for {key value} $result { measure::numbers "model figure $key at $temperature C" [list $value] }
    foreach key {c_vf c_s g_hp g_gp r_in c_int gain} {
        if {[dict get $result $key] <= 0} { error "extract: $key = [dict get $result $key] at $temperature C is not positive" }
    }
    measure::numbers "edge charges at $temperature C" [concat $edges_hp $edges_gp] 26
    dict set result edge_hp $edges_hp
    dict set result edge_gp $edges_gp

    # Ring table, where the ring ran
    set values [regexp -all -inline -line {^ring_hz\s*=\s*(\S+)$} $ring]
    if {[llength $values] != 2 * [llength $points]} {
        error "extract: the ring run gave [expr {[llength $values] / 2}] of [llength $points] frequencies at $temperature C"
    }
    set table {}
    foreach point $points {_ value} $values {
        measure::numbers "ring frequency" [list $value]
        lappend table $point $value
    }
    dict set result ring $table
    return $result
}

# Figures at several temperatures, every deck at once
proc extract::at {settings temperatures bank} {
    set points [extract::ring_points [dict get $settings vdd]]
    set decks {}
    foreach temperature $temperatures {
        lappend decks [extract::toggling_deck $settings $temperature hp] \
            [extract::toggling_deck $settings $temperature gp] \
            [extract::integrator_deck $settings $temperature] \
            [extract::ring_deck $settings $temperature $bank $points]
    }
    set logs [spice::run_all $decks]
    set result {}
    foreach temperature $temperatures {hp gp integrator ring} $logs {
        dict set result $temperature [extract::figures [dict get $settings vdd] $temperature $hp $gp $integrator $ring $points]
    }
    return $result
}

# Figures at a temperature between those of the runs: each figure, each point of the ring's table
# and each edge charge on the quadratic through three temperatures (every figure is smooth in
# temperature in these models, and the resistors' curvature is a quadratic)
proc extract::interpolate {figures temperatures temperature} {
    if {[llength $temperatures] != 3} { error "extract: interpolation needs three temperatures" }
    lassign $temperatures t1 t2 t3
    set x [expr {double($temperature)}]
    set w1 [expr {($x - $t2) * ($x - $t3) / double(($t1 - $t2) * ($t1 - $t3))}]
    set w2 [expr {($x - $t1) * ($x - $t3) / double(($t2 - $t1) * ($t2 - $t3))}]
    set w3 [expr {($x - $t1) * ($x - $t2) / double(($t3 - $t1) * ($t3 - $t2))}]
    set a [dict get $figures $t1]; set b [dict get $figures $t2]; set c [dict get $figures $t3]
    set result {}
    dict for {key value} $a {
        if {$key eq "ring"} {
            set table {}
            foreach {v f1} $value {_ f2} [dict get $b ring] {_ f3} [dict get $c ring] {
                lappend table $v [expr {$w1 * $f1 + $w2 * $f2 + $w3 * $f3}]
            }
            dict set result ring $table
        } elseif {$key in {edge_hp edge_gp}} {
            dict set result $key [lmap q1 $value q2 [dict get $b $key] q3 [dict get $c $key] { expr {$w1 * $q1 + $w2 * $q2 + $w3 * $q3} }]
        } elseif {$key eq "vdd"} {
            dict set result vdd $value
        } else {
            dict set result $key [expr {$w1 * $value + $w2 * [dict get $b $key] + $w3 * [dict get $c $key]}]
        }
    }
    return $result
}

# Bank whose ring frequency at mid-range vctl lies nearest a target: three banks give the line of
# the period against the bank code (the bank adds capacitance in binary steps), and the two codes
# either side of its crossing are run to choose
proc extract::centre_bank {settings target} {
    set vctl [expr {[dict get $settings vdd] / 2.0}]
    set table [closedloop::bank_frequencies $settings {6 15 24} $vctl]
    set x {}; set y {}; set ones {}
    foreach {bank frequency} $table { lappend x $bank; lappend y [expr {1.0 / $frequency}]; lappend ones 1.0 }
    lassign [measure::regress $y [list $ones $x]] a b
    if {$b <= 0} { error "extract: the ring's period does not grow with the bank code ($table)" }
    set estimate [expr {(1.0 / $target - $a) / $b}]
    set low [expr {max(0, min(30, int(floor($estimate))))}]
    set near [closedloop::bank_frequencies $settings [list $low [expr {$low + 1}]] $vctl]
    foreach {bank frequency} [concat $table $near] { puts [format "  bank %2d: %.3f MHz at vctl %.3f V" $bank [expr {$frequency / 1e6}] $vctl] }
    return [measure::closest $near $target]
}

# Print one temperature's figures, in the units of a datasheet
proc extract::report {figures temperature} {
    set label [string map {- m} $temperature]
    dict with figures {}
    puts [format "block_%s: Cs %.2f fF, R_hp %.2f kohm, R_gp %.2f kohm, C_vf %.2f pF" \
        $label [expr {$c_s * 1e15}] [expr {1e-3 / $g_hp}] [expr {1e-3 / $g_gp}] [expr {$c_vf * 1e12}]]
    puts "block_$label: edge charge of R_hp, fC, pulses of 2 to 14 sixteenths: [lmap q $edge_hp { format %.2f [expr {$q * 1e15}] }]"
    puts "block_$label: edge charge of R_gp, fC, pulses of 2 to 14 sixteenths: [lmap q $edge_gp { format %.2f [expr {$q * 1e15}] }]"
    puts [format "block_%s: R_in %.4f Mohm, C_int %.2f pF, gain %.1f dB, vref %.6f V, offset %.2f uV, chopped part %.2f uV" \
        $label [expr {$r_in / 1e6}] [expr {$c_int * 1e12}] [expr {20 * log10($gain)}] $vref [expr {$offset * 1e6}] \
        [expr {$offset_chop * 1e6}]]
    set text {}
    foreach {v f} $ring { lappend text [format "%.2f:%.3f" $v [expr {$f / 1e6}]] }
    puts "block_$label: ring MHz at vctl [join $text {, }]"
}

# Write the model's parameter file
proc extract::write {figures path} {
    set channel [open $path w]
    puts $channel "# block figures for the real-number model, written by scripts/extract.tcl"
    dict for {key value} $figures {
        if {$key in {ring edge_hp edge_gp}} continue
        puts $channel "$key $value"
    }
    foreach q [dict get $figures edge_hp] { puts $channel "edge_hp $q" }
    foreach q [dict get $figures edge_gp] { puts $channel "edge_gp $q" }
    foreach {v f} [dict get $figures ring] { puts $channel "ring_v $v"; puts $channel "ring_f $f" }
    close $channel
    return $path
}
