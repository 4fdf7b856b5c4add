# Trim file tests

source [file join $root scripts trimfile.tcl]

set cases [file join $root tests cases]
set trim [trimfile::read [file join $cases trim_good.txt]]
check "trim file gives both codes and the bank" {[dict get $trim code_hp] == 46275 && [dict get $trim code_gp] == 34328 && [dict get $trim bank] == 13}
check_error "trim file without a code fails" {trimfile::read [file join $cases trim_missing.txt]} "*no code_gp*"
check_error "trim file with a code out of range fails" {trimfile::read [file join $cases trim_range.txt]} "*outside 8192 to 57344*"
check_error "trim file with a garbled line fails" {trimfile::read [file join $cases trim_garbled.txt]} "*not KEY = DECIMAL*"
check_error "a missing trim file fails" {trimfile::read [file join $cases trim_absent.txt]} "*is missing*"
check "the committed production trim reads" {[dict size [trimfile::read [file join $root trim production.txt]]] == 3}
