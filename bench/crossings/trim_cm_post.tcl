source [file join bench lib offset.tcl]

if {[catch {
    lassign [esker::offset::trim_run $env(SIGNOFF_DIR)] code after before
} message]} {
    puts stderr "trim_cm: $message"
    exit 1
}
puts "offset_after_mv = [format %.4f [expr {abs($after)}]]"
puts "offset_before_mv = [format %.4f [expr {abs($before)}]]"
puts "offset_after_signed_mv = [format %.4f $after]"
puts "offset_before_signed_mv = [format %.4f $before]"
puts "trim_code = $code"
