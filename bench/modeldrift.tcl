# background loop on the model while the offset drifts by 4 mV and back, with its parameters from
# block runs at this corner

set root [pwd]
set start [clock milliseconds]
source [file join $root bench lib spicerun.tcl]
source [file join $root bench lib modelparams.tcl]
source [file join $root bench lib modelrun.tcl]
source [file join $root bench lib background.tcl]

# 20000 conversions of a -0.5 dBFS sine of three cycles
set points 20000
set cycles 3

if {[catch {
    esker::spicerun::require modeldrift {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT SIGNOFF_VDD SIGNOFF_VREF SIGNOFF_SEED}
    set folder $env(SIGNOFF_DIR)
    set parameters [esker::modelparams::extract $folder $root]

    set vvp [esker::modelrun::build $folder $root model_drift.sv esker_model_drift [list \
        POINTS $points CYCLES $cycles DRIFT 4.0e-3 VDD $env(SIGNOFF_VDD) VREF $env(SIGNOFF_VREF) \
        SEED $env(SIGNOFF_SEED)]]
    esker::modelrun::simulate $folder $vvp model.log

    set frames [esker::background::frames [file join $folder drift_frames.txt] $points]
    set figures [esker::background::summary [esker::background::params $parameters] $frames]
} message]} {
    puts stderr "modeldrift: $message"
    exit 1
}
puts "residual_mv = [format %.3f [dict get $figures residual_mv]]"
puts "settle_frame = [dict get $figures settle_frame]"
puts "code_changes = [dict get $figures code_changes]"
puts "steps_required = [dict get $figures steps_required]"
puts "changes_per_step = [format %.3f [dict get $figures changes_per_step]]"
puts "ideal_residual_mv = [format %.3f [dict get $figures ideal_residual_mv]]"
puts "wall_seconds = [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]"
