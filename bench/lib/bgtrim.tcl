package require Tcl 8.6-
package provide esker::bgtrim 1.0

source [file join [file dirname [file normalize [info script]]] record.tcl]

namespace eval esker::bgtrim {
    namespace export level code readings frames late_changes
}

# signed trim level of a code {sign, magnitude}, sign 1 for bank n
proc esker::bgtrim::level {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "not a trim code from 0 to 31: \"$code\""
    }
    set magnitude [expr {$code & 15}]
    return [expr {$code & 16 ? $magnitude : -$magnitude}]
}

# code of a signed level, level 0 with sign 0
proc esker::bgtrim::code {level} {
    if {![string is integer -strict $level] || $level < -15 || $level > 15} {
        error "not a trim level from -15 to 15: \"$level\""
    }
    return [expr {$level > 0 ? 16 + $level : -$level}]
}

# codes of a record of "frame code" lines, one for each frame from 0 in order
proc esker::bgtrim::readings {path} {
    set codes {}
    foreach row [esker::record::columns $path {0 1}] {
        lassign $row frame code
        set frame [esker::record::number $frame]
        set code [esker::record::number $code]
        if {$frame != [llength $codes]} {
            error "$path: frame [llength $codes] expected, got \"[lindex $row 0]\""
        }
        if {$code != round($code)} {
            error "$path: trim code of frame [llength $codes] is not whole: \"[lindex $row 1]\""
        }
        set code [expr {int($code)}]
        level $code
        lappend codes $code
    }
    if {[llength $codes] == 0} {
        error "$path: no frames"
    }
    return $codes
}

# frames before the level is at target for good; one more than the record when it never is
proc esker::bgtrim::frames {levels target} {
    if {[llength $levels] == 0} {
        error "no frames"
    }
    set count [llength $levels]
    for {set i [expr {$count - 1}]} {$i >= 0 && [lindex $levels $i] == $target} {incr i -1} {}
    return [expr {$i == $count - 1 ? $count + 1 : $i + 1}]
}

# changes of level within the last count frames; levels holds one more reading than frames
proc esker::bgtrim::late_changes {levels count} {
    if {[llength $levels] < $count + 1} {
        error "[llength $levels] readings cannot hold the last $count frames"
    }
    set changes 0
    for {set i [expr {[llength $levels] - $count}]} {$i < [llength $levels]} {incr i} {
        if {[lindex $levels $i] != [lindex $levels $i-1]} {
            incr changes
        }
    }
    return $changes
}
