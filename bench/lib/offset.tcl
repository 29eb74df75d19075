package require Tcl 8.6-
package provide esker::offset 1.0

source [file join [file dirname [file normalize [info script]]] record.tcl]

namespace eval esker::offset {
    namespace export trip trim_run search_run pump_steps bisect
}

proc esker::offset::Number {value} {
    return [esker::record::number $value]
}

# midpoint of the two inputs around the single change of the comparator
proc esker::offset::trip {pairs} {
    if {[llength $pairs] < 2} {
        error "trip point needs at least 2 points, got [llength $pairs]"
    }
    set inputs {}
    set decisions {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "not a (vid cmp) pair: \"$pair\""
        }
        lassign $pair vid cmp
        lappend inputs [Number $vid]
        set cmp [Number $cmp]
        if {$cmp != 0.0 && $cmp != 1.0} {
            error "comparator value is neither 0 nor 1: \"[lindex $pair 1]\""
        }
        lappend decisions [expr {int($cmp)}]
    }

    # ramp in one direction
    set direction 0
    for {set i 1} {$i < [llength $inputs]} {incr i} {
        set delta [expr {[lindex $inputs $i] - [lindex $inputs $i-1]}]
        if {$delta == 0.0} {
            continue
        }
        set sign [expr {$delta > 0 ? 1 : -1}]
        if {$direction == 0} {
            set direction $sign
        } elseif {$sign != $direction} {
            error "input does not ramp in one direction (turns at point $i)"
        }
    }
    if {$direction == 0} {
        error "input does not ramp (every value is [lindex $inputs 0])"
    }

    set changes {}
    for {set i 1} {$i < [llength $decisions]} {incr i} {
        if {[lindex $decisions $i] != [lindex $decisions $i-1]} {
            lappend changes $i
        }
    }
    if {[llength $changes] == 0} {
        error "comparator never changes (stays at [lindex $decisions 0])"
    }
    if {[llength $changes] > 1} {
        error "comparator changes [llength $changes] times, expected once"
    }

    set i [lindex $changes 0]
    return [expr {([lindex $inputs $i-1] + [lindex $inputs $i]) / 2.0}]
}

proc esker::offset::ReadPairs {path columns threshold} {
    set pairs {}
    foreach pair [esker::record::columns $path $columns] {
        if {$threshold ne ""} {
            lset pair 1 [expr {[Number [lindex $pair 1]] > $threshold ? 1 : 0}]
        }
        lappend pairs $pair
    }
    return $pairs
}

# trim code that the controller left, from trim_code.txt of a trim run
proc esker::offset::TrimCode {folder} {
    set channel [open [file join $folder trim_code.txt] r]
    set line [string trim [read $channel]]
    close $channel
    if {![regexp {^trim code (\d+) cal_done 1$} $line -> code]} {
        error "calibration did not finish: \"$line\""
    }
    return $code
}

# trim code and signed trip points after and before trim, in mV, from the files of a trim run
proc esker::offset::trim_run {folder} {
    set code [TrimCode $folder]
    set after [trip [ReadPairs [file join $folder trim_after.txt] {0 1} ""]]
    set before [trip [ReadPairs [file join $folder trim_before.txt] {0 1} ""]]
    return [list $code $after $before]
}

# trim code and signed trip points after and before trim, in mV, from the two binary searches of
# the trim bench: one "after|before ESTIMATE REACH" line each, in mV. An estimate at the end of
# its search's reach means the trip point lies beyond it, which fails.
proc esker::offset::search_run {folder} {
    set code [TrimCode $folder]
    set path [file join $folder trim_search.txt]
    set estimates {}
    foreach row [esker::record::columns $path {0 1 2}] {
        lassign $row name estimate reach
        if {$name ni {after before}} {
            error "$path: unknown search \"$name\""
        }
        if {[dict exists $estimates $name]} {
            error "$path: the search $name is given twice"
        }
        set estimate [Number $estimate]
        set reach [Number $reach]
        if {$reach <= 0.0} {
            error "$path: the search $name has no reach ($reach)"
        }
        if {abs($estimate) >= 0.99 * $reach} {
            error "$path: the trip point $name trim lies beyond the search's reach of $reach mV (estimate $estimate mV)"
        }
        dict set estimates $name $estimate
    }
    foreach name {after before} {
        if {![dict exists $estimates $name]} {
            error "$path: no search $name trim"
        }
    }
    return [list $code [dict get $estimates after] [dict get $estimates before]]
}

# step of each move of a charge-pump search, from the pulses of its pwl source NAME in a deck, in
# mV: the value of every pulse's flat top, in time order
proc esker::offset::pump_steps {text name} {
    set steps {}
    set previous 0.0
    foreach {time value} [esker::record::pwl $text $name] {
        if {![regexp {^([0-9.eE+-]+)(m?)$} $value -> number scale] || ![string is double -strict $number]} {
            error "$name: unreadable value \"$value\""
        }
        set value [expr {$scale eq "m" ? $number : $number * 1e3}]
        if {$value != 0.0 && $value == $previous} {
            lappend steps $value
        }
        set previous $value
    }
    if {![llength $steps]} {
        error "$name: no pulse"
    }
    return $steps
}

# final estimate of the charge-pump search for a comparator that trips at TRIP: each decision
# moves the estimate down by the step when the input lies above the trip point, else up
proc esker::offset::bisect {steps trip} {
    set estimate 0.0
    foreach step $steps {
        set estimate [expr {$estimate > $trip ? $estimate - $step : $estimate + $step}]
    }
    return $estimate
}

proc esker::offset::main {arguments} {
    set name trip
    set columns {0 1}
    set scale 1.0
    set threshold ""
    set magnitude 0
    while {[string match -* [lindex $arguments 0]]} {
        set option [lindex $arguments 0]
        if {$option eq "-abs"} {
            set magnitude 1
            set arguments [lrange $arguments 1 end]
            continue
        }
        set arguments [lassign $arguments option value]
        switch -- $option {
            -name {set name $value}
            -columns {set columns $value}
            -scale {set scale [Number $value]}
            -threshold {set threshold [Number $value]}
            default {error "unknown option $option"}
        }
    }
    if {[llength $arguments] != 1 || [llength $columns] != 2} {
        error "usage: offset.tcl ?-name NAME? ?-columns {VID CMP}? ?-threshold V? ?-scale K? ?-abs? FILE"
    }
    set point [expr {$scale * [trip [ReadPairs [lindex $arguments 0] $columns $threshold]]}]
    if {$magnitude} {
        set point [expr {abs($point)}]
    }
    puts "$name = [format %.6g $point]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {esker::offset::main $::argv} message]} {
        puts stderr "offset: $message"
        exit 1
    }
}
