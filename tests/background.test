package require Tcl 8.6-
package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib background.tcl]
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

# 2 mV steps, half units of 1 mV, no latch offset
set ideal [esker::background::params [file join $root tests cases logic.params]]

# the same tables with a latch offset of -0.5 mV
set shifted [dict replace $ideal offset_v -0.0005]

proc frames {params rows} {
    set result {}
    foreach {level shift} $rows {
        lappend result [list $level $shift [expr {[esker::background::trip $params $level] \
            + [dict get $params offset_v] + $shift}]]
    }
    return $result
}

proc table {name text} {
    return [makeFile [string trimleft $text \n] $name]
}

# parameter file

test params-1 {trip tables and offset are read} -body {
    list [dict get $ideal trip_nh1] [dict get $ideal trip_ph15] [dict get $ideal offset_v]
} -result {1.0000e-03 -2.9000e-02 0}

test params-2 {a missing file fails} -body {
    esker::background::params [file join [temporaryDirectory] no_such.params]
} -returnCodes error -match glob -result {*is missing}

test params-3 {a garbled value fails} -body {
    esker::background::params [makeFile "offset_v 0\ntrip_p0 zero" garbled.params]
} -returnCodes error -match glob -result {*unreadable line "trip_p0 zero"}

test params-4 {a name given twice fails} -body {
    esker::background::params [makeFile "offset_v 0\noffset_v 1e-3" twice.params]
} -returnCodes error -match glob -result {*offset_v given twice}

test params-5 {a missing trip point fails} -body {
    set text [regsub -line {^trip_nh15 .*$} [viewFile [file join $root tests cases logic.params]] {}]
    esker::background::params [makeFile $text short.params]
} -returnCodes error -match glob -result {*no value for trip_nh15}

# trim codes

test level-1 {sign 1 is a positive level} -body {
    esker::background::level 10011
} -result 3

test level-2 {sign 0 is a negative level} -body {
    esker::background::level 00011
} -result -3

test level-3 {both zero codes and both ends} -body {
    lmap code {10000 00000 11111 01111 10110} {esker::background::level $code}
} -result {0 0 15 -15 6}

test level-4 {four bits fail} -body {
    esker::background::level 1001
} -returnCodes error -match glob -result {*not a five-bit trim code}

test level-5 {a digit that is no bit fails} -body {
    esker::background::level 10021
} -returnCodes error -match glob -result {*not a five-bit trim code}

# trip point of a level, half units off

test trip-1 {bank n above zero, bank p below, untrimmed at zero} -body {
    lmap level {3 -3 0 15} {esker::background::trip $ideal $level}
} -result {6.0000e-03 -6.0000e-03 0.0000e+00 3.0000e-02}

test trip-2 {a level beyond the range fails} -body {
    esker::background::trip $ideal 16
} -returnCodes error -match glob -result {*outside -15..15}

# boundaries between levels

test boundaries-1 {the search's rounding points, code 0 meeting code -1 at -1 mV} -match near -body {
    set bounds [esker::background::boundaries $ideal]
    list [llength $bounds] [lindex $bounds 0] [lindex $bounds 13] [lindex $bounds 14] \
        [lindex $bounds 15] [lindex $bounds end]
} -result {30 -0.029 -0.003 -0.001 0.001 0.029}

test boundaries-2 {a table that turns back fails} -body {
    esker::background::boundaries [dict replace $ideal trip_nh3 0.0025]
} -returnCodes error -match glob -result {boundary above level 2 *not above the one below it}

# ideal code of an offset

test ideal-1 {no offset holds code 0} -body {
    esker::background::ideal [esker::background::boundaries $ideal] 0.0
} -result 0

test ideal-2 {a positive offset asks for bank p, a negative one for bank n} -body {
    set bounds [esker::background::boundaries $ideal]
    list [esker::background::ideal $bounds 0.0042] [esker::background::ideal $bounds -0.0042]
} -result {-2 2}

test ideal-3 {half the offset is one level less} -body {
    set bounds [esker::background::boundaries $ideal]
    list [esker::background::ideal $bounds 0.0021] [esker::background::ideal $bounds 0.0084]
} -result {-1 -4}

test ideal-4 {a trip point on a boundary reads too high, as the comparator does} -body {
    set bounds [esker::background::boundaries $ideal]
    list [esker::background::ideal $bounds 0.001] [esker::background::ideal $bounds -0.001]
} -result {-1 0}

test ideal-5 {offsets beyond the range end at full code} -body {
    set bounds [esker::background::boundaries $ideal]
    list [esker::background::ideal $bounds 0.1] [esker::background::ideal $bounds -0.1]
} -result {-15 15}

test ideal-6 {a short list of boundaries fails} -body {
    esker::background::ideal {-0.001 0.001} 0.0
} -returnCodes error -match glob -result {2 boundaries, expected 30}

# frame record

test frames-1 {frames come back as level, shift and residual} -body {
    set file [makeFile "0 10001 0.000000e+00 2.000000e-03\n1 00010 4.000000e-07 -3.999600e-03" frames_good.txt]
    esker::background::frames $file 2
} -result {{1 0.000000e+00 2.000000e-03} {-2 4.000000e-07 -3.999600e-03}}

test frames-2 {a missing record fails} -body {
    esker::background::frames [file join [temporaryDirectory] no_such_frames.txt] 2
} -returnCodes error -match glob -result {*is missing}

test frames-3 {a short record fails} -body {
    esker::background::frames [makeFile "0 10001 0 2e-3" frames_short.txt] 2
} -returnCodes error -match glob -result {*1 lines, expected 2}

test frames-4 {frames out of order fail} -body {
    esker::background::frames [makeFile "1 10001 0 2e-3\n0 10001 0 2e-3" frames_order.txt] 2
} -returnCodes error -match glob -result {*frame 1 where 0 was expected}

test frames-5 {a garbled trim code fails} -body {
    esker::background::frames [makeFile "0 1x001 0 2e-3\n1 10001 0 2e-3" frames_code.txt] 2
} -returnCodes error -match glob -result {*frame 0: "1x001" is not a five-bit trim code}

test frames-6 {a garbled residual fails} -body {
    esker::background::frames [makeFile "0 10001 0 nan-ish\n1 10001 0 2e-3" frames_value.txt] 2
} -returnCodes error -match glob -result {*unreadable line*}

# figures of a record

test summary-1 {known record, down two steps and back} -match near -body {
    esker::background::summary $ideal [frames $ideal {0 0.0 0 0.0012 -1 0.0024 -1 0.0012 0 0.0}]
} -result {residual_mv 1.2 settle_frame 0 code_changes 2 steps_required 2 changes_per_step 1.0 ideal_residual_mv 0.8}

test summary-2 {the latch offset adds to the drift} -match near -body {
    esker::background::summary $shifted [frames $shifted {0 0.0 0 0.0012 -1 0.0024 0 0.0012 0 0.0}]
} -result {residual_mv 0.7 settle_frame 0 code_changes 2 steps_required 2 changes_per_step 1.0 ideal_residual_mv 0.7}

test summary-3 {frames before the first settle are left out} -match near -body {
    esker::background::summary $ideal [frames $ideal {2 0.0 1 0.0 0 0.0 0 0.0012 -1 0.0024}]
} -result {residual_mv 1.2 settle_frame 2 code_changes 3 steps_required 1 changes_per_step 3.0 ideal_residual_mv 0.8}

test summary-4 {larger residual negative and first} -match near -body {
    dict get [esker::background::summary $ideal \
        [frames $ideal {0 0.0 0 -0.0014 0 -0.0002 0 0.0009 -1 0.0024}]] residual_mv
} -result 1.4

test summary-5 {larger residual positive and last} -match near -body {
    dict get [esker::background::summary $ideal \
        [frames $ideal {-1 0.0024 -1 0.0020 -1 0.0013 0 0.0009 0 0.0013}]] residual_mv
} -result 1.3

test summary-6 {a toggling code counts every change against one step} -body {
    set figures [esker::background::summary $ideal \
        [frames $ideal {0 0.0009 -1 0.0011 0 0.0011 -1 0.0011 0 0.0011}]]
    list [dict get $figures code_changes] [dict get $figures steps_required] [dict get $figures changes_per_step]
} -result {4 1 4.0}

test summary-7 {a record that asks for no step fails} -body {
    esker::background::summary $ideal [frames $ideal {0 0.0 0 0.0005 0 0.0}]
} -returnCodes error -match glob -result {*asks for no step}

test summary-8 {a live code that never reaches the ideal one fails} -body {
    esker::background::summary $ideal [frames $ideal {1 0.0 1 0.0024}]
} -returnCodes error -match glob -result {*never reached the ideal code}

test summary-9 {a residual not of the trip table fails} -body {
    esker::background::summary $ideal {{2 0.0 -0.004} {2 0.0024 -0.0016}}
} -returnCodes error -match glob -result {frame 0: residual -0.004 V printed, 0.004 V from the trip table}

test summary-10 {a single frame fails} -body {
    esker::background::summary $ideal {{0 0.0 0.0}}
} -returnCodes error -match glob -result {*at least two frames}

# trim code of a converter run from CAL_DONE on

set header " time            done            trimcode       "

test trim-1 {changes during the search are not counted} -body {
    esker::background::trim_changes [table trim_search.txt "
$header
 0.0e+00 0.0e+00 0.0e+00
 1.0e-06 0.0e+00 8.0e+00
 2.0e-06 0.0e+00 1.2e+01
 3.0e-06 1.0e+00 1.2e+01
 4.0e-06 1.0e+00 1.2e+01
"]
} -result 0

test trim-2 {every change after CAL_DONE, a glitch as two} -body {
    esker::background::trim_changes [table trim_glitch.txt "
$header
 0.0e+00 0.0e+00 3.0e+00
 1.0e-06 1.0e+00 3.0e+00
 2.0e-06 1.0e+00 4.0e+00
 3.0e-06 1.0e+00 2.0e+01
 4.0e-06 1.0e+00 4.0e+00
 5.0e-06 1.0e+00 4.0e+00
"]
} -result 3

test trim-3 {a code that is no trim code fails} -body {
    esker::background::trim_changes [table trim_range.txt "
$header
 1.0e-06 1.0e+00 3.2e+01
"]
} -returnCodes error -match glob -result {*trim code 3.2e+01 at 1.0e-06 s is not one of 0..31}

test trim-4 {a code between two fails} -body {
    esker::background::trim_changes [table trim_half.txt "
$header
 1.0e-06 1.0e+00 1.25e+01
"]
} -returnCodes error -match glob -result {*trim code 1.25e+01 *}

test trim-5 {calibration that never ends fails} -body {
    esker::background::trim_changes [table trim_never.txt "
$header
 1.0e-06 0.0e+00 3.0e+00
 2.0e-06 0.0e+00 3.0e+00
"]
} -returnCodes error -match glob -result {*CAL_DONE never rises}

test trim-6 {CAL_DONE that falls again fails} -body {
    esker::background::trim_changes [table trim_falls.txt "
$header
 1.0e-06 1.0e+00 3.0e+00
 2.0e-06 0.0e+00 3.0e+00
"]
} -returnCodes error -match glob -result {*CAL_DONE falls at 2.0e-06 s}

test trim-7 {another table fails} -body {
    esker::background::trim_changes [table trim_header.txt "
 time            cal_done        trimcode
 1.0e-06 1.0e+00 3.0e+00
"]
} -returnCodes error -match glob -result {*is not "time done trimcode"}

test trim-8 {a garbled line fails} -body {
    esker::background::trim_changes [table trim_garbled.txt "
$header
 1.0e-06 1.0e+00
"]
} -returnCodes error -match glob -result {*unreadable line*}

test trim-9 {a missing table fails} -body {
    esker::background::trim_changes [file join [temporaryDirectory] no_such_trim.txt]
} -returnCodes error -match glob -result {*is missing}

# post-processing of bgramp

proc post {folder} {
    global root
    set status [catch {exec sh -c "cd '$root' && SIGNOFF_DIR='$folder' tclsh bench/bgramp_post.tcl" 2>@1} output]
    return [list $status $output]
}

test post-1 {bgramp prints both figures} -setup {
    set folder [makeDirectory bgramp_run]
    makeFile "0 64\n1 192\n2 320\n3 449\n4 576\n5 704\n6 832\n7 960" codes.txt $folder
    makeFile "$header\n 1.0e-06 1.0e+00 3.0e+00\n 2.0e-06 1.0e+00 4.0e+00" trim_codes.txt $folder
} -body {
    post $folder
} -result {0 {inl_lsb = 1.000
code_changes = 1}}

test post-2 {bgramp fails without the trim table} -setup {
    set folder [makeDirectory bgramp_short]
    makeFile "0 64\n1 192\n2 320\n3 448\n4 576\n5 704\n6 832\n7 960" codes.txt $folder
} -body {
    post $folder
} -match glob -result {1 {bgramp: *trim_codes.txt is missing*}}

cleanupTests
