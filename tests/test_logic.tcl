# nosto_logic tests

namespace eval logic_test {
    variable work [file join build work logic test]
    variable pairs {
        {8192 57344}
        {32773 21845}
        {21845 8192}
        {57344 32773}
    }
}

# Collect "name = number" lines, failing on none
proc logic_test::figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][\w.]*)\s+=\s+([-+0-9.eE]+)(\s|$)} $line -> name value]
                && [string is double -strict $value]} {
            dict set result $name $value
        }
    }
    if {[dict size $result] == 0} {
        error "no figures in the simulator's output"
    }
    return $result
}

# Read a figure that must be there
proc logic_test::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "figure $name missing"
    }
    return [dict get $figures $name]
}

# Check the figure parser itself
check_error logic_figures_empty {logic_test::figures ""} "*no figures*"
check_error logic_figures_garbled {logic_test::figures "hp.high = x1\nfailed!"} "*no figures*"
check logic_figures_known {[dict get [logic_test::figures "  hp.high = 8192\nsc_period = 5.0e-07 targ= 1"] sc_period] == 5.0e-07}

# Find Icarus
set logic_test::icarus 1
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        check logic_${tool}_installed 0 "($tool is not on the PATH, so the logic tests can't run)"
        set logic_test::icarus 0
    }
}

# Modulator counts over a whole pattern
if {$logic_test::icarus} {
    file mkdir $logic_test::work
    set image [file join $logic_test::work nosto_logic_tb.vvp]
    puts "  compiling the modulator testbench"
    if {[catch {exec iverilog -g2012 -s nosto_logic_tb -o $image rtl/nosto_logic.sv rtl/tb/nosto_logic_tb.sv 2>@1} message]} {
        check logic_tb_compiles 0 "($message)"
    } else {
        foreach pair $logic_test::pairs {
            lassign $pair code_hp code_gp
            set tag logic_${code_hp}_${code_gp}
            puts "  simulating code_hp $code_hp and code_gp $code_gp"
            if {[catch {exec vvp -n $image +code_hp=$code_hp +code_gp=$code_gp 2>@1} log]
                    || [catch {logic_test::figures $log} figures]} {
                check ${tag}_runs 0 "([string range $log 0 300])"
                continue
            }
            if {[catch {
                foreach {side code} [list hp $code_hp gp $code_gp] {
                    check ${tag}_${side}_density {[logic_test::figure $figures $side.high] == $code} \
                        "(high for [logic_test::figure $figures $side.high] clk32 cycles, code $code)"
                    check ${tag}_${side}_one_pulse {[logic_test::figure $figures $side.bad_edges] == 0} \
                        "([logic_test::figure $figures $side.bad_edges] cycles without exactly one rise and one fall)"
                    check ${tag}_${side}_start {[logic_test::figure $figures $side.bad_start] == 0} \
                        "([logic_test::figure $figures $side.bad_start] pulses not high on the first sixteenth)"
                    check ${tag}_${side}_width {[logic_test::figure $figures $side.bad_width] == 0} \
                        "([logic_test::figure $figures $side.bad_width] pulses not n or n + 1 sixteenths)"
                }
                check ${tag}_clk_sc {[logic_test::figure $figures sc_rises] == 4096 && [logic_test::figure $figures bad_sc] == 0}
                check ${tag}_clk_chop {[logic_test::figure $figures chop_rises] == 512}
                check ${tag}_known {[logic_test::figure $figures unknown] == 0}
            } message]} {
                check ${tag}_figures 0 "($message)"
            }
        }
    }
}

# Reset test, on the design and on a copy with an unreset counter
if {$logic_test::icarus} {
    puts "  running the reset bench"
    if {[catch {exec tclsh benches/logic_reset.tcl 2>@1} log]
            || ![regexp -line {^unknown_outputs = (\d+)$} $log -> unknown]} {
        check logic_reset_runs 0 "([string range $log 0 300])"
    } else {
        check logic_reset_clean {$unknown == 0} "($unknown outputs unknown after reset)"
    }

    set handle [open rtl/nosto_logic.sv]
    set source [read $handle]
    close $handle
    set broken [regsub {if \(!reset_n\) count <= '0;} $source {if (1'b0) count <= '0;} source]
    set copy [file join $logic_test::work nosto_logic_unreset.sv]
    set handle [open $copy w]
    puts -nonewline $handle $source
    close $handle
    if {!$broken
            || [catch {exec tclsh benches/logic_reset.tcl $copy 2>@1} log]
            || ![regexp -line {^unknown_outputs = (\d+)$} $log -> unknown]} {
        check logic_reset_unreset_runs 0 "(the counter's reset was not found or the bench failed)"
    } else {
        check logic_reset_catches_unreset {$unknown == 4} "($unknown outputs unknown, expected 4)"
    }
}

# Synthesised netlist on the kit's Verilog models
if {$logic_test::icarus} {
    puts "  synthesising for the gate-level run"
    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set models [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd verilog]
    set image [file join $logic_test::work nosto_logic_gates.vvp]
    if {[catch {exec make -s logic-spice 2>@1} message]} {
        check logic_make_spice 0 "([string range $message end-400 end])"
    } elseif {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s nosto_logic_tb -o $image \
            [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v] \
            build/logic/nosto_logic.v rtl/tb/nosto_logic_tb.sv 2>@1} message]} {
        check logic_gates_compile 0 "([string range $message 0 400])"
    } else {
        puts "  simulating the gates at code_hp 32773 and code_gp 21845"
        if {[catch {exec vvp -n $image +code_hp=32773 +code_gp=21845 2>@1} log]
                || [catch {logic_test::figures $log} figures]} {
            check logic_gates_runs 0 "([string range $log 0 300])"
        } elseif {[catch {
            check logic_gates_density {[logic_test::figure $figures hp.high] == 32773
                && [logic_test::figure $figures gp.high] == 21845}
            check logic_gates_pulses {[logic_test::figure $figures hp.bad_edges] == 0
                && [logic_test::figure $figures gp.bad_edges] == 0
                && [logic_test::figure $figures unknown] == 0}
        } message]} {
            check logic_gates_figures 0 "($message)"
        }
    }
}

# Co-simulation of the RTL in ngspice
if {$logic_test::icarus && [auto_execok ngspice] eq ""} {
    check logic_ngspice_installed 0 "(ngspice is not on the PATH)"
} elseif {$logic_test::icarus} {
    puts "  building the RTL for d_cosim"
    if {[catch {exec make -s rtl 2>@1} message]} {
        check logic_make_rtl 0 "($message)"
    } else {
        set deck_dir [file join $logic_test::work cosim]
        file mkdir $deck_dir
        # Link the compiled RTL under a lower-case local name, because ngspice lowers the case of
        # sim_args and then hangs on a path that has capitals.
        source [file join [pwd] scripts spice.tcl]
        spice::logic_model $deck_dir [pwd]
        file copy -force tests/cases/logic_cosim.spice [file join $deck_dir logic_cosim.spice]

        puts "  co-simulating in ngspice"
        set here [pwd]
        cd $deck_dir
        set failed [catch {exec ngspice -b logic_cosim.spice 2>@1} log]
        cd $here
        if {$failed || [catch {logic_test::figures $log} figures]} {
            check logic_cosim_runs 0 "([string range $log end-400 end])"
        } elseif {[catch {
            set period 31.25e-9
            check_near logic_cosim_sc_period [logic_test::figure $figures sc_period] [expr {16 * $period}] 0.1e-9
            check_near logic_cosim_sc_high [logic_test::figure $figures sc_high] [expr {14 * $period}] 0.1e-9
            check_near logic_cosim_chop_high [logic_test::figure $figures chop_high] [expr {64 * $period}] 0.1e-9
            set widths [lsort -real [list [logic_test::figure $figures hp_width_a] [logic_test::figure $figures hp_width_b]]]
            check_near logic_cosim_hp_short [lindex $widths 0] [expr {6 * $period}] 0.1e-9
            check_near logic_cosim_hp_long [lindex $widths 1] [expr {7 * $period}] 0.1e-9
            check_near logic_cosim_gp_width [logic_test::figure $figures gp_width] [expr {10 * $period}] 0.1e-9
            check_near logic_cosim_hp_after_sc [logic_test::figure $figures sc_to_hp] $period 0.05e-9
            check_near logic_cosim_gp_after_hp [logic_test::figure $figures hp_to_gp] [expr {$period / 2}] 0.05e-9
            check_near logic_cosim_clock_to_q [logic_test::figure $figures clock_to_sc] 0.31e-9 0.05e-9
            check_near logic_cosim_rise [logic_test::figure $figures sc_rise] 47e-12 10e-12
            check_near logic_cosim_fall [logic_test::figure $figures sc_fall] 30e-12 10e-12
            check_near logic_cosim_high_level [logic_test::figure $figures sc_max] 1.8 0.01
        } message]} {
            check logic_cosim_figures 0 "($message)"
        }
    }
}
