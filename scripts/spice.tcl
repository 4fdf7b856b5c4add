# ngspice runs for command benches

namespace eval spice {
    # Niceness of the ngspice runs: a bench whose many runs only fill the cores raises it, so that
    # the benches with long chains of runs go first when all run at once
    variable niceness 0
}

# Read a required environment variable
proc spice::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "spice: $name is not set; run this bench through signoff"
    }
    return $::env($name)
}

# Give the logic's compiled file a lower-case local name, because ngspice lowers the case of sim_args
proc spice::logic_model {dir root} {
    set source [file join $root benches logic_rtl.spice]
    if {![file exists $source]} { error "spice: $source is missing" }
    set text [read [set channel [open $source]]][close $channel]
    foreach path [regexp -all -inline {\$ROOT/[^"\s\]]+} $text] {
        set target [string map [list {$ROOT} $root] $path]
        if {![file exists $target]} { error "spice: $target is missing; run make rtl" }
        set link [file join $dir [string tolower [file tail $target]]]
        file delete $link
        file link -symbolic $link $target
        set text [string map [list $path ./[file tail $link]] $text]
    }
    set local [file join $dir logic_rtl.spice]
    set channel [open $local w]; puts $channel $text; close $channel
    return $local
}

# Settings that every open-loop and closed-loop bench starts from: the project's root, the run's
# folder and supply, signoff's header and netlist, and the logic's local model, with more pairs after
proc spice::bench_settings {root args} {
    set dir [spice::env SIGNOFF_DIR]
    return [dict merge [dict create root $root dir $dir vdd [spice::env SIGNOFF_VDD] \
        header [spice::env SIGNOFF_HEADER] netlist [spice::env SIGNOFF_NETLIST] \
        logic [spice::logic_model $dir $root]] [dict create {*}$args]]
}

# Run one deck in its folder and return the log, failing on any simulator error
proc spice::run {deck} {
    return [lindex [spice::run_all [list $deck]] 0]
}

# Run several decks at once, one ngspice each, and return their logs in order
proc spice::run_all {decks} {
    variable niceness
    if {![string is integer -strict $niceness] || $niceness < 0 || $niceness > 19} {
        error "spice: niceness $niceness lies outside 0 to 19"
    }
    set jobs {}
    foreach deck $decks {
        set dir [file dirname $deck]
        set log [file rootname $deck].log
        file delete $log $log.status
        lappend jobs "(cd '$dir' && nice -n $niceness ngspice -b '[file tail $deck]' > '[file tail $log]' 2>&1; echo \$? > '[file tail $log].status') &"
    }
    set status [catch {exec sh -c "[join $jobs { }] wait"} message]
    set logs {}
    foreach deck $decks {
        lappend logs [spice::check_log $deck]

        # Keep ngspice's own exit code, which the shell's wait does not pass on
        set code [file rootname $deck].log.status
        if {![file exists $code]} { error "spice: ngspice left no exit code for $deck" }
        set value [string trim [read [set channel [open $code]]][close $channel]]
        if {$value ne "0"} { error "spice: ngspice exited with $value on $deck" }
    }
    if {$status} { error "spice: ngspice stopped: $message" }
    return $logs
}

# Read a run's log, failing on the lines that void the run
# ngspice goes on after an ignored instance line and exits 0, so the log is the only sign of it.
proc spice::check_log {deck} {
    set log [file rootname $deck].log
    if {![file exists $log]} { error "spice: ngspice left no log for $deck" }
    set text [read [set channel [open $log]]][close $channel]
    set faults {}
    set stale ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^(error|fatal)\y(?!\s*=)|simulation\(s\) aborted|timestep too small|no such command|unable to open|is not a valid .*line|undefined parameter|too (few|many) parameters for subcircuit|interrupted due to error} $line]} {
            lappend faults $line
        }

        # A failed measure keeps its old value, so any later print of it would be stale
        if {$stale eq "" && [regexp -nocase {^\.?meas(ure)?\s.*failed!?$} $line]} {
            set stale $line
        }
    }
    if {[llength $faults]} {
        error "spice: $deck failed: [join [lrange $faults 0 3] { / }]"
    }
    if {$stale ne ""} { error "spice: a measure failed in $deck: $stale" }
    if {![regexp {Total analysis time|Simulation executed} $text] && ![regexp -nocase {transient analysis|doing analysis} $text]} {
        error "spice: $deck ran no analysis"
    }
    return $text
}
