source [file join bench lib offset.tcl]

if {[catch {
    set folder $env(SIGNOFF_DIR)
    set channel [open [file join $folder trim_code.txt] r]
    set line [string trim [read $channel]]
    close $channel
    if {![regexp {^trim code (\d+) cal_done 1$} $line -> code]} {
        error "calibration did not finish: \"$line\""
    }
    set after [esker::offset::trip [esker::offset::ReadPairs [file join $folder trim_after.txt] {0 1} ""]]
    set before [esker::offset::trip [esker::offset::ReadPairs [file join $folder trim_before.txt] {0 1} ""]]
} message]} {
    puts stderr "trim_cm: $message"
    exit 1
}
puts "offset_after_mv = [format %.4f [expr {abs($after)}]]"
puts "offset_before_mv = [format %.4f [expr {abs($before)}]]"
puts "offset_after_signed_mv = [format %.4f $after]"
puts "offset_before_signed_mv = [format %.4f $before]"
puts "trim_code = $code"
