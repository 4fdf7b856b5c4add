# Code and bank tie-offs for whole-circuit decks

namespace eval ties {}

# Subcircuit code_ties that ties each code and bank bit to high or low through 1 kohm
proc ties::subckt {code_hp code_gp bank} {
    foreach {name code width} [list code_hp $code_hp 16 code_gp $code_gp 16 bank $bank 5] {
        if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $width)} {
            error "ties: $name = $code does not fit in $width bits"
        }
    }
    set ports {}
    set lines {}
    foreach {prefix code width} [list hp $code_hp 16 gp $code_gp 16 bank $bank 5] {
        for {set bit 0} {$bit < $width} {incr bit} {
            lappend ports $prefix$bit
            lappend lines "r$prefix$bit $prefix$bit [expr {($code >> $bit) & 1 ? "high" : "low"}] 1k"
        }
    }
    set header ".subckt code_ties high low"
    set wrapped {}
    foreach port $ports {
        if {[string length "$header $port"] > 100} {
            lappend wrapped $header
            set header "+"
        }
        append header " $port"
    }
    lappend wrapped $header
    return [join [list "* tie-offs for codes $code_hp and $code_gp and bank $bank" {*}$wrapped {*}$lines ".ends code_ties"] \n]
}

# Node names of the code bits and the bank bits in the decks
proc ties::code_nodes {} {
    set nodes {}
    foreach prefix {code_hp code_gp} { for {set bit 0} {$bit < 16} {incr bit} { lappend nodes $prefix$bit } }
    return $nodes
}

proc ties::bank_nodes {} {
    return [lmap bit {0 1 2 3 4} { list bank$bit }]
}

# Instance line of code_ties on those nodes
proc ties::instance {high low} {
    return "xcodes $high $low [ties::code_nodes] [ties::bank_nodes] code_ties"
}
