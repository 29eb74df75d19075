# endpoint-line inl of the eight-point ramp in bench/ramp.spice
source [file join bench lib codes.tcl]
source [file join bench lib inl.tcl]

if {[catch {
    set codes [esker::codes::load [file join $env(SIGNOFF_DIR) codes.txt] 8]
    set inl [esker::inl::endpoint [esker::codes::ramp_pairs $codes]]
} message]} {
    puts stderr "ramp: $message"
    exit 1
}
puts "inl_lsb = [format %.3f $inl]"
