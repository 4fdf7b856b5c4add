# Trim file tests

source [file join $root scripts trimfile.tcl]

set cases [file join $root tests cases]
set trim [trimfile::read [file join $cases trim_good.txt]]
check "trim file gives both codes and the bank" {[dict get $trim code_hp] == 46275 && [dict get $trim code_gp] == 34328 && [dict get $trim bank] == 13}
check_error "trim file without a code fails" {trimfile::read [file join $cases trim_missing.txt]} "*no code_gp*"
check_error "trim file with a code out of range fails" {trimfile::read [file join $cases trim_range.txt]} "*outside 8192 to 57344*"
check_error "trim file with a garbled line fails" {trimfile::read [file join $cases trim_garbled.txt]} "*not KEY = DECIMAL*"
check_error "a missing trim file fails" {trimfile::read [file join $cases trim_absent.txt]} "*is missing*"
check "the committed production trim reads" {[llength [dict keys [trimfile::read [file join $root trim production.txt]]]] == 4}

# Trim solver
# Planes of f = b code_hp - c code_gp with a bow: the cold and hot planes differ in their slopes.
set warm {0.0 1000.0 -1200.0}
set cold {0.0 1030.0 -1300.0}
set hot {0.0 975.0 -1130.0}
lassign [trimfile::solve $warm $cold $hot 16e6] code_hp code_gp
check "trim solver meets the target at 27 C" {abs(1000.0 * $code_hp - 1200.0 * $code_gp - 16e6) < 1200}
check "trim solver equalises -40 and 85 C" {abs((1030.0 - 975.0) * $code_hp - (1300.0 - 1130.0) * $code_gp) < 1300}
check_near "trim solver gives the known code_hp" $code_hp 26154 1
check_near "trim solver gives the known code_gp" $code_gp 8462 1
lassign [trimfile::solve $warm $hot $cold 16e6] swapped_hp swapped_gp
check "trim solver does not depend on the order of the ends" {$swapped_hp == $code_hp && $swapped_gp == $code_gp}
check_error "trim solver refuses a code below 8192" {trimfile::solve $warm $cold $hot 8e6} "*code_gp = * outside 8192 to 57344*"
check_error "trim solver refuses a code above 57344" {trimfile::solve {0.0 400.0 -100.0} {0.0 410.0 -90.0} {0.0 390.0 -110.0} 30e6} "*outside 8192 to 57344*"
check_error "trim solver refuses a garbled plane" {trimfile::solve {0.0 x -1.0} $cold $hot 16e6} "*not a number*"
check_error "trim solver refuses parallel planes" {trimfile::solve $warm $warm $warm 16e6} "*undetermined*"
