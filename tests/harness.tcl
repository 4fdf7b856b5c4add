# Test harness

namespace eval harness {
    variable passed 0
    variable failed 0
    variable misses {}
}

# Record one check
proc check {name condition {detail ""}} {
    if {[uplevel 1 [list expr $condition]]} {
        incr ::harness::passed
        puts "  pass  $name"
    } else {
        incr ::harness::failed
        puts "  FAIL  $name $detail"
    }
}

# Expect a script to fail with a message matching a pattern
proc check_error {name script pattern} {
    if {[catch {uplevel 1 $script} message]} {
        check $name {[string match -nocase $pattern $message]} "(said: $message)"
    } else {
        check $name 0 "(no error)"
    }
}

# Compare within a tolerance
proc check_near {name value expected tolerance} {
    check $name {abs($value - $expected) <= $tolerance} "(got $value, expected $expected +- $tolerance)"
}

# Record a known miss that does not fail the run
proc listed_miss {name reason} {
    lappend ::harness::misses "$name: $reason"
    puts "  miss  $name ($reason)"
}
