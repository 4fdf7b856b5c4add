# Production trim file

namespace eval trimfile {}

# Read the trim codes, failing on anything missing or out of range
proc trimfile::read {path} {
    if {![file exists $path]} { error "trim: $path is missing; run make trim" }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    set result {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\w+)\s*=\s*([0-9]+)$} $line -> key value]} {
            error "trim: $path has a line that is not KEY = DECIMAL: $line"
        }
        dict set result $key [scan $value %d]
    }
    foreach {key low high} {code_hp 8192 57344 code_gp 8192 57344 bank 0 31} {
        if {![dict exists $result $key]} { error "trim: $path has no $key" }
        set value [dict get $result $key]
        if {$value < $low || $value > $high} { error "trim: $key = $value lies outside $low to $high" }
    }
    return $result
}
