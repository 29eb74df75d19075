package require Tcl 8.6-
package provide esker::codes 1.0

source [file join [file dirname [file normalize [info script]]] record.tcl]

namespace eval esker::codes {
    namespace export load largest_shift largest_difference ramp_inputs ramp_pairs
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

# largest distance between two code lists taken conversion by conversion
proc esker::codes::largest_difference {first second} {
    if {![llength $first] || [llength $first] != [llength $second]} {
        error "code lists of [llength $first] and [llength $second] codes cannot be compared"
    }
    set worst 0
    foreach one $first other $second {
        if {![string is integer -strict $one] || ![string is integer -strict $other]} {
            error "\"$one\" or \"$other\" is not a code"
        }
        set difference [expr {abs($one - $other)}]
        if {$difference > $worst} {
            set worst $difference
        }
    }
    return $worst
}

# breakpoints of the two pwl input sources vinp and vinn of a deck: {time_ns vinp vinn} each
proc esker::codes::ramp_inputs {text} {
    set sources {}
    foreach name {vinp vinn} {
        set points {}
        foreach {time value} [esker::record::pwl $text $name] {
            if {![regexp {^([0-9.eE+-]+)(n?)$} $time -> number scale]
                    || ![string is double -strict $number] || ![string is double -strict $value]} {
                error "$name: unreadable breakpoint \"$time $value\""
            }
            lappend points [list [expr {$scale eq "n" ? $number : $number * 1e9}] $value]
        }
        if {[llength $points] < 2} {
            error "$name: the pwl has no whole list of breakpoints"
        }
        dict set sources $name $points
    }
    set rows {}
    foreach plus [dict get $sources vinp] minus [dict get $sources vinn] {
        if {$plus eq "" || $minus eq "" || [lindex $plus 0] != [lindex $minus 0]} {
            error "vinp and vinn do not share their breakpoints"
        }
        lappend rows [list [lindex $plus 0] [lindex $plus 1] [lindex $minus 1]]
    }
    return $rows
}

# the eight ramp codes with their differential inputs in units of VREF, 15/16 LSB above the
# ideal transitions from -7/8 to +7/8
proc esker::codes::ramp_pairs {codes} {
    if {[llength $codes] != 8} {
        error "the ramp has 8 conversions, got [llength $codes] codes"
    }
    set pairs {}
    set conversion 0
    foreach code $codes {
        lappend pairs [list [expr {-0.875 + 0.25 * $conversion + 1.875 / 1024}] $code]
        incr conversion
    }
    return $pairs
}
