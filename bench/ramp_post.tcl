# endpoint-line inl of the eight-point ramp in bench/ramp.spice
source [file join bench lib codes.tcl]
source [file join bench lib inl.tcl]

if {[catch {
    set codes [esker::codes::load [file join $env(SIGNOFF_DIR) codes.txt] 8]
    set pairs {}
    set conversion 0
    foreach code $codes {
        lappend pairs [list [expr {-0.875 + 0.25 * $conversion + 1.0 / 1024}] $code]
        incr conversion
    }
    set inl [esker::inl::endpoint $pairs]
} message]} {
    puts stderr "ramp: $message"
    exit 1
}
puts "inl_lsb = [format %.3f $inl]"
