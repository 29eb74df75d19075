package require Tcl 8.6-
package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench trimdac_mismatch.tcl]

customMatch near {apply {{expected actual} {
    expr {abs($expected - $actual) <= 1e-9 * max(1.0, abs($expected))}
}}}

# thirty steps, every one at base mV except those in changes (index value)
proc bank {base {changes {}}} {
    set values [lrepeat 30 $base]
    foreach {index value} $changes {
        lset values $index $value
    }
    return $values
}

# the tail of a trimdac log as ngspice prints it
proc log {values {figures 1}} {
    set lines [list "trip                =  3.057831e-02" \
        [string repeat - 80] "Index   steps           " [string repeat - 80]]
    set index 0
    foreach value $values {
        lappend lines "$index\t$value\t"
        incr index
    }
    if {$figures} {
        lappend lines "range_mv = 30.5783" "step_mv = 2.03855" "step_max_mv = 2.0659"
    } else {
        lappend lines "error: a trip point was not found where it was expected"
    }
    return [join $lines \n]
}

proc run {args} {
    global root
    exec [info nameofexecutable] [file join $root bench trimdac_mismatch.tcl] {*}$args
}

# reading a log

test read-1.1 {steps of a log in order} -setup {
    set file [makeFile [log [bank 2.0 {0 1.5 29 2.5}]] good.log]
} -body {
    set values [esker::trimsteps::steps $file]
    list [llength $values] [lindex $values 0] [lindex $values 1] [lindex $values 29]
} -cleanup {
    removeFile good.log
} -result {30 1.5 2.0 2.5}

test read-2.1 {missing log} -body {
    esker::trimsteps::steps [file join [temporaryDirectory] absent.log]
} -returnCodes error -match glob -result {*absent.log is missing}

test read-2.2 {garbled step} -setup {
    set file [makeFile [log [bank 2.0 {7 2.0e-0x}]] garbled.log]
} -body {
    esker::trimsteps::steps $file
} -cleanup {
    removeFile garbled.log
} -returnCodes error -match glob -result {*not a finite number*}

test read-2.3 {table cut short} -setup {
    set file [makeFile [log [lrange [bank 2.0] 0 28]] short.log]
} -body {
    esker::trimsteps::steps $file
} -cleanup {
    removeFile short.log
} -returnCodes error -match glob -result {*step 29 missing*}

test read-2.4 {run whose trip points were not found} -setup {
    set file [makeFile [log [bank 2.0] 0] failed.log]
} -body {
    esker::trimsteps::steps $file
} -cleanup {
    removeFile failed.log
} -returnCodes error -match glob -result {*reported an error*}

test read-2.5 {log without a table} -setup {
    set file [makeFile "range_mv = 30.5\nstep_mv = 2.0" empty.log]
} -body {
    esker::trimsteps::steps $file
} -cleanup {
    removeFile empty.log
} -returnCodes error -match glob -result {*0 tables of steps*}

test read-2.6 {nan step} -setup {
    set file [makeFile [log [bank 2.0 {3 nan}]] nan.log]
} -body {
    esker::trimsteps::steps $file
} -cleanup {
    removeFile nan.log
} -returnCodes error -match glob -result {*not a finite number*}

# spread and extremes

test summary-1.1 {spread of one step over three runs} -match near -body {
    set result [esker::trimsteps::summary [list \
        [list a [bank 2.0 {4 1.9}]] [list b [bank 2.0 {4 2.0}]] [list c [bank 2.0 {4 2.1}]]]]
    lindex [dict get $result sigmas] 4
} -result 0.1

test summary-1.2 {mean of one step over three runs} -match near -body {
    set result [esker::trimsteps::summary [list \
        [list a [bank 2.0 {4 1.9}]] [list b [bank 2.0 {4 2.0}]] [list c [bank 2.0 {4 2.4}]]]]
    lindex [dict get $result means] 4
} -result 2.1

test summary-1.3 {equal runs have no spread} -match near -body {
    set result [esker::trimsteps::summary [list [list a [bank 2.0]] [list b [bank 2.0]]]]
    lindex [dict get $result worst_sigma] 0
} -result 0.0

test summary-1.4 {largest step after the smaller one} -body {
    set result [esker::trimsteps::summary [list \
        [list a [bank 2.0 {3 2.4}]] [list b [bank 2.0 {20 2.7}]]]]
    dict get $result largest
} -result {2.7 b n 6}

test summary-1.5 {largest step before the smaller one} -body {
    set result [esker::trimsteps::summary [list \
        [list a [bank 2.0 {20 2.7}]] [list b [bank 2.0 {3 2.4}]]]]
    dict get $result largest
} -result {2.7 a n 6}

test summary-1.6 {smallest step in either order} -body {
    set first [esker::trimsteps::summary [list \
        [list a [bank 2.0 {14 1.2}]] [list b [bank 2.0 {0 1.6}]]]]
    set second [esker::trimsteps::summary [list \
        [list a [bank 2.0 {0 1.6}]] [list b [bank 2.0 {14 1.2}]]]]
    list [dict get $first smallest] [dict get $second smallest]
} -result {{1.2 a p 15} {1.2 b p 15}}

test summary-1.7 {worst spread names its bank and unit} -body {
    set result [esker::trimsteps::summary [list \
        [list a [bank 2.0 {2 1.8 17 1.5}]] [list b [bank 2.0 {2 2.2 17 2.5}]]]]
    lrange [dict get $result worst_sigma] 1 2
} -result {n 3}

test summary-2.1 {monotonic banks} -body {
    set result [esker::trimsteps::summary [list [list a [bank 2.0]] [list b [bank 1.5]]]]
    list [dict get $result nonmonotonic] [dict get $result reversed]
} -result {{} {}}

test summary-2.2 {a step of swapped sign makes its bank non-monotonic} -body {
    set result [esker::trimsteps::summary [list \
        [list a [bank 2.0]] [list b [bank 2.0 {9 -0.3}]]]]
    list [dict get $result nonmonotonic] [dict get $result reversed]
} -result {{{b p}} {{-0.3 b p 10}}}

test summary-2.3 {swapped sign in bank n, two steps, one bank} -body {
    set result [esker::trimsteps::summary [list \
        [list a [bank 2.0 {15 -2.0 29 -1.0}]] [list b [bank 2.0]]]]
    list [dict get $result nonmonotonic] [dict get $result smallest]
} -result {{{a n}} {-2.0 a n 1}}

test summary-2.4 {a zero step is not monotonic} -body {
    set result [esker::trimsteps::summary [list [list a [bank 2.0 {5 0.0}]] [list b [bank 2.0]]]]
    dict get $result nonmonotonic
} -result {{a p}}

test summary-3.1 {one run has no spread} -body {
    esker::trimsteps::summary [list [list a [bank 2.0]]]
} -returnCodes error -match glob -result {*at least 2 runs*}

test summary-3.2 {run with too few steps} -body {
    esker::trimsteps::summary [list [list a [bank 2.0]] [list b [lrange [bank 2.0] 0 28]]]
} -returnCodes error -match glob -result {b: 29 steps, expected 30}

# command line

test main-1.1 {figures of two logs} -setup {
    set one [makeFile [log [bank 2.0 {4 1.9 21 2.6}]] one.log]
    set two [makeFile [log [bank 2.0 {4 2.1}]] two.log]
} -body {
    set lines [split [run -count 2 $one $two] \n]
    lrange $lines end-3 end
} -cleanup {
    removeFile one.log
    removeFile two.log
} -result {{step_sigma_max_mv = 0.4243} {step_max_mv = 2.6000} {step_min_mv = 1.9000} {nonmonotonic_banks = 0}}

test main-1.2 {a reversed step is listed and counted} -setup {
    set one [makeFile [log [bank 2.0 {12 -0.5}]] one.log]
    set two [makeFile [log [bank 2.0]] two.log]
} -body {
    set output [run -count 2 $one $two]
    list [regexp {step not in the trim direction: \S*one.log, bank p unit 13, -0.5000 mV} $output] \
        [lindex [split $output \n] end]
} -cleanup {
    removeFile one.log
    removeFile two.log
} -result {1 {nonmonotonic_banks = 1}}

test main-2.1 {fewer logs than the count} -setup {
    set one [makeFile [log [bank 2.0]] one.log]
    set two [makeFile [log [bank 2.0]] two.log]
} -body {
    run -count 3 $one $two
} -cleanup {
    removeFile one.log
    removeFile two.log
} -returnCodes error -match glob -result {*expected 3 logs, got 2*}

test main-2.2 {a missing log fails the command} -setup {
    set one [makeFile [log [bank 2.0]] one.log]
} -body {
    run -count 2 $one [file join [temporaryDirectory] absent.log]
} -cleanup {
    removeFile one.log
} -returnCodes error -match glob -result {*absent.log is missing*}

test main-2.3 {a glob that matched nothing} -body {
    run -count 30 {build/none/tt_sample_*/run.log}
} -returnCodes error -match glob -result {*expected 30 logs, got 1*}

cleanupTests
