# Logic through the kit's stock OpenROAD flow

set root [pwd]
foreach name {SIGNOFF_DIR PDK_ROOT FLOW_HOME} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "logic_flow: $name is not set"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)
set work [file join $dir flow]
set config [file join $root rtl flow config.mk]
set constraints [file join $root rtl flow constraint.sdc]

# Run the flow from synthesis to the final layout
# Run on one thread, because the flow shares the cores with the simulations in CI
puts "OpenROAD flow on rtl/nosto_logic.sv"
file delete -force $work
file mkdir $work
if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=$config NOSTO_ROOT=$root WORK_HOME=$work NUM_CORES=1 \
        > [file join $dir flow.log] 2>@1} message]} {
    puts stderr "logic_flow: the flow failed ($message); see [file join $dir flow.log]"
    exit 1
}
set results [file join $work results sky130hd nosto_logic base]
set logs [file join $work logs sky130hd nosto_logic base]

# Count routing violations after detailed routing
set channel [open [file join $logs 5_2_route.json]]
set metrics [read $channel]
close $channel
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*([0-9]+)} $metrics -> violations]} {
    puts stderr "logic_flow: 5_2_route.json gives no detailedroute__route__drc_errors"
    exit 1
}
puts "route_violations = $violations"

# Time the routed block at each corner alone, with its extracted parasitics
# The corners' Liberty files are the ones the flow repaired against.
set channel [open $config]
set text [read $channel]
close $channel
set worst [dict create setup {} hold {}]
foreach corner {slow fast} {
    if {![regexp -line "^export [string toupper $corner]_LIB_FILES\\s*=\\s*(\\S+)" $text -> liberty]} {
        puts stderr "logic_flow: config.mk names no [string toupper $corner]_LIB_FILES"
        exit 1
    }
    set liberty [string map [list {$(PDK_ROOT)} $env(PDK_ROOT)] $liberty]
    set script [file join $dir sta_$corner.tcl]
    set channel [open $script w]
    puts $channel [join [list \
        "read_liberty $liberty" \
        "read_verilog [file join $results 6_final.v]" \
        "link_design nosto_logic" \
        "read_sdc $constraints" \
        "read_spef [file join $results 6_final.spef]" \
        "set_propagated_clock \[all_clocks\]" \
        "report_worst_slack -max -digits 4" \
        "report_worst_slack -min -digits 4"] \n]
    close $channel
    puts "timing at the $corner corner"
    if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} log]} {
        puts stderr "logic_flow: sta failed at the $corner corner: $log"
        exit 1
    }
    set channel [open [file join $dir sta_$corner.log] w]
    puts $channel $log
    close $channel
    foreach kind {setup hold} check {max min} {
        if {![regexp -line "^worst slack $check (-?\[0-9.\]+)$" $log -> slack]} {
            puts stderr "logic_flow: sta gave no $kind slack at the $corner corner; see sta_$corner.log"
            exit 1
        }
        puts [format "%s_slack_%s_ns = %.4f" $kind $corner $slack]
        dict lappend worst $kind $slack
    }
}
puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}[dict get $worst setup]]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}[dict get $worst hold]]]
