# The documents' plots, from the run folders of a signoff run of signoff/nosto.toml
#
#   tclsh scripts/plots.tcl RUN OUT
#
# RUN is the run's spec folder (build/signoff/nosto/spec after signoff run); OUT is the folder for
# the PNGs. Each plot's data is a file that a bench wrote into its run folder.

source [file join [file dirname [info script]] plot.tcl]

lassign $argv run out
if {$run eq "" || $out eq ""} { puts stderr "usage: tclsh scripts/plots.tcl RUN OUT"; exit 2 }
set corners {tt_1v80_27 ss_1v62_m40 ff_1v98_85}

# Numbers of a data file, comment lines left out
proc rows {path} {
    if {![file exists $path]} { error "plots: $path is missing" }
    set result {}
    foreach line [split [read [set channel [open $path]]][close $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend result $line
    }
    if {![llength $result]} { error "plots: $path holds no data" }
    return $result
}

proc folder {run bench corner} {
    set matches [glob -nocomplain -type d -directory [file join $run $bench] "${corner}*"]
    if {![llength $matches]} { error "plots: no run of $bench at $corner under $run" }
    return [lindex [lsort $matches] 0]
}

# Frequency against temperature after each corner's own trim, in ppm of 32 MHz
set series {}
foreach corner $corners {
    set points {}
    foreach row [rows [file join [folder $run model_loop $corner] sweep.txt]] {
        lassign $row temperature frequency
        lappend points $temperature [expr {($frequency / 32e6 - 1) * 1e6}]
    }
    lappend series [list $corner $points]
}
plot::lines [file join $out model_temperature.png] "Frequency after the two-point trim, model" \
    "temperature (C)" "error from 32 MHz (ppm)" $series

# Settling from 1% either side with the trim's codes at each corner, in ppm of the run's lock
set series {}
foreach corner $corners {
    set dir [folder $run model_loop $corner]
    set both {}
    foreach side {above below} {
        set points {}
        foreach row [rows [file join $dir settling_trim_$side.txt]] {
            lassign $row time frequency
            lappend points [expr {$time / 1e3}] $frequency
        }
        lappend both $side $points
    }
    # lock: the mean of both runs' windows from 5 ms on
    set sum 0.0; set count 0
    foreach {side points} $both {
        foreach {time frequency} $points { if {$time >= 5.0} { set sum [expr {$sum + $frequency}]; incr count } }
    }
    set lock [expr {$sum / $count}]
    foreach {side points} $both {
        set scaled {}
        foreach {time frequency} $points { lappend scaled $time [expr {($frequency / $lock - 1) * 1e6}] }
        lappend series [list "$corner from $side" $scaled]
    }
}
plot::lines [file join $out model_settling.png] "Settling from 1% either side, 32 us windows, model" \
    "time (ms)" "error from lock (ppm)" $series

# Ring frequency against vctl at each corner's own temperature, the model's table: at tt, 27 C
# lies on the quadratic through the ring runs at -40, 25 and 85 C
set series {}
foreach corner $corners {
    set dir [folder $run model_loop $corner]
    set own [string map {m -} [lindex [split $corner _] end]]
    set points {}
    foreach row [rows [file join $dir ring.txt]] {
        lassign $row temperature vctl frequency
        if {$temperature == $own} { lappend points $vctl [expr {$frequency / 1e6}] }
    }
    lappend series [list "$corner, $own C" $points]
}
plot::lines [file join $out ring_tuning.png] "Ring against vctl at the trim's bank, schematic (tt 27 C interpolated)" \
    "vctl (V)" "frequency (MHz)" $series

# The integrator's loop gain and phase at each corner, from the integrator's AC bench
foreach {what column label} {gain 1 "loop gain (dB)" phase 3 "loop phase (degrees)"} {
    set series {}
    foreach corner $corners {
        set points {}
        set previous ""
        foreach row [rows [file join [folder $run integrator_ac $corner] loop.txt]] {
            set values [regexp -all -inline {\S+} $row]
            set frequency [lindex $values 0]
            if {$frequency <= 0} continue
            set value [lindex $values $column]
            if {$what eq "phase"} {
                # unwrap: ngspice gives the phase within one turn
                set value [expr {$value * 180 / acos(-1)}]
                if {$previous ne ""} {
                    while {$value - $previous > 180} { set value [expr {$value - 360}] }
                    while {$previous - $value > 180} { set value [expr {$value + 360}] }
                }
                set previous $value
            }
            lappend points [expr {log10($frequency)}] $value
        }
        # the whole turn that puts the phase at 1 kHz, inside the loop's band, within half a turn
        if {$what eq "phase"} {
            set turn 0
            foreach {x y} $points { if {$x >= 3.0} { set turn [expr {round($y / 360.0)}]; break } }
            set points [lmap {x y} $points { list $x [expr {$y - 360 * $turn}] }]
            set points [concat {*}$points]
        }
        lappend series [list $corner $points]
    }
    plot::lines [file join $out integrator_loop_$what.png] "Integrator loop $what, extracted" \
        "log10 of frequency (Hz)" $label $series
}
puts "plots written to $out"
