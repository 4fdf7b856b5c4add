# nosto_logic reset test in Icarus

set root [file dirname [file dirname [file normalize [info script]]]]

# Take the design from the command line when given, else the product RTL
set design [file join $root rtl nosto_logic.sv]
if {$argc > 0} {
    set design [file normalize [lindex $argv 0]]
}
set bench [file join $root rtl tb nosto_logic_reset_tb.sv]

if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build work logic reset]
}
file mkdir $work

# Find the simulator
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "logic_reset: $tool is not installed"
        exit 1
    }
}

# Compile
puts "compiling [file tail $design]"
set image [file join $work nosto_logic_reset.vvp]
if {[catch {exec iverilog -g2012 -s nosto_logic_reset_tb -o $image $design $bench 2>@1} message]} {
    puts stderr "logic_reset: iverilog failed\n$message"
    exit 1
}

# Simulate and pass on the figure
puts "simulating reset"
if {[catch {exec vvp -n $image 2>@1} log]} {
    puts stderr "logic_reset: vvp failed\n$log"
    exit 1
}
puts $log
if {![regexp -line {^unknown_outputs = (\d+)$} $log -> unknown]} {
    puts stderr "logic_reset: the testbench printed no unknown_outputs"
    exit 1
}
