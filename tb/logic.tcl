# the controller's self-checking testbench around the model, and its reset test

set root [pwd]
set start [clock milliseconds]

proc run {folder name sources} {
    set vvp [file join $folder $name.vvp]
    if {[catch {exec iverilog -g2012 -o $vvp {*}$sources 2>@1} message]} {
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
    file copy -force [file join $root tests cases logic.params] [file join $folder logic.params]

    set model [list [file join $root model esker_adc_rnm.sv] [file join $root rtl esker_ctrl.sv]]
    set output [run $folder esker_ctrl_tb [list [file join $root tb esker_ctrl_tb.sv] {*}$model]]
    if {![regexp -line {^failures = (\d+)$} $output -> failures]} {
        error "esker_ctrl_tb printed no failure count"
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
puts "failures = $failures"
puts "reset_unknown = $unknown"
puts "wall_seconds = [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]"
