# near-Nyquist sine on the real-number model, with its parameters from block runs at this corner

set root [pwd]
set start [clock milliseconds]
source [file join $root bench lib spicerun.tcl]
source [file join $root bench lib modelparams.tcl]
source [file join $root bench lib modelrun.tcl]
source [file join $root bench lib enob.tcl]

# 1024 conversions with 511 cycles, -0.5 dBFS
set points 1024
set cycles 511

if {[catch {
    esker::spicerun::require model {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT SIGNOFF_VDD SIGNOFF_VREF SIGNOFF_SEED}
    set folder $env(SIGNOFF_DIR)
    esker::modelparams::extract $folder $root

    set vvp [esker::modelrun::build $folder $root model_sine.sv esker_model_sine [list \
        POINTS $points CYCLES $cycles VDD $env(SIGNOFF_VDD) VREF $env(SIGNOFF_VREF) SEED $env(SIGNOFF_SEED)]]
    set output [esker::modelrun::simulate $folder $vvp model.log]
    if {![regexp -line {^trim_code = (\d+)$} $output -> code]} {
        error "the model printed no trim code, see model.log"
    }

    set channel [open [file join $folder sine_codes.txt]]
    set codes [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $codes] != $points} {
        error "sine_codes.txt holds [llength $codes] codes, expected $points"
    }
    set enob [esker::enob::enob $codes]
} message]} {
    puts stderr "model: $message"
    exit 1
}
puts "enob_bits = [format %.3f $enob]"
puts "model_trim_code = $code"
puts "wall_seconds = [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]"
