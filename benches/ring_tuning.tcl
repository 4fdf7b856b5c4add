# Ring tuning range and K_vco

source [file join [file dirname [info script]] .. scripts ring_search.tcl]
set load [file normalize [file join [file dirname [info script]] loads ota_bias_input.spice]]

set target 32e6
set periods 10
set settle 0.6e-6

# Read the signoff environment
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "ring_tuning: $name is not set"
        exit 1
    }
}
set vdd $env(SIGNOFF_VDD)
set work [file normalize $env(SIGNOFF_DIR)]
file mkdir $work
cd $work
set runs 0

# Write and run one deck with a ring per (code, vctl) pair
proc simulate {tag pairs stop} {
    global env work periods settle runs load
    set deck [file join $work $tag.sp]
    set lines [list "* ring tuning, $tag" \
        ".include \"$env(SIGNOFF_HEADER)\"" \
        ".include \"$env(SIGNOFF_NETLIST)\"" \
        ".include \"$load\""]
    set saves {}
    set control {}
    set index 0
    foreach {code vctl} $pairs {
        incr index
        set bits {}
        for {set bit 0} {$bit < 5} {incr bit} {
            lappend bits [expr {($code >> $bit) & 1 ? "vdd$index" : "0"}]
        }

        # Ramp the supply so that the ring starts by itself
        # Each ring has its own bias block, with the OTA's bias input on the second output.
        lappend lines "vsupply$index vdd$index 0 pwl(0 0 100n {vdd})" \
            "vcontrol$index control$index 0 $vctl" \
            "rcontrol$index control$index vctl$index 10k" \
            "ibias$index vdd$index ibias$index 1u" \
            "xbias$index vdd$index 0 ibias$index ib_ring$index ib_ota$index bias" \
            "xload$index vdd$index ib_ota$index ota_bias_input" \
            "xring$index vdd$index 0 vctl$index [join $bits] ib_ring$index out$index ring" \
            "cload$index out$index 0 60f"
        lappend saves "v(out$index)" "i(vsupply$index)"

        # Time whole periods after start-up and check that they have settled
        set half [expr {$periods / 2}]
        lappend control \
            "meas tran first$index when v(out$index)=\$&half_supply rise=1 td=$settle" \
            "meas tran middle$index when v(out$index)=\$&half_supply rise=[expr {$half + 1}] td=$settle" \
            "meas tran last$index when v(out$index)=\$&half_supply rise=[expr {$periods + 1}] td=$settle" \
            "meas tran current$index avg i(vsupply$index) from=\$&first$index to=\$&last$index" \
            "let frequency$index = $periods / (last$index - first$index)" \
            "let drift$index = abs((middle$index - first$index) - (last$index - middle$index)) / (last$index - first$index)" \
            "let idd$index = -current$index" \
            "print frequency$index drift$index idd$index"
    }
    lappend lines ".save [join $saves]" ".control" "let half_supply = [expr {$::vdd / 2.0}]" \
        "tran 0.1n $stop" {*}$control "rusage time" ".endc" ".end"
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle

    incr runs
    puts "ring_tuning: run $runs ($tag), [expr {$index}] ring(s)"
    set log [file join $work $tag.log]
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        puts stderr "ring_tuning: ngspice failed on $tag ($message)"
        exit 1
    }
    set handle [open $log]
    set text [read $handle]
    close $handle

    # Collect the figures of each ring
    set names {}
    for {set i 1} {$i <= $index} {incr i} { lappend names frequency$i drift$i idd$i }
    if {[catch {ring_search::parse_figures $text $names} figures]} {
        puts stderr "ring_tuning: $tag: $figures (see $log)"
        exit 1
    }
    set result {}
    for {set i 1} {$i <= $index} {incr i} {
        if {[dict get $figures drift$i] > 0.01} {
            puts stderr "ring_tuning: $tag ring $i has not settled (period drift [dict get $figures drift$i])"
            exit 1
        }
        lappend result [list [dict get $figures frequency$i] [dict get $figures idd$i]]
    }
    return $result
}

# Search the bank at mid-supply
set middle [expr {$vdd / 2.0}]
set table {}
set codes {8 24}
set bank_code ""
for {set round 0} {$round < 4 && $bank_code eq ""} {incr round} {
    set pairs {}
    foreach code $codes { lappend pairs $code $middle }
    set stop [expr {$settle + 1.4e-6}]
    foreach code $codes result [simulate bank$round $pairs $stop] {
        lappend table $code [lindex $result 0]
        puts [format "ring_tuning: bank %2d gives %.3f MHz" $code [expr {[lindex $result 0] / 1e6}]]
    }
    set bank_code [ring_search::bracketed $table $target]
    if {$bank_code ne ""} break

    # Try the predicted code and its neighbours next
    set guess [ring_search::predict $table $target]
    set known [dict keys [dict create {*}$table]]
    set codes {}
    foreach code [list [expr {$guess - 1}] $guess [expr {$guess + 1}]] {
        if {$code >= 0 && $code <= 31 && $code ni $known} { lappend codes $code }
    }
    if {![llength $codes]} break
}
if {$bank_code eq ""} {
    puts stderr "ring_tuning: no bank code brackets 32 MHz after $runs runs ($table)"
    exit 1
}
set f_mid [dict get [dict create {*}$table] $bank_code]

# Sweep vctl with the chosen code
set low 0.2
set high [expr {$vdd - 0.2}]
set voltages [list $low [expr {$middle - 0.1}] $middle [expr {$middle + 0.1}] $high]
set pairs {}
foreach voltage $voltages { lappend pairs $bank_code $voltage }
set results [simulate sweep $pairs [expr {$settle + 2.2e-6}]]
set frequencies {}
set currents {}
foreach voltage $voltages result $results {
    lassign $result frequency current
    lappend frequencies $voltage $frequency
    lappend currents $voltage $current
    puts [format "ring_tuning: vctl %.3f V gives %.3f MHz at %.2f uA" $voltage [expr {$frequency / 1e6}] [expr {$current * 1e6}]]
}

# Derive the figures
if {[catch {
    lassign [ring_search::tuning $target [lindex $results 0 0] [lindex $results end 0]] below above
    lassign [ring_search::crossing $frequencies $target] vctl_lock slope
    set idd [ring_search::interpolate $currents $vctl_lock]
} message]} {
    puts stderr "ring_tuning: $message"
    exit 1
}

puts [format "below_pct = %.3f" $below]
puts [format "above_pct = %.3f" $above]
puts [format "kvco_mhz_per_v = %.3f" [expr {$slope / 1e6}]]
puts [format "vctl_lock = %.4f" $vctl_lock]
puts [format "bank_code = %d" $bank_code]
puts [format "f_mid_mhz = %.4f" [expr {$f_mid / 1e6}]]
puts [format "idd_ua = %.3f" [expr {$idd * 1e6}]]
puts "ngspice_runs = $runs"
