# nosto_logic self-checking bench around the real-number model, in Icarus
#
# The model takes the typical block figures of tests/cases/model_typical.txt, so that the bench
# needs no transistor run; the RTL is the product's.

set root [pwd]
set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build work logic bench]}]
file mkdir $dir
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} { puts stderr "logic_bench: $tool is not installed"; exit 1 }
}
set image [file join $dir logic_bench.vvp]
if {[catch {exec iverilog -g2012 -I [file join $root model tb] -s logic_bench_tb -o $image \
        [file join $root rtl nosto_logic.sv] [file join $root model nosto_model.sv] \
        [file join $root model tb logic_bench_tb.sv] 2>@1} message]} {
    puts stderr "logic_bench: iverilog failed\n$message"
    exit 1
}
if {[catch {exec vvp -n $image +params=[file join $root tests cases model_typical.txt] 2>@1} log]} {
    puts stderr "logic_bench: vvp failed\n$log"
    exit 1
}
puts $log
if {![regexp -line {^failures = (\d+)$} $log -> failures] || ![regexp {\$finish called} $log]} {
    puts stderr "logic_bench: the testbench did not finish with a count of failures"
    exit 1
}
