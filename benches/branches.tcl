# Resistor branches against temperature

set root [pwd]
source [file join $root scripts openloop.tcl]
source [file join $root scripts tempco.tcl]
source [file join $root scripts trimfile.tcl]

set base [spice::bench_settings $root]

# Take another divider netlist when one is named, for attempts kept out of the product
if {[info exists env(F2V_NETLIST)] && $env(F2V_NETLIST) ne ""} {
    set netlist [file normalize $env(F2V_NETLIST)]
    if {![file exists $netlist]} { error "branches: $netlist is missing" }
    dict set base f2v $netlist
}
puts "divider netlist [expr {[dict exists $base f2v] ? [dict get $base f2v] : "spice/f2v.spice"}]"

# Measure the lock plane at each temperature and fit each branch
set temperatures {-40 27 85}
set planes [openloop::planes $base $temperatures {{32768 16384} {36864 16384} {32768 20480}}]
tempco::report $planes $temperatures

# Solve the trim at this corner, which also checks the code range
lassign [trimfile::solve [dict get $planes 27] [dict get $planes -40] [dict get $planes 85] 32e6] code_hp code_gp
puts "code_hp = $code_hp"
puts "code_gp = $code_gp"
