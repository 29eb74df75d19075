package require Tcl 8.6-
package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib transitions.tcl]

customMatch near {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach one $expected other $actual {
        if {[string is double -strict $one]} {
            if {![string is double -strict $other] || abs($one - $other) > 1e-9 * max(1.0, abs($one))} {
                return 0
            }
        } elseif {$one ne $other} {
            return 0
        }
    }
    return 1
}}}

# codes of a converter whose transitions lie off their ideal positions by the given LSB in each
# window, and whose first conversion is off by first codes
proc converter {deviations {first 0}} {
    set codes {}
    foreach row [esker::transitions::plan] {
        lassign $row name code position
        if {$name eq "first"} {
            lappend codes [expr {int(floor($position - [dict get $deviations low])) + $first}]
        } else {
            lappend codes [expr {int(floor($position - [dict get $deviations $name]))}]
        }
    }
    return $codes
}

proc figures {result} {
    set values {}
    foreach name {low_lsb mid_lsb high_lsb low_shift_lsb high_shift_lsb end_shift_lsb gain_error_lsb
            first_code_change} {
        lappend values [dict get $result $name]
    }
    return $values
}

proc record {name codes} {
    set lines {}
    set conversion 0
    foreach code $codes {
        lappend lines "$conversion $code"
        incr conversion
    }
    return [makeFile [join $lines \n] $name]
}

# plan and inputs

test plan-1 {a first conversion and three windows in 1/8 LSB steps, points in the middle of their steps} -match near -body {
    set plan [esker::transitions::plan]
    list [llength $plan] {*}[lindex $plan 0] {*}[lindex $plan 1] {*}[lindex $plan 15] {*}[lindex $plan 29] \
        {*}[lindex $plan end]
} -result {77 first 8 8.0625 low 8 6.3125 low 8 8.0625 mid 512 511.3125 high 1016 1018.6875}

test plan-2 {every window reaches past the trimmed offset, the ends further out} -body {
    set reach {}
    foreach window $esker::transitions::windows {
        lassign $window name code start count
        lappend reach $name $start [expr {$start + $count * $esker::transitions::step}]
    }
    set reach
} -result {low -1.75 1.75 mid -0.75 1.75 high -0.75 2.75}

test inputs-1 {a transition's differential input with common mode VREF/2} -match near -body {
    concat [esker::transitions::inputs 8] [esker::transitions::inputs 512] [esker::transitions::inputs 1016]
} -result {0.0078125 0.9921875 0.5 0.5 0.9921875 0.0078125}

test inputs-2 {inputs scale with VREF} -match near -body {
    esker::transitions::inputs 256 0.9
} -result {0.225 0.675}

# the deck's sources against the plan

set deck [open [file join $root bench crossings transitions.spice] r]
set deck_text [read $deck]
close $deck

test deck-1 {every conversion is held on its plan point until 5 ns after f4, then at the opposite full scale} -body {
    set rows [esker::codes::ramp_inputs $deck_text]
    set wrong {}
    set conversion 0
    foreach row [esker::transitions::plan] {
        set sample [expr {3156.25 + 1000.0 * $conversion}]
        lassign [esker::transitions::inputs [lindex $row 2]] plus minus
        set held 0
        set away 0
        foreach point $rows {
            lassign $point time vinp vinn
            if {abs($time - ($sample + 5.0)) < 1e-6 && abs($vinp - $plus) < 1e-9 && abs($vinn - $minus) < 1e-9} {
                set held 1
            }
            if {abs($time - ($sample + 5.1)) < 1e-6 && abs($vinp + $vinn - 1.0) < 1e-12 && abs($vinp - $vinn) == 1.0
                    && ($vinp - $vinn) * ($plus - $minus) < 0} {
                set away 1
            }
        }
        if {!$held || !$away} {
            lappend wrong $conversion
        }
        incr conversion
    }
    set wrong
} -result {}

test deck-2 {the deck is the one that the plan writes} -body {
    expr {[string first [esker::transitions::sources] $deck_text] >= 0}
} -result 1

test deck-3 {the deck reads every conversion of the plan and simulates past the last code} -body {
    list [regexp -line {^let conversions = (\d+)$} $deck_text -> count] $count \
        [regexp -line {^tran \S+ ([0-9.]+)u } $deck_text -> stop] \
        [expr {$stop * 1000.0 >= 2906.25 + 1000.0 * ($count - 1) + 960.0}]
} -result {1 77 1 1}

test deck-4 {both inputs stand on one source that moves their common mode to vic, 0.5 V unless set} -body {
    set joined [regsub -all {\n\+} $deck_text { }]
    list [regexp -all -line {^vin[pn] ain[pn]_src common pwl\(} $joined] \
        [regexp -all -line {^v\w+ common 0 \{vic - 0\.5\}$} $deck_text] \
        [regexp -all -line {^v\w+ common } $deck_text] \
        [regexp -line {^\.param vic=([0-9.]+)$} $deck_text -> default] $default
} -result {2 1 1 1 0.5}

test sources-1 {the plan's sources stand on the common node, not on ground} -body {
    set text [esker::transitions::sources]
    list [regexp -all -line {^vinp ainp_src common pwl\(} $text] [regexp -all -line {^vinn ainn_src common pwl\(} $text] \
        [regexp -all -line {^v\S+ \S+ 0 } $text]
} -result {1 1 0}

# one window

test position-1 {transition 0.3 LSB above ideal reads at the step boundary below it} -match near -body {
    set codes {}
    for {set point 0} {$point < 20} {incr point} {
        lappend codes [expr {int(floor(512 - 0.75 + ($point + 0.5) * 0.125 - 0.3))}]
    }
    esker::transitions::position 512 -0.75 0.125 $codes
} -result 0.25

test position-2 {a transition below ideal is negative, the other transitions count on their sides} -match near -body {
    esker::transitions::position 8 -1.75 0.125 {6 6 7 7 7 7 7 7 7 7 8 8}
} -result -0.5

test position-3 {codes that turn back fail} -body {
    esker::transitions::position 8 -1.75 0.125 {7 7 8 7 8}
} -returnCodes error -result {transition 8: codes turn back from 8 to 7 at point 3}

test position-4 {a code skipped between neighbours fails} -body {
    esker::transitions::position 8 -1.75 0.125 {6 7 9 9}
} -returnCodes error -result {transition 8: codes jump from 7 to 9 at point 2}

test position-5 {a lost sample at the opposite full scale fails} -body {
    esker::transitions::position 8 -1.75 0.125 {7 7 1015 8}
} -returnCodes error -result {transition 8: codes jump from 7 to 1015 at point 2}

test position-6 {a window wholly below the transition fails} -body {
    esker::transitions::position 8 -1.75 0.125 {6 6 7 7}
} -returnCodes error -result {transition 8 lies above its window (the highest code is 7)}

test position-7 {a window wholly above the transition fails} -body {
    esker::transitions::position 8 -1.75 0.125 {8 8 9}
} -returnCodes error -result {transition 8 lies below its window (the lowest code is 8)}

test position-8 {an empty window fails} -body {
    esker::transitions::position 512 -0.75 0.125 {}
} -returnCodes error -match glob -result {*no codes}

# figures from a whole run

test measure-1 {ends toward mid-scale, the low end worse} -match near -body {
    figures [esker::transitions::measure [converter {low 1.0 mid 0.25 high -0.25}]]
} -result {1.0 0.25 -0.25 0.75 0.5 0.75 -1.25 0}

test measure-2 {ends toward mid-scale, the high end worse} -match near -body {
    figures [esker::transitions::measure [converter {low 0.5 mid 0.25 high -0.5}]]
} -result {0.5 0.25 -0.5 0.25 0.75 0.75 -1.0 0}

test measure-3 {ends away from mid-scale are negative shifts and widen the span} -match near -body {
    figures [esker::transitions::measure [converter {low -1.0 mid -0.25 high 0.125}]]
} -result {-1.0 -0.25 0.125 -0.75 -0.375 0.75 1.125 0}

test measure-4 {a common offset moves no figure but the deviations} -match near -body {
    figures [esker::transitions::measure [converter {low 0.625 mid 0.625 high 0.625}]]
} -result {0.625 0.625 0.625 0.0 0.0 0.0 0.0 0}

test measure-5 {a transition off a step boundary reads within half a step} -body {
    set result [esker::transitions::measure [converter {low 0.93 mid -0.04 high 0.06}]]
    list [expr {abs([dict get $result low_lsb] - 0.93) <= 0.0625}] \
        [expr {abs([dict get $result mid_lsb] + 0.04) <= 0.0625}] \
        [expr {abs([dict get $result high_lsb] - 0.06) <= 0.0625}]
} -result {1 1 1}

test measure-6 {a first conversion one code high or low shows, and the windows keep their figures} -match near -body {
    concat [figures [esker::transitions::measure [converter {low -0.625 mid 0.375 high 1.5} 1]]] \
        [dict get [esker::transitions::measure [converter {low 0.5 mid 0.5 high 0.5} -1]] first_code_change]
} -result {-0.625 0.375 1.5 -1.0 -1.125 1.125 2.125 1 -1}

test measure-7 {codes that turn back in a window fail} -body {
    set codes [converter {low 0.0 mid 0.0 high 0.0}]
    lset codes 40 511
    esker::transitions::measure $codes
} -returnCodes error -result {transition 512: codes turn back from 512 to 511 at point 11}

test measure-8 {a code missing from the run fails} -body {
    esker::transitions::measure [lrange [converter {low 0.0 mid 0.0 high 0.0}] 1 end]
} -returnCodes error -result {76 codes, expected 77}

test measure-9 {a window that misses its transition fails} -body {
    esker::transitions::measure [converter {low 2.0 mid 0.0 high 0.0}]
} -returnCodes error -result {transition 8 lies above its window (the highest code is 7)}

# codes.txt of a run

test read-1 {codes come back in conversion order} -body {
    set codes [converter {low 0.0 mid 0.0 high 0.0}]
    expr {[esker::transitions::read [record codes_good.txt $codes]] eq $codes}
} -result 1

test read-2 {a missing file fails} -body {
    esker::transitions::read [file join [temporaryDirectory] no_such_codes.txt]
} -returnCodes error -match glob -result {*is missing}

test read-3 {a conversion without dvalid fails} -body {
    set file [record codes_dvalid.txt [converter {low 0.0 mid 0.0 high 0.0}]]
    set channel [open $file r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    lset lines 30 "no dvalid at conversion 30"
    esker::transitions::read [makeFile [join $lines \n] codes_dvalid.txt]
} -returnCodes error -match glob -result {*unreadable line "no dvalid at conversion 30"}

test read-4 {a garbled code fails} -body {
    set codes [converter {low 0.0 mid 0.0 high 0.0}]
    lset codes 5 8x
    esker::transitions::read [record codes_garbled.txt $codes]
} -returnCodes error -match glob -result {*unreadable line "5 8x"}

test read-5 {a run cut short fails} -body {
    esker::transitions::read [record codes_short.txt [lrange [converter {low 0.0 mid 0.0 high 0.0}] 0 49]]
} -returnCodes error -match glob -result {*50 lines, expected 77}

# the bench's post script

proc post {directory} {
    global root
    set here [pwd]
    cd $root
    set ::env(SIGNOFF_DIR) $directory
    set status [catch {exec [info nameofexecutable] bench/transitions_post.tcl 2>@1} output]
    cd $here
    return [list $status $output]
}

test post-1 {figures of a case with the codes pulled toward mid-scale and the first conversion one code high} -body {
    set directory [makeDirectory post_leak]
    file copy -force [file join $root tests cases transitions_leak.codes] [file join $directory codes.txt]
    post $directory
} -result {0 {low_lsb = -0.6250
mid_lsb = 0.3750
high_lsb = 1.5000
low_shift_lsb = -1.0000
high_shift_lsb = -1.1250
end_shift_lsb = 1.1250
gain_error_lsb = 2.1250
first_code_change = 1}}

test post-2 {a run without codes fails} -body {
    set directory [makeDirectory post_empty]
    post $directory
} -match glob -result {1 {transitions: *codes.txt is missing*}}

test post-3 {a code far outside its window fails} -body {
    set directory [makeDirectory post_outside]
    set codes [converter {low 0.0 mid 0.0 high 0.0}]
    lset codes 70 1012
    file copy -force [record codes_outside.txt $codes] [file join $directory codes.txt]
    post $directory
} -match glob -result {1 {transitions: transition 1016: codes turn back from 1017 to 1012 at point 21*}}

cleanupTests
