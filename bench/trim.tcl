# power-up trim of one mismatch sample, and its offset after and before trim

set root [pwd]
source [file join $root bench lib spicerun.tcl]
source [file join $root bench lib offset.tcl]

if {[catch {
    esker::spicerun::require trim {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT}
    set folder $env(SIGNOFF_DIR)
    esker::spicerun::prepare $folder $root

    # A run that stops on numerics near the trip point is made once more at reltol 1e-4 with a
    # 1 ns step limit, the settings that ran every sample through before the latch enable.
    set reruns 0
    set settings {{{.param tstepmax=2n}} {{.param tstepmax=1n} {.option reltol=1e-4}}}
    foreach setting $settings {
        esker::spicerun::deck $folder "esker-trim trim" [list {*}$setting ".include bench/trim.spice"]
        if {[esker::spicerun::finish $folder [esker::spicerun::run $folder]]} {
            break
        }
        file rename -force [file join $folder run.log] [file join $folder stopped$reruns.log]
        incr reruns
    }
    if {$reruns == [llength $settings]} {
        error "ngspice failed or stopped with both settings, see stopped0.log and stopped1.log"
    }

    lassign [esker::offset::search_run $folder] code after before
} message]} {
    puts stderr "trim: $message"
    exit 1
}
puts "offset_after_mv = [format %.4f [expr {abs($after)}]]"
puts "offset_before_mv = [format %.4f [expr {abs($before)}]]"
puts "trim_code = $code"
puts "trim_reruns = $reruns"
