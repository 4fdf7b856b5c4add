# Tie-off tests

source [file join $root scripts ties.tcl]

# Read back the level of each bit
proc tied_value {text prefix width} {
    set value 0
    for {set bit 0} {$bit < $width} {incr bit} {
        if {![regexp -line "^r$prefix$bit $prefix$bit (high|low) 1k$" $text -> level]} {
            error "bit $prefix$bit is not tied"
        }
        if {$level eq "high"} { incr value [expr {1 << $bit}] }
    }
    return $value
}
set text [ties::subckt 46275 34328 13]
check "ties carry code_hp" {[tied_value $text hp 16] == 46275}
check "ties carry code_gp" {[tied_value $text gp 16] == 34328}
check "ties carry the bank" {[tied_value $text bank 5] == 13}
set swapped [ties::subckt 34328 46275 13]
check "ties keep the two codes apart" {[tied_value $swapped hp 16] == 34328 && [tied_value $swapped gp 16] == 46275}
set header [join [lmap line [split $text \n] { if {[regexp {^(\.subckt|\+)} $line]} { set line } else continue }]]
check "ties name both rails and 37 bits" {[llength $header] - 2 - [regexp -all {\+} $header] == 39}
check_error "ties refuse a code of 17 bits" {ties::subckt 65536 34328 13} "*does not fit*"
check_error "ties refuse a garbled bank" {ties::subckt 46275 34328 1x} "*does not fit*"
check "instance names every bit" {[llength [ties::instance high 0]] == 37 + 4}
check "code nodes run from code_hp0 to code_gp15" {[lindex [ties::code_nodes] 0] eq "code_hp0" && [lindex [ties::code_nodes] end] eq "code_gp15" && [llength [ties::code_nodes]] == 32}
check "bank nodes run from bank0 to bank4" {[ties::bank_nodes] eq {bank0 bank1 bank2 bank3 bank4}}
