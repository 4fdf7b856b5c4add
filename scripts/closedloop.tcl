# Closed loop on transistors

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] ring_search.tcl]
source [file join [file dirname [info script]] openloop.tcl]

namespace eval closedloop {
    variable vctl_node xanalog.vctl
    variable vg_node xanalog.xintegrator.ninv
    variable vf_node xanalog.vf
}

# Common lines of a deck: models, cells, supplies, codes and bank
proc closedloop::preamble {settings} {
    dict with settings {}
    set lines [list ".include \"$header\"" ".include \"$netlist\"" \
        ".include \"$root/spice/f2v.spice\"" \
        ".include \"$root/spice/nosto_analog.spice\"" ".include \"$logic\"" \
        ".include \"$root/benches/loads/ota_bias_input.spice\"" \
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
        "xbias vdd 0 ibias ib_ring ib_ota bias" "xload vdd ib_ota ota_bias_input" \
        "xring vdd 0 vctl bank0 bank1 bank2 bank3 bank4 ib_ring clk_out ring" "cload clk_out 0 50f" \
        ".control"]
    set middle [expr {$vdd / 2}]
    foreach point $points {
        lappend lines "alter vcontrol dc = $point" "tran 0.2n 4u" \
            "meas tran ring_period trig v(clk_out) val=$middle rise=6 targ v(clk_out) val=$middle rise=22" \
            "print 16/ring_period"
    }
    lappend lines "rusage time" ".endc" ".end"
    set channel [open $path w]; puts $channel [join $lines \n]; close $channel
    set text [spice::run $path]
    set curve {}
    set values [regexp -all -inline -line {^16/ring_period\s*=\s*(\S+)} $text]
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

# Write one closed-loop deck from a preset vctl and vf
# Only the logic is reset, to clear the RTL's unknown registers. The presets stand for a loop that is
# already running, and the precharge cell would pull vf and vref to its own tap during a reset,
# leaving a transient that the integrator turns into a slope common to both runs. vref starts at
# its divider's own value, and the integrator starts in unity feedback with C_int holding vctl's
# preset against vdd/2, so that vctl starts at the preset plus the OTA's offset.
proc closedloop::deck {settings name vctl_start vf_start frequency windows} {
    variable vf_node
    variable vctl_node
    variable vg_node
    dict with settings {}
    set path [file join $dir $name.sp]
    set stop [expr {($windows + 4) * 16 / (0.97 * $frequency) + 1.5e-6}]
    set middle [expr {$vdd / 2}]
    set vref [expr {$vdd / 2}]
    set lines [list "* closed loop from vctl $vctl_start" {*}[closedloop::preamble $settings] \
        "vreset reset_source 0 pwl(0 0 1u 0 1.001u $vdd)" "rreset reset_source rst_n 1k" \
        "ranalog_reset vdd analog_rst_n 1k" \
        "xlogic vdd 0 clk_out rst_n [closedloop::code_nodes] clk_sc clk_chop pwm_hp pwm_gp logic_rtl" \
        "xanalog vdd 0 ibias analog_rst_n bank0 bank1 bank2 bank3 bank4 clk_sc clk_chop pwm_hp pwm_gp clk_out nosto_analog" \
        "cload clk_out 0 50f" \
        ".ic v($vf_node)=$vf_start" \
        {*}[openloop::integrator_start $vctl_node $vg_node [expr {$vctl_start - $vref}]] \
        ".control" "set numdgt=15" "save v(clk_out) v(clk_sc) v($vf_node) v($vctl_node)" "tran 1n $stop" \
        "let count = 1" \
        "dowhile count <= $windows" \
        "meas tran cycle_start when v(clk_sc)=$middle fall=\$&count" \
        "let search = cycle_start - 6n" \
        "meas tran boundary when v(clk_out)=$middle rise=1 td=\$&search" \
        "meas tran control find v($vctl_node) at=\$&boundary" \
        "let edge = boundary" \
        "let level = control" \
        "print edge" \
        "print level" \
        "let count = count + 1" \
        "end" \
        "rusage time" ".endc" ".end"]
    set channel [open $path w]; puts $channel [join $lines \n]; close $channel
    return $path
}

# Window end times of a finished run, one per SC cycle, and vctl at each
proc closedloop::boundaries {text name windows} {
    set times {}
    set levels {}
    foreach {_ time} [regexp -all -inline -line {^edge\s*=\s*(\S+)$} $text] { lappend times $time }
    foreach {_ level} [regexp -all -inline -line {^level\s*=\s*(\S+)$} $text] { lappend levels $level }
    if {[llength $times] != $windows || [llength $levels] != $windows} {
        error "closedloop: $name gave [llength $times] window boundaries and [llength $levels] vctl samples of $windows"
    }
    measure::numbers "window boundaries of $name" $times $windows
    measure::numbers "vctl samples of $name" $levels $windows
    return [list $times $levels]
}

proc closedloop::code_nodes {} {
    set nodes {}
    foreach name {hp gp} { for {set bit 0} {$bit < 16} {incr bit} { lappend nodes code_${name}$bit } }
    return $nodes
}

# Frequency and vctl of one run after vf settles
# Each window's frequency, and vctl at each window's end, are fitted to a line in time plus one term
# for each chopper phase (a chopper period spans eight windows) and one for each modulator's known
# residue. Returns the frequency, vctl and the slope of vctl, each at the middle of the fitted span.
proc closedloop::drift {times levels settle code_hp code_gp} {
    set frequencies [measure::window_frequencies $times 16]
    set residue_hp [measure::residue $code_hp [llength $times]]
    set residue_gp [measure::residue $code_gp [llength $times]]
    set t {}; set f {}; set v {}; set rhp {}; set rgp {}; set phases {}
    set index 0
    foreach start [lrange $times 0 end-1] end [lrange $times 1 end] frequency $frequencies \
            level [lrange $levels 1 end] hp [lrange $residue_hp 0 end-1] gp [lrange $residue_gp 0 end-1] {
        incr index
        if {$start < $settle} continue
        lappend t [expr {($start + $end) / 2}]
        lappend f $frequency
        lappend v $level
        lappend rhp $hp
        lappend rgp $gp
        lappend phases [expr {$index % 8}]
    }
    if {[llength $t] < 24} {
        error "closedloop: only [llength $t] windows after [expr {$settle * 1e6}] us, too few to fit"
    }
    set middle [expr {([lindex $t 0] + [lindex $t end]) / 2}]
    set centred {}
    foreach value $t { lappend centred [expr {$value - $middle}] }
    set regressors [list [lrepeat [llength $t] 1.0] $centred]

    # Chopper phases, each as a deviation from phase 0
    for {set phase 1} {$phase < 8} {incr phase} {
        set column {}
        foreach value $phases { lappend column [expr {$value == $phase ? 1.0 : 0.0}] }
        lappend regressors [closedloop::zero_mean $column]
    }
    foreach residue [list $rhp $rgp] {
        if {[llength [lsort -unique $residue]] > 1} { lappend regressors [closedloop::zero_mean $residue] }
    }
    lassign [measure::regress $f $regressors] frequency
    lassign [measure::regress $v $regressors] level slope
    return [list $frequency $level $slope $middle]
}

# Lock and time constant from two runs either side of lock
# The ring's gain comes from the two runs' own frequencies and control voltages, and each run's
# restoring slope is that gain times its vctl slope. A drift of the ring at fixed vctl is common to
# both runs and drops out of the gain.
proc closedloop::lock {low high} {
    lassign $low f1 v1 s1
    lassign $high f2 v2 s2
    measure::numbers "closed-loop runs" [list $f1 $v1 $s1 $f2 $v2 $s2] 6
    if {$v1 == $v2} { error "closedloop: both runs sat at the same vctl, so the ring's gain is unknown" }
    set gain [expr {($f2 - $f1) / double($v2 - $v1)}]
    if {$gain <= 0} { error "closedloop: the frequency falls as vctl rises between the runs" }
    lassign [measure::lock_from_slopes $f1 [expr {$gain * $s1}] $f2 [expr {$gain * $s2}]] lock tau
    return [list $lock $tau $gain]
}

proc closedloop::zero_mean {values} {
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    set mean [expr {$sum / [llength $values]}]
    set result {}
    foreach value $values { lappend result [expr {$value - $mean}] }
    return $result
}

# Ring frequency at one vctl for several bank codes, one ring each
proc closedloop::bank_frequencies {settings banks vctl} {
    dict with settings {}
    set path [file join $dir bank_[join $banks _].sp]
    set lines [list "* ring against bank code" ".include \"$header\"" ".include \"$netlist\"" \
        ".include \"$root/benches/loads/ota_bias_input.spice\"" ".param vdd=$vdd" \
        "vsupply vdd 0 $vdd" "vcontrol vctl 0 $vctl" "vhigh high 0 $vdd"]
    if {[info exists temperature]} { lappend lines ".temp $temperature" }
    set saves {}
    foreach bank $banks {
        set bits {}
        for {set bit 0} {$bit < 5} {incr bit} { lappend bits [expr {($bank >> $bit) & 1 ? "high" : "0"}] }
        lappend lines "ibias$bank vdd ibias$bank 1u" "xbias$bank vdd 0 ibias$bank ib_ring$bank ib_ota$bank bias" \
            "xload$bank vdd ib_ota$bank ota_bias_input" \
            "xring$bank vdd 0 vctl [join $bits] ib_ring$bank out$bank ring" "cload$bank out$bank 0 50f"
        lappend saves v(out$bank)
    }
    set middle [expr {$vdd / 2}]
    lappend lines ".control" "save [join $saves]" "tran 0.2n 3u"
    foreach bank $banks {
        lappend lines "meas tran period$bank trig v(out$bank) val=$middle rise=6 targ v(out$bank) val=$middle rise=22" \
            "let bank_frequency$bank = 16 / period$bank" "print bank_frequency$bank"
    }
    lappend lines "rusage time" ".endc" ".end"
    set channel [open $path w]; puts $channel [join $lines \n]; close $channel
    set text [spice::run $path]
    set names [lmap bank $banks { list bank_frequency$bank }]
    set figures [ring_search::parse_figures $text [join $names]]
    set table {}
    foreach bank $banks { lappend table $bank [dict get $figures bank_frequency$bank] }
    return $table
}

# Bank code that puts a frequency nearest mid-range vctl, searched as in the ring bench
proc closedloop::centre_bank {settings target start} {
    set vctl [expr {[dict get $settings vdd] / 2.0}]
    set table {}
    set codes [list $start [expr {$start < 31 ? $start + 1 : $start - 1}]]
    for {set round 0} {$round < 5} {incr round} {
        lappend table {*}[closedloop::bank_frequencies $settings $codes $vctl]
        foreach {code frequency} $table { puts [format "  bank %2d: %.3f MHz at vctl %.3f V" $code [expr {$frequency / 1e6}] $vctl] }
        set bank [ring_search::bracketed $table $target]
        if {$bank ne ""} { return $bank }
        set guess [ring_search::predict $table $target]
        set known [dict keys [dict create {*}$table]]
        set codes {}
        foreach code [list [expr {$guess - 1}] $guess [expr {$guess + 1}]] {
            if {$code >= 0 && $code <= 31 && $code ni $known} { lappend codes $code }
        }
        if {![llength $codes]} break
    }
    error "closedloop: no bank code brackets [format %.3f [expr {$target / 1e6}]] MHz ($table)"
}

# Four pairs of fixed pulse widths (multiples of 4096) at the corners of the cell around a code pair
proc closedloop::cell_points {code_hp code_gp} {
    foreach code [list $code_hp $code_gp] {
        if {![string is integer -strict $code] || $code < 8192 || $code > 57344} {
            error "closedloop: code $code lies outside 8192 to 57344"
        }
    }
    set hp [expr {min(53248, ($code_hp / 4096) * 4096)}]
    set gp [expr {min(53248, ($code_gp / 4096) * 4096)}]
    return [list [list $hp $gp] [list [expr {$hp + 4096}] $gp] [list $hp [expr {$gp + 4096}]] \
        [list [expr {$hp + 4096}] [expr {$gp + 4096}]]]
}

# Surface f = a + b code_hp + c code_gp + d code_hp code_gp through the four corners of a cell
# The lock is not linear in the two codes, because vf's ripple changes with the pulse widths: at
# ss a plane through three corners missed the fourth by 2.3%.
proc closedloop::surface {rows} {
    if {[llength $rows] != 4} { error "closedloop: a surface needs exactly four points, got [llength $rows]" }
    set f {}; set ones {}; set hp {}; set gp {}; set cross {}
    foreach row $rows {
        lassign $row code_hp code_gp frequency
        measure::numbers "surface point" [list $code_hp $code_gp $frequency] 3
        lappend f $frequency; lappend ones 1.0; lappend hp $code_hp; lappend gp $code_gp
        lappend cross [expr {double($code_hp) * $code_gp}]
    }
    return [measure::regress $f [list $ones $hp $gp $cross]]
}

# Lock frequency of a surface at one code pair
proc closedloop::surface_at {surface code_hp code_gp} {
    lassign $surface a b c d
    measure::numbers "surface" [list $a $b $c $d $code_hp $code_gp] 6
    return [expr {$a + $b * $code_hp + $c * $code_gp + $d * double($code_hp) * $code_gp}]
}

# Codes scaled by one common factor until the surface gives the target
# A common factor keeps the ratio of the two codes. Fails when the scaling does not settle, or when
# the rounded codes miss the target by more than 300 ppm, about five steps of code_hp.
proc closedloop::scale_to {surface code_hp code_gp target} {
    set factor 1.0
    for {set step 0} {$step < 50} {incr step} {
        set reached [closedloop::surface_at $surface [expr {$factor * $code_hp}] [expr {$factor * $code_gp}]]
        if {$reached <= 0} { error "closedloop: the surface gives no positive lock near codes $code_hp and $code_gp" }
        set next [expr {$factor * $target / $reached}]
        if {abs($next / $factor - 1) < 1e-9} { break }
        set factor $next
    }
    set hp [expr {round($factor * $code_hp)}]
    set gp [expr {round($factor * $code_gp)}]
    set error [expr {abs([closedloop::surface_at $surface $hp $gp] / $target - 1)}]
    if {$error > 300e-6} {
        error "closedloop: scaling codes $code_hp and $code_gp reaches the target only to [format %.0f [expr {$error * 1e6}]] ppm"
    }
    return [list $hp $gp]
}

# Pair of fixed pulse widths near a reference pair whose lock lies nearest a target
# Only multiples of 4096 within one step of the reference's own bracketing pairs are tried, so that
# the ratio of the two branches, which sets the divider's gain and so the loop's time constant,
# stays near the reference's, and the surface is not extrapolated far.
proc closedloop::corner_pair {surface target code_hp code_gp} {
    set candidates {}
    set low_hp [expr {$code_hp / 4096}]
    set low_gp [expr {$code_gp / 4096}]
    for {set n_hp [expr {max(2, $low_hp - 1)}]} {$n_hp <= min(14, $low_hp + 2)} {incr n_hp} {
        for {set n_gp [expr {max(2, $low_gp - 1)}]} {$n_gp <= min(14, $low_gp + 2)} {incr n_gp} {
            set hp [expr {$n_hp * 4096}]
            set gp [expr {$n_gp * 4096}]
            set frequency [closedloop::surface_at $surface $hp $gp]
            if {$frequency <= 0} continue
            lappend candidates [list $hp $gp [expr {abs($frequency / $target - 1)}]]
        }
    }
    if {![llength $candidates]} { error "closedloop: no code pair near $code_hp and $code_gp gives a positive lock" }
    return [lrange [lindex [lsort -real -index 2 $candidates] 0] 0 1]
}

# Whether two runs' frequencies lie either side of the lock
proc closedloop::brackets {low high lock} {
    set f1 [lindex $low 0]
    set f2 [lindex $high 0]
    measure::numbers "bracket" [list $f1 $f2 $lock] 3
    return [expr {($f1 - $lock) * ($f2 - $lock) < 0}]
}
