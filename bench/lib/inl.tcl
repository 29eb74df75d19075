package require Tcl 8.6-
package provide esker::inl 1.0

source [file join [file dirname [file normalize [info script]]] record.tcl]

namespace eval esker::inl {
    namespace export endpoint
}

proc esker::inl::Number {value} {
    return [esker::record::number $value]
}

# largest distance of a code from the line through the first and last point
proc esker::inl::endpoint {pairs} {
    if {[llength $pairs] < 3} {
        error "endpoint INL needs at least 3 points, got [llength $pairs]"
    }
    set points {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "not a (vin code) pair: \"$pair\""
        }
        lappend points [list [Number [lindex $pair 0]] [Number [lindex $pair 1]]]
    }

    lassign [lindex $points 0] vfirst cfirst
    lassign [lindex $points end] vlast clast
    if {$vfirst == $vlast} {
        error "first and last input are equal ($vfirst), no end-point line"
    }
    set slope [expr {($clast - $cfirst) / ($vlast - $vfirst)}]

    set worst 0.0
    foreach point $points {
        lassign $point vin code
        set error [expr {abs($code - $cfirst - $slope * ($vin - $vfirst))}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

proc esker::inl::ReadPairs {path columns} {
    return [esker::record::columns $path $columns]
}

proc esker::inl::main {arguments} {
    set name inl_lsb
    set columns {0 1}
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -name {set name $value}
            -columns {set columns $value}
            default {error "unknown option $option"}
        }
    }
    if {[llength $arguments] != 1 || [llength $columns] != 2} {
        error "usage: inl.tcl ?-name NAME? ?-columns {VIN CODE}? FILE"
    }
    set worst [endpoint [ReadPairs [lindex $arguments 0] $columns]]
    puts "$name = [format %.4f $worst]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {esker::inl::main $::argv} message]} {
        puts stderr "inl: $message"
        exit 1
    }
}
