# the controller's self-checking testbench around the model, and its reset test

set root [pwd]
set start [clock milliseconds]

proc run {folder name sources {options {}}} {
    set vvp [file join $folder $name.vvp]
    if {[catch {exec iverilog -g2012 {*}$options -o $vvp {*}$sources 2>@1} message]} {
        error "iverilog failed on $name: $message"
    }
    set status [catch {exec sh -c "cd '$folder' && exec vvp -n '$vvp' > '$name.log' 2>&1"}]
    set channel [open [file join $folder $name.log]]
    set output [read $channel]
    close $channel
    if {$status || [regexp -line {^(FATAL|ERROR)} $output] || ![regexp {\$finish called} $output]} {
        error "$name stopped, see $name.log"
    }
    return $output
}

if {[catch {
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set folder $env(SIGNOFF_DIR)
    set model [list [file join $root model esker_adc_rnm.sv] [file join $root rtl esker_ctrl.sv]]

    # ideal trim table, then the sample with a 3.06 mV step
    set failures 0
    set figures {}
    foreach {name params cases} {
        esker_ctrl_tb      logic.params      ideal
        esker_ctrl_tb_step logic_step.params step
    } {
        file copy -force [file join $root tests cases $params] [file join $folder $params]
        set options [list -Pesker_ctrl_tb.PARAMS="$params" -Pesker_ctrl_tb.CASES="$cases"]
        set output [run $folder $name [list [file join $root tb esker_ctrl_tb.sv] {*}$model] $options]
        if {![regexp -line {^failures = (\d+)$} $output -> count]} {
            error "$name printed no failure count"
        }
        incr failures $count
        foreach {line figure value} [regexp -all -inline -line {^(\w+) = ([-+0-9.eE]+)$} $output] {
            if {$figure ne "failures"} {
                lappend figures "$figure = $value"
            }
        }
    }

    set output [run $folder esker_ctrl_reset_tb \
        [list [file join $root tb esker_ctrl_reset_tb.sv] [file join $root rtl esker_ctrl.sv]]]
    if {![regexp -line {^reset_unknown = (\d+)$} $output -> unknown]} {
        error "esker_ctrl_reset_tb printed no count of unknown outputs"
    }
} message]} {
    puts stderr "logic: $message"
    exit 1
}
puts [join $figures \n]
puts "failures = $failures"
puts "reset_unknown = $unknown"
puts "wall_seconds = [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]"
