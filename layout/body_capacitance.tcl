# Body capacitance of res_generic_po

# Magic's extraction gives a resistor body no capacitance, and the PDK's
# res_generic_po model has none either, unlike res_high_po. Add each body's
# capacitance to the substrate, half at either end, from the PDK's poly
# coefficients: 0.106 fF/um2 of area and 0.054 fF/um of edge.
set area_ff 0.106
set edge_ff 0.054

lassign $argv source target substrate
puts "adding res_generic_po body capacitance to $source"
set in [open $source]
set lines [split [read $in] \n]
close $in

set added {}
set count 0
foreach line $lines {
    if {![regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__res_generic_po\s+(.*)$} $line -> a b params]} continue
    if {![regexp -nocase {\yw=([0-9.e+-]+)} $params -> w] || ![regexp -nocase {\yl=([0-9.e+-]+)} $params -> l]} {
        error "body_capacitance: no w or l in: $line"
    }
    set farads [expr {($area_ff * $w * $l + $edge_ff * 2 * ($w + $l)) * 1e-15}]
    foreach node [list $a $b] end {a b} {
        if {$node eq $substrate} continue
        lappend added [format "Cbody%d%s %s %s %.6g" $count $end $node $substrate [expr {$farads / 2}]]
    }
    incr count
}
if {$count == 0} { error "body_capacitance: no res_generic_po in $source" }

set out [open $target w]
set done 0
foreach line $lines {
    if {!$done && [regexp -nocase {^\.ends} $line]} {
        puts $out [join $added \n]
        set done 1
    }
    puts $out $line
}
close $out
if {!$done} { error "body_capacitance: no .ends in $source" }
puts "added the bodies of $count res_generic_po segments to $target"
