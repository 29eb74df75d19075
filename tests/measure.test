package require Tcl 8.6-
package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
foreach script {inl offset enob} {
    source [file join $root bench lib $script.tcl]
}

customMatch near {apply {{expected actual} {
    expr {abs($expected - $actual) <= 1e-9 * max(1.0, abs($expected))}
}}}

proc ramp {count slope intercept {changes {}}} {
    set pairs {}
    for {set i 0} {$i < $count} {incr i} {
        set vin [expr {0.1 * $i}]
        set code [expr {$intercept + $slope * $vin}]
        if {[dict exists $changes $i]} {
            set code [expr {$code + [dict get $changes $i]}]
        }
        lappend pairs [list $vin $code]
    }
    return $pairs
}

proc sweep {from to step trip} {
    set pairs {}
    set count [expr {int(round(abs($to - $from) / $step))}]
    set sign [expr {$to > $from ? 1 : -1}]
    for {set i 0} {$i <= $count} {incr i} {
        set vid [expr {$from + $sign * $i * $step}]
        lappend pairs [list $vid [expr {$vid > $trip ? 1 : 0}]]
    }
    return $pairs
}

# quantised sine of count samples, cycles periods, amplitude in LSB of a bits converter
proc sine {count cycles amplitude bits {harmonic 0} {spur 0.0}} {
    set pi [expr {acos(-1.0)}]
    set middle [expr {2 ** ($bits - 1)}]
    set top [expr {2 ** $bits - 1}]
    set codes {}
    for {set n 0} {$n < $count} {incr n} {
        set phase [expr {2.0 * $pi * $cycles * $n / $count + 0.3}]
        set value [expr {$middle + $amplitude * sin($phase)}]
        if {$harmonic} {
            set value [expr {$value + $spur * sin($harmonic * $phase)}]
        }
        if {$bits > 0} {
            set value [expr {min($top, max(0, round($value)))}]
        }
        lappend codes $value
    }
    return $codes
}

proc run {script args} {
    global root
    exec [info nameofexecutable] [file join $root bench lib $script.tcl] {*}$args
}

# endpoint INL

test inl-1.1 {codes on the line give zero} -match near -body {
    esker::inl::endpoint [ramp 9 1000.0 100.0]
} -result 0.0

test inl-1.2 {end points set the line, not the ideal transfer} -match near -body {
    esker::inl::endpoint [ramp 9 713.0 -41.5]
} -result 0.0

test inl-1.3 {one code high by 3 LSB} -match near -body {
    esker::inl::endpoint [ramp 9 1000.0 100.0 {4 3}]
} -result 3.0

test inl-1.4 {one code low by 3 LSB} -match near -body {
    esker::inl::endpoint [ramp 9 1000.0 100.0 {4 -3}]
} -result 3.0

test inl-1.5 {larger error after the smaller one} -match near -body {
    esker::inl::endpoint [ramp 9 1000.0 100.0 {2 1.5 6 -2.25}]
} -result 2.25

test inl-1.6 {larger error before the smaller one} -match near -body {
    esker::inl::endpoint [ramp 9 1000.0 100.0 {2 -2.25 6 1.5}]
} -result 2.25

test inl-1.7 {bowed transfer measured from the chord} -match near -body {
    esker::inl::endpoint {{0 0} {1 1} {2 4} {3 9} {4 16}}
} -result 4.0

test inl-1.8 {falling ramp gives the same answer} -match near -body {
    esker::inl::endpoint [lreverse [ramp 9 1000.0 100.0 {4 3}]]
} -result 3.0

test inl-1.9 {an error at an end point moves the line} -match near -body {
    esker::inl::endpoint [ramp 5 10.0 0.0 {4 4}]
} -result 3.0

test inl-2.1 {two points are too few} -body {
    esker::inl::endpoint {{0 0} {1 10}}
} -returnCodes error -match glob -result {*at least 3 points*}

test inl-2.2 {garbled code} -body {
    esker::inl::endpoint {{0 0} {0.5 abc} {1 10}}
} -returnCodes error -match glob -result {*not a finite number*}

test inl-2.3 {garbled input} -body {
    esker::inl::endpoint {{0 0} {0.5,5} {1 10}}
} -returnCodes error -match glob -result {*not a (vin code) pair*}

test inl-2.4 {equal end inputs} -body {
    esker::inl::endpoint {{0.5 0} {0.2 5} {0.5 10}}
} -returnCodes error -match glob -result {*first and last input are equal*}

test inl-2.5 {missing code} -body {
    esker::inl::endpoint {{0 0} {0.5} {1 10}}
} -returnCodes error -match glob -result {*not a (vin code) pair*}

test inl-3.1 {command line prints a figure} -setup {
    set file [makeFile [join [ramp 9 1000.0 100.0 {4 -3}] \n] inl_ramp.txt]
} -body {
    run inl -name inl_lsb $file
} -cleanup {
    removeFile inl_ramp.txt
} -result {inl_lsb = 3.0000}

test inl-3.2 {command line fails on a garbled file} -setup {
    set file [makeFile "0 0\n0.5 x\n1 10" inl_bad.txt]
} -body {
    run inl $file
} -cleanup {
    removeFile inl_bad.txt
} -returnCodes error -match glob -result {*not a finite number*}

# trip point

test offset-1.1 {rising ramp, positive trip} -match near -body {
    esker::offset::trip [sweep -10e-3 10e-3 1e-3 2.5e-3]
} -result 2.5e-3

test offset-1.2 {rising ramp, negative trip} -match near -body {
    esker::offset::trip [sweep -10e-3 10e-3 1e-3 -3.5e-3]
} -result -3.5e-3

test offset-1.3 {falling ramp keeps the sign} -match near -body {
    esker::offset::trip [sweep 10e-3 -10e-3 1e-3 -3.5e-3]
} -result -3.5e-3

test offset-1.4 {falling ramp, positive trip} -match near -body {
    esker::offset::trip [sweep 10e-3 -10e-3 1e-3 2.5e-3]
} -result 2.5e-3

test offset-1.5 {midpoint of unequal steps} -match near -body {
    esker::offset::trip {{0.0 0} {1.0 0} {4.0 1} {5.0 1}}
} -result 2.5

test offset-1.6 {inverted polarity and repeated inputs} -match near -body {
    esker::offset::trip {{-2 1} {-2 1} {-1 1} {1 0} {1 0} {2 0}}
} -result 0.0

test offset-2.1 {no change} -body {
    esker::offset::trip [sweep -10e-3 10e-3 1e-3 20e-3]
} -returnCodes error -match glob -result {*never changes (stays at 0)*}

test offset-2.2 {two changes} -body {
    esker::offset::trip {{0 0} {1 1} {2 0} {3 0}}
} -returnCodes error -match glob -result {*changes 2 times*}

test offset-2.3 {three changes} -body {
    esker::offset::trip {{0 0} {1 1} {2 0} {3 1}}
} -returnCodes error -match glob -result {*changes 3 times*}

test offset-2.4 {comparator value that is not a decision} -body {
    esker::offset::trip {{0 0} {1 0.5} {2 1}}
} -returnCodes error -match glob -result {*neither 0 nor 1*}

test offset-2.5 {garbled input} -body {
    esker::offset::trip {{0 0} {1e-3x 0} {2 1}}
} -returnCodes error -match glob -result {*not a finite number*}

test offset-2.6 {input that turns back} -body {
    esker::offset::trip {{0 0} {1 0} {0.5 1} {2 1}}
} -returnCodes error -match glob -result {*turns at point 2*}

test offset-2.7 {missing comparator value} -body {
    esker::offset::trip {{0 0} {1} {2 1}}
} -returnCodes error -match glob -result {*not a (vid cmp) pair*}

test offset-2.8 {one point} -body {
    esker::offset::trip {{0 0}}
} -returnCodes error -match glob -result {*at least 2 points*}

test offset-3.1 {command line with threshold and scale} -setup {
    set lines {}
    foreach pair [sweep 10e-3 -10e-3 1e-3 -3.5e-3] {
        lassign $pair vid cmp
        lappend lines "1e-9 $vid 1e-9 [expr {1.2 * $cmp}]"
    }
    set file [makeFile [join $lines \n] offset_ramp.txt]
} -body {
    run offset -name offset_mv -columns {1 3} -threshold 0.6 -scale 1e3 $file
} -cleanup {
    removeFile offset_ramp.txt
} -result {offset_mv = -3.5}

test offset-3.2 {command line magnitude} -setup {
    set file [makeFile [join [sweep -10e-3 10e-3 1e-3 -3.5e-3] \n] offset_abs.txt]
} -body {
    run offset -name offset_mv -scale 1e3 -abs $file
} -cleanup {
    removeFile offset_abs.txt
} -result {offset_mv = 3.5}

# trim run record

proc trim_folder {name code after before} {
    set folder [makeDirectory $name]
    makeFile $code trim_code.txt $folder
    makeFile [join [sweep -4 4 0.25 $after] \n] trim_after.txt $folder
    makeFile [join [sweep 15 -15 1.0 $before] \n] trim_before.txt $folder
    return $folder
}

test offset-4.1 {trim run gives the code and both signed trip points} -setup {
    set folder [trim_folder trim_known "trim code 19 cal_done 1" -0.625 5.5]
} -body {
    esker::offset::trim_run $folder
} -cleanup {
    removeDirectory trim_known
} -result {19 -0.625 5.5}

test offset-4.2 {after and before are not swapped} -setup {
    set folder [trim_folder trim_order "trim code 3 cal_done 1" 1.125 -7.5]
} -body {
    lrange [esker::offset::trim_run $folder] 1 2
} -cleanup {
    removeDirectory trim_order
} -result {1.125 -7.5}

test offset-4.3 {unfinished calibration fails} -setup {
    set folder [trim_folder trim_open "trim code 0 cal_done 0" 0.125 1.5]
} -body {
    esker::offset::trim_run $folder
} -cleanup {
    removeDirectory trim_open
} -returnCodes error -match glob -result {calibration did not finish*}

test offset-4.4 {missing record fails} -setup {
    set folder [trim_folder trim_missing "trim code 2 cal_done 1" 0.125 1.5]
    file delete [file join $folder trim_after.txt]
} -body {
    esker::offset::trim_run $folder
} -cleanup {
    removeDirectory trim_missing
} -returnCodes error -match glob -result {*trim_after.txt*}

# binary searches of the trim bench

proc search_folder {name code lines} {
    set folder [makeDirectory $name]
    makeFile $code trim_code.txt $folder
    makeFile [join $lines \n] trim_search.txt $folder
    return $folder
}

set channel [open [file join $root bench trim.spice]]
set trim_deck [read $channel]
close $channel

test offset-5.1 {search gives the code and both signed trip points, in either order} -setup {
    set folder [search_folder search_known "trim code 18 cal_done 1" \
        {"before 7.5 31.5" "after -1.1875 3.9375"}]
} -body {
    esker::offset::search_run $folder
} -cleanup {
    removeDirectory search_known
} -result {18 -1.1875 7.5}

test offset-5.2 {a trip point at the end of the reach fails} -setup {
    set folder [search_folder search_reach "trim code 18 cal_done 1" \
        {"after 3.9375 3.9375" "before 7.5 31.5"}]
} -body {
    esker::offset::search_run $folder
} -cleanup {
    removeDirectory search_reach
} -returnCodes error -match glob -result {*after trim lies beyond the search's reach*}

test offset-5.3 {a missing search fails} -setup {
    set folder [search_folder search_missing "trim code 18 cal_done 1" {"after 0.5 3.9375"}]
} -body {
    esker::offset::search_run $folder
} -cleanup {
    removeDirectory search_missing
} -returnCodes error -match glob -result {*no search before trim}

test offset-5.4 {a garbled estimate fails} -setup {
    set folder [search_folder search_garbled "trim code 18 cal_done 1" \
        {"after 0.5x 3.9375" "before 7.5 31.5"}]
} -body {
    esker::offset::search_run $folder
} -cleanup {
    removeDirectory search_garbled
} -returnCodes error -match glob -result {not a finite number*}

test offset-5.5 {a search given twice fails} -setup {
    set folder [search_folder search_twice "trim code 18 cal_done 1" \
        {"after 0.5 3.9375" "after 0.4 3.9375" "before 7.5 31.5"}]
} -body {
    esker::offset::search_run $folder
} -cleanup {
    removeDirectory search_twice
} -returnCodes error -match glob -result {*given twice}

test offset-5.6 {unfinished calibration fails} -setup {
    set folder [search_folder search_open "trim code 0 cal_done 0" \
        {"after 0.5 3.9375" "before 7.5 31.5"}]
} -body {
    esker::offset::search_run $folder
} -cleanup {
    removeDirectory search_open
} -returnCodes error -match glob -result {calibration did not finish*}

test offset-6.1 {the deck's steps halve from 2 and 16 mV} -body {
    list [esker::offset::pump_steps $trim_deck vpumpa] [esker::offset::pump_steps $trim_deck vpumpb]
} -result {{2 1 0.5 0.25 0.125 0.0625} {16 8 4 2 1 0.5}}

test offset-6.2 {the deck's search after trim ends within its last step of known trip points} -body {
    set steps [esker::offset::pump_steps $trim_deck vpumpa]
    lmap trip {1.234 -0.7 1.49 -3.9} {
        expr {abs([esker::offset::bisect $steps $trip] - $trip) <= [lindex $steps end]}
    }
} -result {1 1 1 1}

test offset-6.3 {a search moves down above the trip point and up below it} -body {
    list [esker::offset::bisect {2 1 0.5} 1.2] [esker::offset::bisect {2 1 0.5} -1.2]
} -result {1.5 -1.5}

test offset-6.4 {the deck's reach is the sum of its steps} -body {
    lmap {name reach} {vpumpa reach_after vpumpb reach_before} {
        regexp "$reach=\\{(\[^\}\]*)\\}" $trim_deck -> formula
        set value [expr [string map {m e-3 ^ **} $formula]]
        expr {abs(1e3 * $value - [tcl::mathop::+ {*}[esker::offset::pump_steps $trim_deck $name]]) < 1e-9}
    }
} -result {1 1}

test offset-6.5 {a deck without the pump fails} -body {
    esker::offset::pump_steps "vpumpb pumpb 0 pwl(0 0 1n 1m 2n 1m)" vpumpa
} -returnCodes error -result {no pwl source vpumpa}

# effective number of bits

test enob-1.1 {ideal 10-bit quantiser at full scale} -body {
    set bits [esker::enob::enob [sine 4096 67 511.5 10]]
    expr {abs($bits - 10.0) < 0.1 ? "ok" : $bits}
} -result ok

test enob-1.2 {half scale loses one bit} -body {
    set bits [esker::enob::enob [sine 4096 67 255.75 10]]
    expr {abs($bits - 9.0) < 0.1 ? "ok" : $bits}
} -result ok

test enob-1.3 {ideal 8-bit quantiser} -body {
    set bits [esker::enob::enob [sine 1024 31 127.5 8]]
    expr {abs($bits - 8.0) < 0.1 ? "ok" : $bits}
} -result ok

test enob-1.4 {harmonic 40 dB down, tone below the spur} -match near -body {
    esker::enob::sinad [sine 256 5 100.0 0 3 1.0]
} -result 40.0

test enob-1.5 {spur 40 dB down below the tone} -match near -body {
    set codes [sine 256 45 100.0 0]
    set spur [sine 256 7 1.0 0]
    set sum {}
    foreach a $codes b $spur {
        lappend sum [expr {$a + $b}]
    }
    esker::enob::sinad $sum
} -result 40.0

test enob-1.6 {enob from sinad} -match near -body {
    esker::enob::enob [sine 256 5 100.0 0 3 1.0]
} -result [expr {(40.0 - 1.76) / 6.02}]

test enob-1.7 {tone next to nyquist} -body {
    set bits [esker::enob::enob [sine 1024 511 511.5 10]]
    expr {abs($bits - 10.0) < 0.15 ? "ok" : $bits}
} -result ok

test enob-2.1 {length not a power of two} -body {
    esker::enob::enob [sine 1000 31 511.5 10]
} -returnCodes error -match glob -result {*not a power of two*}

test enob-2.2 {garbled value} -body {
    esker::enob::enob [lreplace [sine 64 7 511.5 10] 10 10 5x]
} -returnCodes error -match glob -result {*not a finite number*}

test enob-2.3 {constant record} -body {
    esker::enob::enob [lrepeat 64 512]
} -returnCodes error -match glob -result {*constant*}

test enob-2.4 {empty record} -body {
    esker::enob::enob {}
} -returnCodes error -match glob -result {*not a power of two*}

test enob-3.1 {command line prints a figure} -setup {
    set file [makeFile [join [sine 1024 31 511.5 10] \n] enob_codes.txt]
} -body {
    set line [run enob $file]
    regexp {^enob_bits = ([0-9.]+)$} $line -> bits
    expr {abs($bits - 10.0) < 0.1 ? "ok" : $line}
} -cleanup {
    removeFile enob_codes.txt
} -result ok

# spectrum

proc bin_level {bins bin} {
    foreach pair $bins {
        if {[lindex $pair 0] == $bin} {
            return [lindex $pair 1]
        }
    }
    error "no bin $bin"
}

test spectrum-1.1 {signal bin at 0 dB} -match near -body {
    bin_level [esker::enob::spectrum [sine 256 5 100.0 0 3 1.0]] 5
} -result 0.0

test spectrum-1.2 {harmonic 40 dB down, tone below the spur} -match near -body {
    bin_level [esker::enob::spectrum [sine 256 5 100.0 0 3 1.0]] 15
} -result -40.0

test spectrum-1.3 {spur 40 dB down below the tone} -match near -body {
    set sum {}
    foreach a [sine 256 45 100.0 0] b [sine 256 7 1.0 0] {
        lappend sum [expr {$a + $b}]
    }
    set bins [esker::enob::spectrum $sum]
    expr {abs([bin_level $bins 45]) + [bin_level $bins 7]}
} -result -40.0

test spectrum-1.4 {half amplitude is 6.02 dB down} -match near -body {
    bin_level [esker::enob::spectrum [sine 256 5 100.0 0 2 50.0]] 10
} -result [expr {20.0 * log10(0.5)}]

test spectrum-1.5 {one bin for each of 1 to count / 2} -body {
    set bins [esker::enob::spectrum [sine 64 7 511.5 10]]
    list [llength $bins] [lindex $bins 0 0] [lindex $bins end 0]
} -result {32 1 32}

test spectrum-1.6 {quantisation floor of an ideal 10-bit converter} -body {
    set floor -300.0
    foreach pair [esker::enob::spectrum [sine 1024 31 511.5 10]] {
        lassign $pair bin level
        if {$bin != 31} {
            set floor [expr {max($floor, $level)}]
        }
    }
    expr {$floor < -60.0 && $floor > -100.0 ? "ok" : $floor}
} -result ok

test spectrum-2.1 {garbled value} -body {
    esker::enob::spectrum [lreplace [sine 64 7 511.5 10] 10 10 5x]
} -returnCodes error -match glob -result {*not a finite number*}

test spectrum-2.2 {length not a power of two} -body {
    esker::enob::spectrum [sine 1000 31 511.5 10]
} -returnCodes error -match glob -result {*not a power of two*}

test spectrum-2.3 {constant record} -body {
    esker::enob::spectrum [lrepeat 64 512]
} -returnCodes error -match glob -result {*constant*}

test spectrum-2.4 {empty record} -body {
    esker::enob::spectrum {}
} -returnCodes error -match glob -result {*not a power of two*}

cleanupTests
