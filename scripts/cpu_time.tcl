# CPU time of each bench in a signoff run

# Sum ngspice's analysis time over every log of each run folder
proc cpu_seconds {folder} {
    set total 0.0
    set found 0
    foreach log [glob -nocomplain -directory $folder *.log] {
        set channel [open $log]
        set text [read $channel]
        close $channel
        foreach {_ seconds} [regexp -all -inline {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text] {
            set total [expr {$total + $seconds}]
            incr found
        }
    }
    if {!$found} { error "cpu_time: no ngspice time line in $folder" }
    return $total
}

set root [lindex $argv 0]
if {$root eq "" || ![file isdirectory [file join $root spec]]} {
    puts stderr "usage: tclsh scripts/cpu_time.tcl build/signoff/NAME"
    exit 1
}
puts [format "%-16s %-40s %10s" bench run "CPU s"]
foreach bench [lsort [glob -nocomplain -type d -directory [file join $root spec] *]] {
    foreach run [lsort [glob -nocomplain -type d -directory $bench *]] {
        if {[catch {cpu_seconds $run} seconds]} {
            puts [format "%-16s %-40s %10s" [file tail $bench] [file tail $run] "no record"]
        } else {
            puts [format "%-16s %-40s %10.1f" [file tail $bench] [file tail $run] $seconds]
        }
    }
}
