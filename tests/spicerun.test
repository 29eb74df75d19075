package require Tcl 8.6-
package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib spicerun.tcl]

# figures echoed by a deck

test figures-1 {values by name, whatever their order in the log} -body {
    set file [makeFile "Circuit: ramp\niavdd_ua = 47.86\ncal_cycles = 27.92\nNote: done" figures_good.log]
    set values [esker::spicerun::figures $file {cal_cycles iavdd_ua}]
    list [dict get $values cal_cycles] [dict get $values iavdd_ua]
} -result {27.92 47.86}

test figures-2 {a name that only begins another line is not read} -body {
    set file [makeFile "cal_cycles_late = 3\ncal_cycles = 28" figures_prefix.log]
    dict get [esker::spicerun::figures $file cal_cycles] cal_cycles
} -result 28

test figures-3 {a missing name fails} -body {
    set file [makeFile "cal_cycles = 28" figures_missing.log]
    esker::spicerun::figures $file {cal_cycles iavdd_ua}
} -returnCodes error -match glob -result {*no value for iavdd_ua}

test figures-4 {a name given twice fails} -body {
    set file [makeFile "cal_cycles = 28\ncal_cycles = 29" figures_twice.log]
    esker::spicerun::figures $file cal_cycles
} -returnCodes error -match glob -result {*cal_cycles given 2 times}

test figures-5 {a garbled value fails} -body {
    set file [makeFile "iavdd_ua = 47.8.6" figures_garbled.log]
    esker::spicerun::figures $file iavdd_ua
} -returnCodes error -match glob -result {*not a finite number*}

test figures-6 {a missing log fails} -body {
    esker::spicerun::figures [file join [temporaryDirectory] no_such.log] cal_cycles
} -returnCodes error -match glob -result {*is missing}

cleanupTests
