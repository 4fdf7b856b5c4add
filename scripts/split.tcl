# Lock shift across supply split by cause

source [file join [file dirname [info script]] measure.tcl]

namespace eval split {
    # pulse widths, in sixteenths, of the two runs that separate each branch's charge per
    # sixteenth from its charge per pulse
    variable short 4
    variable long 12
}

# Charges per SC cycle from the held-vf runs of one supply
# The charges are those of whole windows of the given SC cycles, positive into vf: the packet alone
# (sc), each branch alone at the short and the long width, and everything at the trim's widths.
proc split::parts {charges cycles n_hp n_gp} {
    variable short
    variable long
    set names {sc hp_short hp_long gp_short gp_long all}
    foreach name $names {
        if {![dict exists $charges $name]} { error "split: the charge $name is missing" }
    }
    measure::numbers "held-vf charges" [lmap name $names {dict get $charges $name}] 6
    measure::numbers "cycles and widths" [list $cycles $n_hp $n_gp] 3
    if {$cycles <= 0} { error "split: a window needs at least one SC cycle, not $cycles" }
    dict with charges {}

    set packet [expr {$sc / $cycles}]
    set hp_step [expr {($hp_long - $hp_short) / double($cycles * ($long - $short))}]
    set hp_edge [expr {$hp_short / $cycles - $short * $hp_step}]
    set gp_step [expr {($gp_long - $gp_short) / double($cycles * ($long - $short))}]
    set gp_edge [expr {$gp_short / $cycles - $short * $gp_step}]
    set interaction [expr {$all / $cycles - ($packet + $n_hp * $hp_step + $hp_edge + $n_gp * $gp_step + $gp_edge)}]
    return [dict create packet $packet hp_step $hp_step hp_edge $hp_edge gp_step $gp_step gp_edge $gp_edge \
        interaction $interaction]
}

# Lock of the trim's widths from one supply's parts, scaled from the runs' clock
# Over a cycle the resistors' charge grows with the period and the packet's and the edges' do not.
proc split::lock {parts n_hp n_gp clock} {
    dict with parts {}
    set steps [expr {$n_hp * $hp_step + $n_gp * $gp_step}]
    set fixed [expr {$packet + $hp_edge + $gp_edge + $interaction}]
    if {$steps >= 0 || $fixed <= 0} {
        error "split: the branches sink no net charge or the packet brings none, so there is no lock"
    }
    return [expr {$clock * -$steps / $fixed}]
}

# Move of the lock from the low to the high supply, in ppm, and each cause's share of it
# Every charge over its supply stays the same in a ratiometric divider, so each cause is the change
# of its charge over supply, weighted by its share of the resistors' or of the fixed charge.
proc split::causes {low high vlow vhigh n_hp n_gp clock} {
    measure::numbers "supplies" [list $vlow $vhigh] 2
    if {$vlow <= 0 || $vhigh <= $vlow} { error "split: the supplies must be positive and rising, not $vlow and $vhigh" }
    set names {packet hp_step hp_edge gp_step gp_edge interaction}
    foreach name $names {
        set change($name) [expr {[dict get $high $name] / $vhigh - [dict get $low $name] / $vlow}]
        set mean($name) [expr {([dict get $high $name] / $vhigh + [dict get $low $name] / $vlow) / 2}]
    }
    set steps [expr {$n_hp * $mean(hp_step) + $n_gp * $mean(gp_step)}]
    set fixed [expr {$mean(packet) + $mean(hp_edge) + $mean(gp_edge) + $mean(interaction)}]
    set result [dict create \
        hp_ron_ppm [expr {$n_hp * $change(hp_step) / $steps * 1e6}] \
        gp_ron_ppm [expr {$n_gp * $change(gp_step) / $steps * 1e6}] \
        hp_edge_ppm [expr {-$change(hp_edge) / $fixed * 1e6}] \
        gp_edge_ppm [expr {-$change(gp_edge) / $fixed * 1e6}] \
        packet_ppm [expr {-$change(packet) / $fixed * 1e6}] \
        interaction_ppm [expr {-$change(interaction) / $fixed * 1e6}]]
    set sum 0.0
    dict for {name value} $result { set sum [expr {$sum + $value}] }
    set f_low [split::lock $low $n_hp $n_gp $clock]
    set f_high [split::lock $high $n_hp $n_gp $clock]
    dict set result sum_ppm $sum
    dict set result shift_ppm [expr {($f_high - $f_low) / (($f_high + $f_low) / 2) * 1e6}]
    dict set result f_low $f_low
    dict set result f_high $f_high
    return $result
}
