package require Tcl 8.6
package require json

set start [clock milliseconds]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc tail {path {lines 30}} {
    if {[catch {open $path} channel]} { return "" }
    set text [split [string trimright [read $channel]] \n]
    close $channel
    return [join [lrange $text end-[expr {$lines - 1}] end] \n]
}

proc slurp {path} {
    if {![file isfile $path]} { fail "missing $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# paths
set root [file normalize [file join [file dirname [info script]] ..]]
if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set run [file normalize $env(SIGNOFF_DIR)]
set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set work [file join $run orfs]
set results [file join $work results ihp-sg13g2 esker_ctrl base]
set logs [file join $work logs ihp-sg13g2 esker_ctrl base]
set sdc [file join $root flow esker_ctrl.sdc]
set libraries [file join $flow_home platforms ihp-sg13g2 lib]
set corners [dict create \
    slow [file join $libraries sg13g2_stdcell_slow_1p08V_125C.lib] \
    fast [file join $libraries sg13g2_stdcell_fast_1p32V_m40C.lib]]

# stock flow
file delete -force $work
file mkdir $work
set flow_log [file join $run flow.log]
if {[catch {
    exec make -C $flow_home DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work NUM_CORES=2 finish >& $flow_log
}]} {
    puts stderr [tail $flow_log]
    fail "the flow stopped, see $flow_log"
}
foreach name {6_final.v 6_final.spef 6_final.odb} {
    if {![file isfile [file join $results $name]]} { fail "the flow wrote no $name" }
}

# routing violations
# Both counts are the metrics of the route step (logs/.../5_2_route.json): the detailed
# router's DRC count after its last iteration, which also fills reports/.../5_route_drc.rpt,
# and the nets that check_antennas finds after antenna repair (reports/.../drt_antennas.log).
# The route step stops the flow on any unrouted net, so none can reach this count.
set metrics [json::json2dict [slurp [file join $logs 5_2_route.json]]]
set violations 0
foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
    if {![dict exists $metrics $key] || ![string is integer -strict [dict get $metrics $key]]} {
        fail "5_2_route.json has no count $key"
    }
    incr violations [dict get $metrics $key]
}

# timing, one corner at a time
set slack {}
dict for {corner liberty} $corners {
    set script [file join $run sta_$corner.tcl]
    set report [file join $run timing_$corner.rpt]
    set channel [open $script w]
    puts $channel [join [list \
        "set sta_recovery_removal_checks_enabled 1" \
        "read_liberty {$liberty}" \
        "read_verilog {[file join $results 6_final.v]}" \
        "link_design esker_ctrl" \
        "read_spef {[file join $results 6_final.spef]}" \
        "read_sdc {$sdc}" \
        "set_propagated_clock \[all_clocks\]" \
        "set_timing_derate -early 0.95" \
        "set_timing_derate -late 1.05" \
        "report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > {$report}" \
        "report_checks -path_delay min -group_path_count 5 -format full_clock_expanded >> {$report}" \
        "puts \"setup \[worst_slack -max\]\"" \
        "puts \"hold \[worst_slack -min\]\""] \n]
    close $channel

    set sta_log [file join $run sta_$corner.log]
    if {[catch {exec sta -no_init -no_splash -exit $script >& $sta_log}]} {
        puts stderr [tail $sta_log]
        fail "OpenSTA stopped at the $corner corner, see $sta_log"
    }
    set text [slurp $sta_log]

    # Any warning means that a constraint or a parasitic was not applied as written.
    set warnings [lsearch -all -inline -regexp [split $text \n] {^(Warning|Error)}]
    if {[llength $warnings]} {
        fail "OpenSTA at the $corner corner: [join $warnings {; }]"
    }

    foreach check {setup hold} {
        if {![regexp -line "^$check (\\S+)\$" $text -> value]
            || ![string is double -strict $value] || abs($value) > 1e6} {
            fail "no $check slack at the $corner corner in $sta_log"
        }
        dict set slack $corner $check $value
    }
}

# figures
foreach corner {slow fast} {
    set worst [expr {min([dict get $slack $corner setup], [dict get $slack $corner hold])}]
    puts [format "slack_%s_ns = %.4f" $corner $worst]
}
puts "violations = $violations"
puts "wall_seconds = [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]"
