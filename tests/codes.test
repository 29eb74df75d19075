package require Tcl 8.6-
package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib codes.tcl]
source [file join $root bench lib inl.tcl]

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

# reading the converter's codes

test codes-load-1 {codes come back in conversion order} -body {
    set file [makeFile "0 64\n1 192\n2 1023" codes_good.txt]
    esker::codes::load $file 3
} -result {64 192 1023}

test codes-load-2 {a missing file fails} -body {
    esker::codes::load [file join [temporaryDirectory] no_such_codes.txt] 3
} -returnCodes error -match glob -result {*is missing}

test codes-load-3 {a conversion without dvalid fails} -body {
    set file [makeFile "0 64\nno dvalid at conversion 1\n2 300" codes_dvalid.txt]
    esker::codes::load $file 3
} -returnCodes error -match glob -result {*unreadable line*}

test codes-load-4 {a short record fails} -body {
    set file [makeFile "0 64\n1 192" codes_short.txt]
    esker::codes::load $file 3
} -returnCodes error -match glob -result {*2 lines, expected 3}

test codes-load-5 {conversions out of order fail} -body {
    set file [makeFile "0 64\n2 192\n1 300" codes_order.txt]
    esker::codes::load $file 3
} -returnCodes error -match glob -result {*conversion 2 where 1 was expected}

test codes-load-6 {a code beyond ten bits fails} -body {
    set file [makeFile "0 64\n1 1024" codes_range.txt]
    esker::codes::load $file 2
} -returnCodes error -match glob -result {*outside 0..1023}

# shift against the reference conversion

test codes-shift-1 {largest shift, larger one last} -body {
    esker::codes::largest_shift {768 769 767 771}
} -result 3

test codes-shift-2 {largest shift, larger one first and negative} -body {
    esker::codes::largest_shift {768 765 769 767}
} -result 3

test codes-shift-3 {the reference is the first code, not the middle} -body {
    esker::codes::largest_shift {770 768 768 768}
} -result 2

test codes-shift-4 {no shift} -body {
    esker::codes::largest_shift {512 512 512 512}
} -result 0

test codes-shift-5 {a reference alone fails} -body {
    esker::codes::largest_shift {512}
} -returnCodes error -match glob -result {*at least one more code}

# model against transistors, conversion by conversion

test codes-difference-1 {largest difference, larger one last and of the second list} -body {
    esker::codes::largest_difference {64 192 320 448} {64 193 320 450}
} -result 2

test codes-difference-2 {largest difference, larger one first and of the first list} -body {
    esker::codes::largest_difference {67 192 321 448} {64 192 320 448}
} -result 3

test codes-difference-3 {codes are paired by conversion, not sorted} -body {
    esker::codes::largest_difference {64 192} {192 64}
} -result 128

test codes-difference-4 {lists of unequal length fail} -body {
    esker::codes::largest_difference {64 192 320} {64 192}
} -returnCodes error -match glob -result {*cannot be compared}

test codes-difference-5 {empty lists fail} -body {
    esker::codes::largest_difference {} {}
} -returnCodes error -match glob -result {*cannot be compared}

test codes-difference-6 {a word among the codes fails} -body {
    esker::codes::largest_difference {64 none} {64 192}
} -returnCodes error -match glob -result {*is not a code}

# input breakpoints of a ramp deck

test codes-inputs-1 {breakpoints of both sources, continuation lines joined, times in ns} -body {
    esker::codes::ramp_inputs "title\nvinp a 0 pwl(0 0.25 100n 0.25\n+ 100.1n 1.0)\nvinn b 0 pwl(0 0.75 100n 0.75\n+ 100.1n 0.0)\n"
} -result {{0.0 0.25 0.75} {100 0.25 0.75} {100.1 1.0 0.0}}

test codes-inputs-2 {a source missing fails} -body {
    esker::codes::ramp_inputs "title\nvinp a 0 pwl(0 0.25 100n 0.25)\n"
} -returnCodes error -match glob -result {no pwl source vinn}

test codes-inputs-3 {sources with different times fail} -body {
    esker::codes::ramp_inputs "vinp a 0 pwl(0 0.25 100n 0.25)\nvinn b 0 pwl(0 0.75 90n 0.75)\n"
} -returnCodes error -match glob -result {*do not share*}

test codes-inputs-4 {a time in another unit fails} -body {
    esker::codes::ramp_inputs "vinp a 0 pwl(0 0.25 1u 0.25)\nvinn b 0 pwl(0 0.75 1u 0.75)\n"
} -returnCodes error -match glob -result {*unreadable breakpoint*}

test codes-inputs-5 {an odd list of values fails} -body {
    esker::codes::ramp_inputs "vinp a 0 pwl(0 0.25 100n)\nvinn b 0 pwl(0 0.75 100n)\n"
} -returnCodes error -result {vinp: the pwl has no whole list of breakpoints}

# ramp points of the ramp bench

test ramp-1 {15/16 LSB above the ideal transitions from -7/8 to +7/8 of VREF} -match near -body {
    set pairs [esker::codes::ramp_pairs {64 192 320 448 576 704 832 960}]
    concat [lindex $pairs 0] [lindex $pairs 3] [lindex $pairs end]
} -result {-0.8731689453125 64 -0.1231689453125 448 0.8768310546875 960}

test ramp-1.1 {the ramp deck holds those inputs at each sampling edge, within 2 uV} -body {
    set channel [open [file join $root bench ramp_common.spice]]
    set rows [esker::codes::ramp_inputs [read $channel]]
    close $channel
    set pairs [esker::codes::ramp_pairs {0 0 0 0 0 0 0 0}]
    set errors {}
    for {set conversion 0} {$conversion < 8} {incr conversion} {
        set edge [expr {3156.25 + 1000.0 * $conversion}]
        set held {}
        foreach row $rows {
            if {[lindex $row 0] <= $edge} {
                set held $row
            }
        }
        set input [expr {[lindex $held 1] - [lindex $held 2]}]
        lappend errors [expr {abs($input - [lindex $pairs $conversion 0]) < 2e-6}]
    }
    set errors
} -result {1 1 1 1 1 1 1 1}

test ramp-2 {codes on the line, then one 2 LSB high} -match near -body {
    list [esker::inl::endpoint [esker::codes::ramp_pairs {64 192 320 448 576 704 832 960}]] \
        [esker::inl::endpoint [esker::codes::ramp_pairs {64 192 320 450 576 704 832 960}]]
} -result {0.0 2.0}

test ramp-3 {seven codes fail} -body {
    esker::codes::ramp_pairs {64 192 320 448 576 704 832}
} -returnCodes error -match glob -result {*8 conversions, got 7 codes}

cleanupTests
