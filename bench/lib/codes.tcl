package require Tcl 8.6-
package provide esker::codes 1.0

namespace eval esker::codes {
    namespace export load largest_shift
}

# codes of a converter run, one "conversion code" line each, in conversion order
proc esker::codes::load {path count} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    if {[llength $lines] != $count} {
        error "$path has [llength $lines] lines, expected $count"
    }
    set codes {}
    set expected 0
    foreach line $lines {
        if {[llength $line] != 2 || ![string is integer -strict [lindex $line 0]]
                || ![string is integer -strict [lindex $line 1]]} {
            error "$path: unreadable line \"$line\""
        }
        lassign $line conversion code
        if {$conversion != $expected} {
            error "$path: conversion $conversion where $expected was expected"
        }
        if {$code < 0 || $code > 1023} {
            error "$path: code $code is outside 0..1023"
        }
        lappend codes $code
        incr expected
    }
    return $codes
}

# largest distance of any later code from the first one
proc esker::codes::largest_shift {codes} {
    if {[llength $codes] < 2} {
        error "a shift needs a reference and at least one more code"
    }
    set reference [lindex $codes 0]
    set worst 0
    foreach code [lrange $codes 1 end] {
        set shift [expr {abs($code - $reference)}]
        if {$shift > $worst} {
            set worst $shift
        }
    }
    return $worst
}
