package require Tcl 8.6-
package provide esker::modelrun 1.0

namespace eval esker::modelrun {
    namespace export build simulate
}

# the model with one of its benches, compiled into the run folder; parameters as {name value}
proc esker::modelrun::build {folder root bench top parameters} {
    set options {}
    foreach {name value} $parameters {
        lappend options -P$top.$name=$value
    }
    set sources [list [file join $root bench $bench] [file join $root model esker_adc_rnm.sv] \
        [file join $root rtl esker_ctrl.sv]]
    set vvp [file join $folder $top.vvp]
    if {[catch {exec iverilog -g2012 {*}$options -o $vvp {*}$sources 2>@1} message]} {
        error "iverilog failed on $bench: $message"
    }
    return $vvp
}

# vvp in the run folder; its output goes to FOLDER/LOG and is returned
proc esker::modelrun::simulate {folder vvp log} {
    set status [catch {exec sh -c "cd '$folder' && exec vvp -n '$vvp' > '$log' 2>&1"}]
    set channel [open [file join $folder $log]]
    set output [read $channel]
    close $channel
    if {$status || [regexp -line {^(FATAL|ERROR)} $output] || ![regexp {\$finish called} $output]} {
        error "the model run stopped, see $log"
    }
    return $output
}
