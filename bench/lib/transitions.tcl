package require Tcl 8.6-
package provide esker::transitions 1.0

source [file join [file dirname [file normalize [info script]]] codes.tcl]

namespace eval esker::transitions {
    namespace export plan conversions inputs sources position measure read

    # window of each transition: name, code above the transition, window start against the
    # ideal transition and number of points, in LSB of the differential input
    # Every transition sits about half an LSB above its ideal position at tt, so the windows are
    # centred there. The end windows reach further out, where the leak of the top plates pulls
    # the codes toward mid-scale. A window is wider than an LSB, so it holds more than one
    # transition.
    variable windows {
        {low 8 -1.75 28}
        {mid 512 -0.75 20}
        {high 1016 -0.75 28}
    }

    # the first conversion after calibration repeats this point of a window, so that an error of
    # the first conversion shows as a code change and leaves the windows alone
    variable first {low 14}
    variable step 0.125

    # sampling edge (f4) of the first conversion and the frame, in ns
    variable first_sample 3156.25
    variable frame 1000.0
}

# one row per conversion: window name, code k, input position in LSB
# Every point sits in the middle of its step, so the transition is the window start plus the
# points below it times the step, within half a step.
proc esker::transitions::plan {} {
    variable windows
    variable step
    variable first
    lassign $first first_window first_point
    set rows {}
    foreach window $windows {
        lassign $window name code start count
        if {$name eq $first_window} {
            lappend rows [list first $code [expr {$code + $start + ($first_point + 0.5) * $step}]]
        }
    }
    foreach window $windows {
        lassign $window name code start count
        for {set point 0} {$point < $count} {incr point} {
            lappend rows [list $name $code [expr {$code + $start + ($point + 0.5) * $step}]]
        }
    }
    return $rows
}

proc esker::transitions::conversions {} {
    return [llength [plan]]
}

# held vinp and vinn of a position in LSB, common mode VREF/2
proc esker::transitions::inputs {position {vref 1.0}} {
    set plus [expr {$vref * $position / 1024.0}]
    return [list $plus [expr {$vref - $plus}]]
}

# the pwl sources vinp and vinn of the deck, each held until 5 ns after its sampling edge and
# then at the opposite full scale until the next conversion's frame starts
# Both stand on the node common, whose source in the deck moves the input common mode from VREF/2
# to vic and leaves the differential input alone.
proc esker::transitions::sources {{vref 1.0}} {
    variable first_sample
    variable frame
    set points {plus {} minus {}}
    set conversion 0
    foreach row [plan] {
        lassign [inputs [lindex $row 2] $vref] plus minus
        if {$plus < $vref / 2.0} {
            set away [list $vref 0.0]
        } else {
            set away [list 0.0 $vref]
        }
        set sample [expr {$first_sample + $frame * $conversion}]
        if {$conversion == 0} {
            set times [list 0]
        } else {
            set times [list [Time [expr {$sample - 250.0}]]]
        }
        lappend times [Time [expr {$sample - 249.9}]]
        set held [list [Time [expr {$sample + 5.0}]] [Time [expr {$sample + 5.1}]]]
        foreach side {plus minus} value [list $plus $minus] far $away {
            set list [dict get $points $side]
            if {$conversion == 0} {
                lappend list 0 [Volts $value]
            } else {
                lappend list [lindex $times 0] [Volts [lindex $previous_far [expr {$side eq "minus"}]]] \
                    [lindex $times 1] [Volts $value]
            }
            lappend list [lindex $held 0] [Volts $value] [lindex $held 1] [Volts $far]
            dict set points $side $list
        }
        set previous_far $away
        incr conversion
    }
    set text {}
    foreach {name side node} {vinp plus ainp_src vinn minus ainn_src} {
        append text [Wrap "$name $node common pwl(" [dict get $points $side]] ")\n"
    }
    return $text
}

proc esker::transitions::Time {ns} {
    return [format %.2fn $ns]
}

proc esker::transitions::Volts {value} {
    return [format %.9f $value]
}

proc esker::transitions::Wrap {head values} {
    set lines {}
    set line $head
    set separator ""
    foreach {time value} $values {
        set pair "$time $value"
        if {[string length $line] + [string length $pair] > 100} {
            lappend lines $line
            set line "+ $pair"
        } else {
            append line $separator $pair
        }
        set separator " "
    }
    lappend lines $line
    return [join $lines \n]
}

# transition of one window from its codes, in input order: window start plus the points below
# the transition times the step, in LSB against the ideal transition
proc esker::transitions::position {code start step codes} {
    if {![llength $codes]} {
        error "transition $code: no codes"
    }
    set below 0
    set point 0
    foreach value $codes {
        if {$point > 0} {
            if {$value < $previous} {
                error "transition $code: codes turn back from $previous to $value at point $point"
            }
            if {$value > $previous + 1} {
                error "transition $code: codes jump from $previous to $value at point $point"
            }
        }
        if {$value < $code} {
            incr below
        }
        set previous $value
        incr point
    }
    if {$below == 0} {
        error "transition $code lies below its window (the lowest code is [lindex $codes 0])"
    }
    if {$below == [llength $codes]} {
        error "transition $code lies above its window (the highest code is [lindex $codes end])"
    }
    return [expr {$start + $below * $step}]
}

# figures from the codes in plan order: deviation of each transition, the end shifts toward
# mid-scale against the mid-scale transition, and the span error of the two ends
proc esker::transitions::measure {codes} {
    variable windows
    variable step
    variable first
    set count [conversions]
    if {[llength $codes] != $count} {
        error "[llength $codes] codes, expected $count"
    }
    set result {}
    set index 1
    foreach window $windows {
        lassign $window name code start points
        set window_codes [lrange $codes $index [expr {$index + $points - 1}]]
        dict set result ${name}_lsb [position $code $start $step $window_codes]
        if {$name eq [lindex $first 0]} {
            dict set result first_code_change \
                [expr {[lindex $codes 0] - [lindex $window_codes [lindex $first 1]]}]
        }
        incr index $points
    }

    set low [expr {[dict get $result low_lsb] - [dict get $result mid_lsb]}]
    set high [expr {[dict get $result mid_lsb] - [dict get $result high_lsb]}]
    dict set result low_shift_lsb $low
    dict set result high_shift_lsb $high
    dict set result end_shift_lsb [expr {max(abs($low), abs($high))}]
    dict set result gain_error_lsb [expr {[dict get $result high_lsb] - [dict get $result low_lsb]}]
    return $result
}

# codes of a run folder's codes.txt, in plan order
proc esker::transitions::read {path} {
    return [esker::codes::load $path [conversions]]
}
