# Lock shift across supply, split by cause, with vf held

set root [pwd]
source [file join $root scripts spice.tcl]
source [file join $root scripts split.tcl]

set dir [spice::env SIGNOFF_DIR]
set corner [spice::env SIGNOFF_CORNER]
set supplies {1.62 1.98}
# The bench clock is 32 MHz; SPLIT_CLOCK_HZ sets another, for a comparison with an open-loop lock
set clock 32e6
if {[info exists env(SPLIT_CLOCK_HZ)] && $env(SPLIT_CLOCK_HZ) ne ""} { set clock $env(SPLIT_CLOCK_HZ) }
set period [expr {1.0 / $clock}]
set cycles 4

# Trim widths in sixteenths: each corner's own model trim rounded (model_loop in the .ci/run of
# 252deb2); another corner solves its own from its first run
set trims {
    tt_1v80_27  {35925 22388}
    ss_1v62_m40 {44701 31320}
    ff_1v98_85  {28604 16975}
}

# Write one divider path with its kit flip-flops, phase cell and driver, vf held at vdd/2
# The sources repeat every SC cycle of 16 clock periods, as the logic drives the flip-flops. Each
# posedge flip-flop's input changes on a falling clock edge and the falling-edge one's on a rising
# edge, half a period before the edge that takes it. R_hp's pulse starts at sixteenth 0, R_gp's
# half a period later, and the capacitor dumps from sixteenth 1 to 14. sc is 1 for the capacitor
# and hp and gp the pulse widths in periods (0 is off).
proc path {name vdd sc hp gp} {
    global period
    set cycle [expr {16 * $period}]
    set lines {}
    foreach input {sc hp gp} width [list [expr {$sc ? 14 : 0}] $hp $gp] start {2.75 1.75 2.25} {
        if {$width == 0} {
            lappend lines "v${name}_$input ${name}_$input 0 0"
            continue
        }
        lappend lines [format "v%s_%s %s_%s 0 pulse(0 %g %.6gn 100p 100p %.6gn %.6gn)" $name $input $name $input \
            $vdd [expr {$start * $period * 1e9}] [expr {($width * $period - 100e-12) * 1e9}] [expr {$cycle * 1e9}]]
    }
    lappend lines "rclock_$name clock_[label $vdd] clk32_$name 2k" "cclock_$name clk32_$name 0 5f" \
        "vhold_$name vf_$name 0 [expr {$vdd / 2}]" \
        "x$name vdd_[label $vdd] clk32_$name ${name}_sc ${name}_hp ${name}_gp vf_$name edge_path"
    return $lines
}

proc label {vdd} { return [format "v%03d" [expr {round($vdd * 100)}]] }

# Write and run a deck of paths, returning each path's charge over the window
proc run_paths {deckname paths} {
    global root dir supplies period cycles
    set lines [list "* held-vf split, $deckname" ".include \"[spice::env SIGNOFF_HEADER]\"" \
        ".include \"[spice::env SIGNOFF_NETLIST]\"" ".include \"$root/spice/f2v.spice\"" \
        ".subckt edge_path vdd clk32 sc_d hp_d gp_d vf" \
        "xflop_sc clk32 sc_d vdd 0 0 vdd vdd clk_sc sky130_fd_sc_hd__dfrtp_1" \
        "xflop_hp clk32 hp_d vdd 0 0 vdd vdd pwm_hp sky130_fd_sc_hd__dfrtp_1" \
        "xflop_gp clk32 gp_d vdd 0 0 vdd vdd pwm_gp sky130_fd_sc_hd__dfrtn_1" \
        "xphase vdd 0 clk_sc sc_high sc_high_b sc_low sc_low_b nonoverlap" \
        "xswitch_bias vdd 0 vg_hp vg_gp switch_bias" \
        "xdriver vdd 0 vg_hp vg_gp pwm_hp pwm_gp sel_hp sel_gp_b driver" \
        "xf2v vdd 0 sc_low sc_low_b sc_high sc_high_b sel_hp sel_gp_b vf vref f2v" \
        ".ends edge_path"]

    # Clock with 100 ps edges at each supply, through a small driver's output impedance of its own
    # for every path, so that its edges do not depend on how many paths share the deck
    foreach vdd $supplies {
        set tag [label $vdd]
        lappend lines "vdd_$tag vdd_$tag 0 $vdd" \
            [format "vclock_%s clock_%s 0 pulse(0 %g %.6gn 100p 100p %.6gn %.6gn)" $tag $tag $vdd \
                [expr {$period / 4 * 1e9}] [expr {($period / 2 - 100e-12) * 1e9}] [expr {$period * 1e9}]]
    }
    set names {}
    foreach {name vdd sc hp gp} $paths {
        lappend lines {*}[path $name $vdd $sc $hp $gp]
        lappend names $name
    }

    # Charge over whole SC cycles after two cycles of settling
    set start [expr {(32 + 0.125) * $period}]
    set stop [expr {$start + $cycles * 16 * $period}]
    lappend lines ".control" "set numdgt=12" "save [join [lmap name $names {string cat i(vhold_$name)}]]" \
        [format "tran 1n %.6gn" [expr {($stop + $period) * 1e9}]]
    foreach name $names {
        lappend lines [format "meas tran q_%s integ i(vhold_%s) from=%.6gn to=%.6gn" $name $name [expr {$start * 1e9}] [expr {$stop * 1e9}]]
    }
    lappend lines "rusage time" ".endc" ".end"
    set deck [file join $dir $deckname.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    puts "run $deckname with [llength $names] paths"
    set values [measure::values [spice::run $deck] [lmap name $names {string cat q_$name}]]
    set result {}
    foreach name $names { dict set result $name [dict get $values q_$name] }
    return $result
}

# Run the packet and each branch alone at two widths, at both supplies
set paths {}
foreach vdd $supplies {
    set tag [label $vdd]
    lappend paths sc_$tag $vdd 1 0 0 \
        hp_short_$tag $vdd 0 $split::short 0 hp_long_$tag $vdd 0 $split::long 0 \
        gp_short_$tag $vdd 0 0 $split::short gp_long_$tag $vdd 0 0 $split::long
}
set parts [run_paths split_parts $paths]

# Take the corner's trim widths, or solve them for 32 MHz with the typical trim's ratio of codes
if {[info exists env(SPLIT_WIDTHS)] && $env(SPLIT_WIDTHS) ne ""} {
    # Widths given in sixteenths, for a comparison with the open-loop bench's selection
    lassign $env(SPLIT_WIDTHS) n_hp n_gp
    puts "widths given by SPLIT_WIDTHS"
} elseif {[dict exists $trims $corner]} {
    lassign [dict get $trims $corner] code_hp code_gp
    set n_hp [expr {round($code_hp / 4096.0)}]
    set n_gp [expr {round($code_gp / 4096.0)}]
    puts "widths of the $corner model trim, codes $code_hp and $code_gp"
} else {
    set tag [label [lindex $supplies 0]]
    foreach name {sc hp_short hp_long gp_short gp_long} { dict set low $name [dict get $parts ${name}_$tag] }
    dict set low all [expr {[dict get $low sc] + [dict get $low hp_short] + [dict get $low gp_short]}]
    set solved [split::parts $low $cycles $split::short $split::short]
    lassign [dict get $trims tt_1v80_27] code_hp code_gp
    set ratio [expr {double($code_gp) / $code_hp}]
    dict with solved {}
    set n [expr {-($packet + $hp_edge + $gp_edge) / ($hp_step + $ratio * $gp_step)}]
    set n_hp [expr {round($n)}]
    set n_gp [expr {round($n * $ratio)}]
    puts [format "widths solved for 32 MHz at the typical ratio of codes %.4f: %.2f sixteenths" $ratio $n]
}
if {$n_hp < 2 || $n_hp > 14 || $n_gp < 2 || $n_gp > 14} {
    puts stderr "supply_split: widths $n_hp and $n_gp lie outside 2 to 14 sixteenths"
    exit 1
}
puts "n_hp = $n_hp"
puts "n_gp = $n_gp"

# Run everything together at the trim's widths
set paths {}
foreach vdd $supplies { lappend paths all_[label $vdd] $vdd 1 $n_hp $n_gp }
set together [run_paths split_together $paths]

# Split each supply's charges, then the shift
foreach vdd $supplies {
    set tag [label $vdd]
    set charges [dict create all [dict get $together all_$tag]]
    foreach name {sc hp_short hp_long gp_short gp_long} { dict set charges $name [dict get $parts ${name}_$tag] }
    set piece($vdd) [split::parts $charges $cycles $n_hp $n_gp]
    dict for {name value} $piece($vdd) { puts [format "%s_%s_fc = %.4f" $name $tag [expr {$value * 1e15}]] }
}
set causes [split::causes $piece(1.62) $piece(1.98) 1.62 1.98 $n_hp $n_gp $clock]
puts [format "f_low_mhz = %.6f" [expr {[dict get $causes f_low] / 1e6}]]
puts [format "f_high_mhz = %.6f" [expr {[dict get $causes f_high] / 1e6}]]
foreach name {hp_ron_ppm gp_ron_ppm hp_edge_ppm gp_edge_ppm packet_ppm interaction_ppm sum_ppm shift_ppm} {
    puts [format "%s = %.1f" $name [dict get $causes $name]]
}
