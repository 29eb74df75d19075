package require Tcl 8.6-
package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib bgtrim.tcl]

proc hold {level count} {
    return [lrepeat $count $level]
}

# trim code and signed level

test level-1 {bank n codes are positive levels} -body {
    list [esker::bgtrim::level 19] [esker::bgtrim::level 31]
} -result {3 15}

test level-2 {bank p codes are negative levels} -body {
    list [esker::bgtrim::level 3] [esker::bgtrim::level 15]
} -result {-3 -15}

test level-3 {both signs of magnitude 0 are level 0} -body {
    list [esker::bgtrim::level 0] [esker::bgtrim::level 16]
} -result {0 0}

test level-4 {a code beyond five bits fails} -body {
    esker::bgtrim::level 32
} -returnCodes error -match glob -result {*not a trim code*}

test level-5 {a garbled code fails} -body {
    esker::bgtrim::level 1x
} -returnCodes error -match glob -result {*not a trim code*}

test code-1 {levels of both signs} -body {
    list [esker::bgtrim::code 2] [esker::bgtrim::code -2] [esker::bgtrim::code 0]
} -result {18 2 0}

test code-2 {every level comes back} -body {
    set wrong {}
    for {set level -15} {$level <= 15} {incr level} {
        if {[esker::bgtrim::level [esker::bgtrim::code $level]] != $level} {
            lappend wrong $level
        }
    }
    set wrong
} -result {}

test code-3 {a level beyond the banks fails} -body {
    esker::bgtrim::code -16
} -returnCodes error -match glob -result {*not a trim level*}

# frames until the loop is back

test frames-1 {one step after 16 frames} -body {
    esker::bgtrim::frames [concat [hold 4 16] [hold 3 35]] 3
} -result 16

test frames-2 {one step after 8 frames} -body {
    esker::bgtrim::frames [concat [hold 4 8] [hold 3 43]] 3
} -result 8

test frames-3 {a visit that leaves again does not count} -body {
    esker::bgtrim::frames [concat [hold 4 16] [hold 3 16] [hold 4 3] [hold 3 16]] 3
} -result 35

test frames-4 {a code that never comes back fails any frame count} -body {
    esker::bgtrim::frames [concat [hold 4 16] [hold 5 35]] 3
} -result 52

test frames-5 {a code that leaves in the last frame has not settled} -body {
    esker::bgtrim::frames [concat [hold 4 16] [hold 3 34] 4] 3
} -result 52

test frames-6 {the step goes to the target, not away from it} -body {
    list [esker::bgtrim::frames [concat [hold -1 16] [hold 0 35]] 0] \
        [esker::bgtrim::frames [concat [hold -1 16] [hold 0 35]] -2]
} -result {16 52}

test frames-7 {a loop that starts at the target} -body {
    esker::bgtrim::frames [hold 3 51] 3
} -result 0

test frames-8 {no readings fail} -body {
    esker::bgtrim::frames {} 3
} -returnCodes error -match glob -result {no frames}

# changes in the last frames

test late-1 {a step at the end of the frame before the window is outside} -body {
    esker::bgtrim::late_changes [concat [hold 4 16] [hold 3 33]] 32
} -result 0

test late-2 {a step at the end of the window's first frame is inside} -body {
    esker::bgtrim::late_changes [concat [hold 4 17] [hold 3 32]] 32
} -result 1

test late-3 {a step in the last frame counts} -body {
    esker::bgtrim::late_changes [concat [hold 3 48] 4] 32
} -result 1

test late-4 {a step away and back counts twice} -body {
    list [esker::bgtrim::late_changes [concat [hold 3 30] [hold 4 10] [hold 3 11]] 32] \
        [esker::bgtrim::late_changes [concat [hold 3 30] [hold 2 10] [hold 3 11]] 32]
} -result {2 2}

test late-5 {a record shorter than the window fails} -body {
    esker::bgtrim::late_changes [hold 3 32] 32
} -returnCodes error -match glob -result {*cannot hold the last 32 frames}

# reading the codes of a run

test readings-1 {codes in frame order} -body {
    set file [makeFile "0 17\n1 17\n2 16\n3 1" codes_good.txt]
    esker::bgtrim::readings $file
} -result {17 17 16 1}

test readings-2 {a missing file fails} -body {
    esker::bgtrim::readings [file join [temporaryDirectory] no_such_codes.txt]
} -returnCodes error -match glob -result {*no_such_codes.txt*}

test readings-3 {a frame out of order fails} -body {
    set file [makeFile "0 17\n2 17\n1 16" codes_order.txt]
    esker::bgtrim::readings $file
} -returnCodes error -match glob -result {*frame 1 expected, got "2"}

test readings-4 {a line without a code fails} -body {
    set file [makeFile "0 17\n1\n2 16" codes_short.txt]
    esker::bgtrim::readings $file
} -returnCodes error -match glob -result {*no column 1*}

test readings-5 {a garbled code fails} -body {
    set file [makeFile "0 17\n1 nan\n2 16" codes_garbled.txt]
    esker::bgtrim::readings $file
} -returnCodes error -match glob -result {*not a finite number*}

test readings-6 {a code that is not whole fails} -body {
    set file [makeFile "0 17\n1 16.5" codes_half.txt]
    esker::bgtrim::readings $file
} -returnCodes error -match glob -result {*not whole*}

test readings-7 {a code beyond five bits fails} -body {
    set file [makeFile "0 17\n1 32" codes_range.txt]
    esker::bgtrim::readings $file
} -returnCodes error -match glob -result {*not a trim code*}

test readings-8 {an empty record fails} -body {
    set file [makeFile "" codes_empty.txt]
    esker::bgtrim::readings $file
} -returnCodes error -match glob -result {*no frames}

cleanupTests
