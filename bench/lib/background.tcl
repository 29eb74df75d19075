package require Tcl 8.6-
package provide esker::background 1.0

source [file join [file dirname [file normalize [info script]]] bgtrim.tcl]

namespace eval esker::background {
    namespace export params level trip boundaries ideal frames summary trim_changes
}

# trip tables and latch offset of a model parameter file: name -> value
proc esker::background::params {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set values [dict create]
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "$path: unreadable line \"$line\""
        }
        lassign $line name value
        if {[dict exists $values $name]} {
            error "$path: $name given twice"
        }
        dict set values $name $value
    }
    set names offset_v
    foreach series {p n ph nh} {
        for {set code 0} {$code < 16} {incr code} {
            lappend names trip_$series$code
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$path: no value for $name"
        }
    }
    return $values
}

# signed level of a trim code written as five binary digits, sign first
proc esker::background::level {code} {
    if {![regexp {^[01]{5}$} $code]} {
        error "\"$code\" is not a five-bit trim code"
    }
    return [esker::bgtrim::level [scan $code %b]]
}

# trip point of a level with both half units off
proc esker::background::trip {params level} {
    if {![string is integer -strict $level] || abs($level) > 15} {
        error "level \"$level\" is outside -15..15"
    }
    if {$level > 0} {
        return [dict get $params trip_n$level]
    }
    return [dict get $params trip_p[expr {-$level}]]
}

# trip points between each level and the next one up, from -15/-14 to 14/15
# Between L and L+1 the loop tests code L+1 with bank p's half unit for L >= 0 and code L with
# bank n's half unit for L < 0, so code 0 and code -1 part at code -1 with bank n's half unit.
proc esker::background::boundaries {params} {
    set result {}
    for {set level -15} {$level < 15} {incr level} {
        if {$level >= 0} {
            lappend result [dict get $params trip_nh[expr {$level + 1}]]
        } else {
            lappend result [dict get $params trip_ph[expr {-$level}]]
        }
    }
    set below ""
    set level -15
    foreach boundary $result {
        if {$below ne "" && $boundary <= $below} {
            error "boundary above level $level ([format %.4g $boundary] V) is not above the one below it"
        }
        set below $boundary
        incr level
    }
    return $result
}

# the level whose hold region holds the trip point, offset being the latch offset and the drift;
# the comparator reads the trip as too low (CMP 1) once trip + offset < 0
proc esker::background::ideal {boundaries offset} {
    if {[llength $boundaries] != 30} {
        error "[llength $boundaries] boundaries, expected 30"
    }
    set level -15
    foreach boundary $boundaries {
        if {$boundary + $offset < 0.0} {
            incr level
        }
    }
    return $level
}

# frames of the drift bench, one "frame code shift residual" line each: {level shift residual}
proc esker::background::frames {path count} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    if {[llength $lines] != $count} {
        error "$path has [llength $lines] lines, expected $count"
    }
    set result {}
    set expected 0
    foreach line $lines {
        if {[llength $line] != 4 || ![string is integer -strict [lindex $line 0]]
                || ![string is double -strict [lindex $line 2]]
                || ![string is double -strict [lindex $line 3]]} {
            error "$path: unreadable line \"$line\""
        }
        lassign $line frame code shift residual
        if {$frame != $expected} {
            error "$path: frame $frame where $expected was expected"
        }
        if {[catch {level $code} level]} {
            error "$path: frame $frame: $level"
        }
        lappend result [list $level $shift $residual]
        incr expected
    }
    return $result
}

# figures of a drift record against the ideal code of every frame
# The residual that the model printed must be the one of its trip table, which checks the table's
# reading here.
proc esker::background::summary {params frames} {
    if {[llength $frames] < 2} {
        error "a drift record needs at least two frames"
    }
    set bounds [boundaries $params]
    set offset [dict get $params offset_v]

    set settle -1
    set worst 0.0
    set ideal_worst 0.0
    set changes 0
    set steps 0
    set frame 0
    foreach row $frames {
        lassign $row live shift printed
        set total [expr {$offset + $shift}]
        set residual [expr {[trip $params $live] + $total}]
        if {abs($residual - $printed) > 1e-8} {
            error "frame $frame: residual [format %.6g $printed] V printed, [format %.6g $residual] V from the trip table"
        }
        set target [ideal $bounds $total]
        set ideal_worst [expr {max($ideal_worst, abs([trip $params $target] + $total))}]
        if {$settle < 0 && $live == $target} {
            set settle $frame
        }
        if {$settle >= 0} {
            set worst [expr {max($worst, abs($residual))}]
        }
        if {$frame > 0} {
            incr changes [expr {abs($live - $previous_live)}]
            incr steps [expr {abs($target - $previous_target)}]
        }
        set previous_live $live
        set previous_target $target
        incr frame
    }
    if {$settle < 0} {
        error "the live code never reached the ideal code"
    }
    if {$steps == 0} {
        error "the ideal code never changes, so the record asks for no step"
    }
    return [dict create residual_mv [expr {$worst * 1e3}] settle_frame $settle \
        code_changes $changes steps_required $steps changes_per_step [expr {double($changes) / $steps}] \
        ideal_residual_mv [expr {$ideal_worst * 1e3}]]
}

# changes of the live trim code from CAL_DONE on, in a "time done trimcode" table of a converter
# run (ngspice wrdata with one scale and vector names)
proc esker::background::trim_changes {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$names ne {time done trimcode}} {
        error "$path: header \"$names\" is not \"time done trimcode\""
    }
    set changes 0
    set previous ""
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 0]]
                || ![string is double -strict [lindex $line 1]]
                || ![string is double -strict [lindex $line 2]]} {
            error "$path: unreadable line \"[string trim $line]\""
        }
        lassign $line time done code
        if {$done != 0.0 && $done != 1.0} {
            error "$path: done $done at $time s is not 0 or 1"
        }
        if {$code != round($code) || $code < 0 || $code > 31} {
            error "$path: trim code $code at $time s is not one of 0..31"
        }
        if {$done == 0.0} {
            if {$previous ne ""} {
                error "$path: CAL_DONE falls at $time s"
            }
            continue
        }
        if {$previous ne "" && $code != $previous} {
            incr changes
        }
        set previous $code
    }
    if {$previous eq ""} {
        error "$path: CAL_DONE never rises"
    }
    return $changes
}
