# Yosys JSON netlist to a SPICE subcircuit of kit cells

package require json

lassign $argv json_file cell_spice output_file
if {$output_file eq ""} {
    puts stderr "usage: tclsh rtl/write_spice.tcl NETLIST.json CELLS.spice OUTPUT.spice"
    exit 1
}

set top nosto_logic
set subckt logic_cells
set supplies {VPWR vdd VPB vdd VGND vss VNB vss}
set ports {clk32 rst_n code_hp code_gp clk_sc clk_chop pwm_hp pwm_gp}

# Read the pin order of every kit cell
set pin_order [dict create]
set handle [open $cell_spice]
while {[gets $handle line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
        dict set pin_order $name [string trim $pins]
    }
}
close $handle

# Read the netlist
set handle [open $json_file]
set netlist [json::json2dict [read $handle]]
close $handle
set module [dict get $netlist modules $top]

# Name the port bits first, then the remaining nets
set net_name [dict create]
set port_nodes {}
foreach port $ports {
    set bits [dict get $module ports $port bits]
    set width [llength $bits]
    for {set i 0} {$i < $width} {incr i} {
        set node [expr {$width > 1 ? "$port$i" : $port}]
        set bit [lindex $bits $i]
        if {[dict exists $net_name $bit]} {
            error "ports [dict get $net_name $bit] and $node share one net"
        }
        dict set net_name $bit $node
        lappend port_nodes $node
    }
}
foreach {name net} [dict get $module netnames] {
    if {[dict get $net hide_name]} continue
    set bits [dict get $net bits]
    set width [llength $bits]
    for {set i 0} {$i < $width} {incr i} {
        set bit [lindex $bits $i]
        if {$bit in {0 1 x z}} continue
        if {![dict exists $net_name $bit]} {
            set node [regsub -all {[^A-Za-z0-9_]} $name _]
            if {$width > 1} { append node _$i }
            dict set net_name $bit $node
        }
    }
}

proc node_of {bit} {
    global net_name
    if {$bit in {0 1 x z}} {
        error "constant $bit left on a cell pin, tie cells expected"
    }
    if {![dict exists $net_name $bit]} {
        dict set net_name $bit net$bit
    }
    return [dict get $net_name $bit]
}

# Write one instance for every cell
set lines {}
set count 0
set open_count 0
foreach {name cell} [dict get $module cells] {
    set type [dict get $cell type]
    if {![dict exists $pin_order $type]} {
        error "cell $type is not in $cell_spice"
    }
    set nodes {}
    foreach pin [dict get $pin_order $type] {
        if {[dict exists $supplies $pin]} {
            lappend nodes [dict get $supplies $pin]
        } elseif {[dict exists $cell connections $pin]} {
            lappend nodes [node_of [lindex [dict get $cell connections $pin] 0]]
        } elseif {[dict exists $netlist modules $type ports $pin direction]
                  && [dict get $netlist modules $type ports $pin direction] eq "output"} {
            lappend nodes open[incr open_count]
        } else {
            error "pin $pin of $type ($name) is not connected"
        }
    }
    incr count
    lappend lines "x$count $nodes $type"
}

# Wrap lines at a readable width
proc wrapped {words} {
    set out {}
    set line ""
    foreach word $words {
        if {$line ne "" && [string length "$line $word"] > 78} {
            lappend out $line
            set line "+ $word"
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend out $line
    return [join $out \n]
}

set handle [open $output_file w]
puts $handle "* nosto_logic on sky130_fd_sc_hd cells, $count instances"
puts $handle [wrapped [list .subckt $subckt vdd vss {*}$port_nodes]]
foreach line $lines {
    puts $handle [wrapped $line]
}
puts $handle ".ends $subckt"
close $handle
puts "wrote $output_file with $count cells"
