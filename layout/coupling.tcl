# Coupling between two nets

lassign $argv netlist first second limit
puts "reading $netlist for the coupling of $first to $second"
set in [open $netlist]
set text [read $in]
close $in

# Join continuation lines
regsub -all {\n\+} $text " " text

# Sum the capacitors between the two nets, and note the smallest one written
set seen [dict create $first 0 $second 0]
set farads 0.0
set count 0
set smallest ""
foreach line [split $text \n] {
    set words [regexp -all -inline {\S+} $line]
    foreach word [lrange $words 1 end] {
        if {[dict exists $seen $word]} { dict set seen $word 1 }
    }
    if {![regexp -nocase {^c} [lindex $words 0]] || [llength $words] < 4} continue
    set value [lindex $words 3]
    if {![string is double -strict $value]} {
        error "coupling: cannot read the value of: $line"
    }
    if {$smallest eq "" || $value < $smallest} { set smallest $value }
    set nodes [lrange $words 1 2]
    if {[lsort $nodes] ne [lsort [list $first $second]]} continue
    set farads [expr {$farads + $value}]
    incr count
}

# Fail when either net or every capacitor is missing, so that a renamed net cannot pass
dict for {net found} $seen {
    if {!$found} { error "coupling: $net does not appear in $netlist" }
}
if {$smallest eq ""} { error "coupling: no capacitor in $netlist" }

# Print the total and hold it against the limit in fF
set femtofarads [expr {$farads * 1e15}]
puts [format "coupling %s to %s: %.3f fF from %d capacitors (limit %s fF, smallest capacitor written %.4f fF)" \
    $first $second $femtofarads $count $limit [expr {$smallest * 1e15}]]
if {$femtofarads > $limit} {
    puts "coupling: above the limit"
    exit 1
}
