# code shift of the conversions with a supply step against the one without
source [file join bench lib codes.tcl]

if {[catch {
    set codes [esker::codes::load [file join $env(SIGNOFF_DIR) codes.txt] 4]
    set shift [esker::codes::largest_shift $codes]
} message]} {
    puts stderr "pstep: $message"
    exit 1
}
puts "code_shift_lsb = $shift"
