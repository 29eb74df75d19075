# endpoint-line inl of the eight-point ramp with the background loop on, and the loop's code changes
source [file join bench lib codes.tcl]
source [file join bench lib inl.tcl]
source [file join bench lib background.tcl]

if {[catch {
    set codes [esker::codes::load [file join $env(SIGNOFF_DIR) codes.txt] 8]
    set inl [esker::inl::endpoint [esker::codes::ramp_pairs $codes]]
    set changes [esker::background::trim_changes [file join $env(SIGNOFF_DIR) trim_codes.txt]]
} message]} {
    puts stderr "bgramp: $message"
    exit 1
}
puts "inl_lsb = [format %.3f $inl]"
puts "code_changes = $changes"
