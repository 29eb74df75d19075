package require Tcl 8.6-
package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench vref_impedance.tcl]

# codes of an ideal converter whose transitions lie off their ideal positions by the given LSB
proc transition_codes {deviations} {
    set codes {}
    foreach row [esker::transitions::plan] {
        lassign $row name code position
        if {$name eq "first"} {
            set name low
        }
        lappend codes [expr {int(floor($position - [dict get $deviations $name]))}]
    }
    return $codes
}

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc record {codes} {
    set lines {}
    set conversion 0
    foreach code $codes {
        lappend lines "$conversion $code"
        incr conversion
    }
    return [join $lines \n]\n
}

# a run folder: rref -> {ramp codes, transition deviations, printed rref}
proc run {name runs} {
    set directory [makeDirectory $name]
    dict for {rref run} $runs {
        lassign $run ramp deviations printed
        set folder tt_rref_$rref
        write [file join $directory spec ramp $folder transistors codes.txt] [record $ramp]
        write [file join $directory spec transitions $folder codes.txt] [record [transition_codes $deviations]]
        write [file join $directory spec transitions $folder run.log] "rref_ohm = $printed\nend_shift_lsb = 0\n"
    }
    return $directory
}

set exact {64 192 320 448 576 704 832 960}
set flat {low 0.0 mid 0.0 high 0.0}

test ideal-1 {the ramp's ideal codes are its code centres} -body {
    esker::vref::ideal_codes
} -result {64 192 320 448 576 704 832 960}

test rows-1 {rows in ascending resistance, not in the order of the names} -body {
    set directory [run rows_order [dict create \
        200.0 [list $exact $flat 200] 1000.0 [list {64 192 320 448 576 704 832 958} {low 0.5 mid 0.0 high -0.25} 1000] \
        2.0 [list $exact $flat 2] 50.0 [list $exact $flat 50]]]
    set values {}
    foreach row [esker::vref::rows $directory] {
        lappend values [dict get $row rref]
    }
    set values
} -result {2.0 50.0 200.0 1000.0}

test rows-2 {differences from the ideal codes, inl and the transition figures of one run} -body {
    set directory [run rows_figures [dict create \
        1000.0 [list {64 191 320 448 576 704 834 960} {low 0.5 mid 0.0 high -0.25} 1000]]]
    set row [lindex [esker::vref::rows $directory] 0]
    list [dict get $row differences] [dict get $row inl_lsb] [dict get $row gain_error_lsb] [dict get $row end_shift_lsb]
} -result {{0 -1 0 0 0 0 2 0} 2.0 -0.75 0.5}

test rows-3 {the worst end is taken from either side} -body {
    set directory [run rows_worst [dict create \
        2.0 [list $exact {low 0.25 mid 0.0 high -0.625} 2] 50.0 [list $exact {low 0.875 mid 0.125 high 0.0} 50]]]
    set values {}
    foreach row [esker::vref::rows $directory] {
        lappend values [dict get $row end_shift_lsb]
    }
    set values
} -result {0.625 0.75}

test rows-4 {a transitions run made at another resistance than its folder's fails} -body {
    esker::vref::rows [run rows_mismatch [dict create 50.0 [list $exact $flat 2]]]
} -returnCodes error -match glob -result {*ran at rref 2, its folder says 50.0}

test rows-5 {a transitions run without its printed resistance fails} -body {
    set directory [run rows_unprinted [dict create 50.0 [list $exact $flat 50]]]
    write [file join $directory spec transitions tt_rref_50.0 run.log] "end_shift_lsb = 0\n"
    esker::vref::rows $directory
} -returnCodes error -match glob -result {*no rref_ohm line}

test rows-6 {a resistance with a ramp and no transitions run fails} -body {
    set directory [run rows_missing [dict create 2.0 [list $exact $flat 2] 50.0 [list $exact $flat 50]]]
    file delete -force [file join $directory spec transitions tt_rref_50.0]
    esker::vref::rows $directory
} -returnCodes error -match glob -result {ramp ran at rref 2.0 50.0, transitions at 2.0}

test rows-7 {a garbled ramp code fails} -body {
    set directory [run rows_garbled [dict create 2.0 [list $exact $flat 2]]]
    write [file join $directory spec ramp tt_rref_2.0 transistors codes.txt] "0 64\n1 192\n2 3x0\n3 448\n4 576\n5 704\n6 832\n7 960\n"
    esker::vref::rows $directory
} -returnCodes error -match glob -result {*unreadable line "2 3x0"}

test rows-8 {a folder without runs fails} -body {
    esker::vref::rows [makeDirectory rows_none]
} -returnCodes error -match glob -result {no runs of ramp with rref*}

test rows-9 {runs spread over two folders come together, a resistance run twice fails} -body {
    set first [run rows_split_a [dict create 2.0 [list $exact $flat 2]]]
    set second [run rows_split_b [dict create 50.0 [list $exact $flat 50]]]
    set values {}
    foreach row [esker::vref::rows [list $second $first]] {
        lappend values [dict get $row rref]
    }
    lappend values [catch {esker::vref::rows [list $first $first]} message] $message
} -match glob -result {2.0 50.0 1 {ramp ran twice at rref 2.0:*}}

test rows-10 {a transition outside its window leaves the row without its transition figures} -body {
    set directory [run rows_window [dict create 200.0 [list $exact {low 2.0 mid 0.375 high -1.125} 200]]]
    set row [lindex [esker::vref::rows $directory] 0]
    list [dict get $row inl_lsb] [dict exists $row gain_error_lsb] [dict get $row failure]
} -result {0.0 0 {transition 8 lies above its window (the highest code is 7)}}

test table-2 {a row without transition figures says why} -body {
    set directory [run table_window [dict create 200.0 [list $exact {low 2.0 mid 0.375 high -1.125} 200]]]
    lindex [split [esker::vref::table [esker::vref::rows $directory]] \n] end
} -result {| 200 | 64 192 320 448 576 704 832 960 | +0 +0 +0 +0 +0 +0 +0 +0 | 0.000 | not measured: transition 8 lies above its window (the highest code is 7) | not measured |}

test main-1 {the script prints the table and fails when a row is not measured} -body {
    set good [run main_good [dict create 2.0 [list $exact $flat 2]]]
    set bad [run main_bad [dict create 200.0 [list $exact {low 2.0 mid 0.375 high -1.125} 200]]]
    set script [file join $root bench vref_impedance.tcl]
    list [catch {exec [info nameofexecutable] $script $good} output] [llength [split $output \n]] \
        [catch {exec [info nameofexecutable] $script $good $bad 2>@1} output] \
        [string match "*| 200 |*rref 200.0: transition 8 lies above*" $output]
} -result {0 3 1 1}

test main-2 {a missing run folder fails without a table} -body {
    list [catch {exec [info nameofexecutable] [file join $root bench vref_impedance.tcl] \
        [file join [temporaryDirectory] no_such_run] 2>@1} output] $output
} -match glob -result {1 {vref_impedance: no runs of ramp*}}

test table-1 {one line a resistance} -body {
    set directory [run table [dict create \
        2.0 [list $exact $flat 2] 1000.0 [list {64 192 320 448 576 704 831 960} {low 0.5 mid 0.0 high -0.25} 1000]]]
    esker::vref::table [esker::vref::rows $directory]
} -result {| VREF source (ohm) | Ramp codes | Against 64 192 320 448 576 704 832 960 | inl_lsb | gain_error_lsb | end_shift_lsb |
| --- | --- | --- | --- | --- | --- |
| 2 | 64 192 320 448 576 704 832 960 | +0 +0 +0 +0 +0 +0 +0 +0 | 0.000 | +0.000 | 0.000 |
| 1000 | 64 192 320 448 576 704 831 960 | +0 +0 +0 +0 +0 +0 -1 +0 | 1.000 | -0.750 | 0.500 |}

cleanupTests
