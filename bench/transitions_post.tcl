# transitions near both ends and at mid-scale, from the codes of bench/crossings/transitions.spice
source [file join bench lib transitions.tcl]

if {[catch {
    set result [esker::transitions::measure \
        [esker::transitions::read [file join $env(SIGNOFF_DIR) codes.txt]]]
} message]} {
    puts stderr "transitions: $message"
    exit 1
}
foreach name {low_lsb mid_lsb high_lsb low_shift_lsb high_shift_lsb end_shift_lsb gain_error_lsb} {
    puts "$name = [format %.4f [dict get $result $name]]"
}
puts "first_code_change = [dict get $result first_code_change]"
