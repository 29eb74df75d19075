package require Tcl 8.6-
package provide esker::offset 1.0

source [file join [file dirname [file normalize [info script]]] record.tcl]

namespace eval esker::offset {
    namespace export trip trim_run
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

# trim code and signed trip points after and before trim, in mV, from the files of a trim run
proc esker::offset::trim_run {folder} {
    set channel [open [file join $folder trim_code.txt] r]
    set line [string trim [read $channel]]
    close $channel
    if {![regexp {^trim code (\d+) cal_done 1$} $line -> code]} {
        error "calibration did not finish: \"$line\""
    }
    set after [trip [ReadPairs [file join $folder trim_after.txt] {0 1} ""]]
    set before [trip [ReadPairs [file join $folder trim_before.txt] {0 1} ""]]
    return [list $code $after $before]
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
