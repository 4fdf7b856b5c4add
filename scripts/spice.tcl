# ngspice runs for command benches

namespace eval spice {}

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

# Run one deck in its folder and return the log, failing on any simulator error
proc spice::run {deck} {
    set dir [file dirname $deck]
    set log [file rootname $deck].log
    set status [catch {exec sh -c "cd '$dir' && ngspice -b '[file tail $deck]' > '[file tail $log]' 2>&1"} message]
    if {![file exists $log]} { error "spice: ngspice left no log for $deck ($message)" }
    set text [read [set channel [open $log]]][close $channel]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|no such command|unable to open} $line]} {
            error "spice: $deck failed: [string trim $line]"
        }
    }
    if {$status} { error "spice: ngspice stopped on $deck: $message" }
    return $text
}
