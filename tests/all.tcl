# Project tests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here harness.tcl]
cd $root

# Run every test file
foreach file [lsort [glob -nocomplain -directory $here test_*.tcl]] {
    puts "[file tail $file]"
    if {[catch {source $file} message]} {
        incr ::harness::failed
        puts "  FAIL  [file tail $file] stopped: $message"
    }
}

# Report listed misses
if {[llength $::harness::misses]} {
    puts "listed misses, not counted as failures:"
    foreach miss $::harness::misses { puts "  $miss" }
}
puts "$::harness::passed passed, $::harness::failed failed"
exit [expr {$::harness::failed > 0}]
