package require Tcl 8.6-
package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib modelparams.tcl]

customMatch near {apply {{expected actual} {
    expr {abs($expected - $actual) <= 1e-9 * max(1e-30, abs($expected))}
}}}

# a small array: bit 9 of 512, bit 8 drawn from 128 units by mistake, bit 2 of a 2 and two 1s,
# a second size on bit 0, continuation lines, comments and upper case
set netlist {* test array
.subckt esker_cu1 PLUS MINUS
xc PLUS MINUS cap_cmim w=1.15u l=1.15u ; unit
.ends esker_cu1
.subckt esker_cu2 PLUS MINUS
x1 PLUS MINUS esker_cu1
x2 PLUS MINUS esker_cu1
.ends
.subckt esker_cu4 PLUS MINUS
x1 PLUS MINUS esker_cu2
x2 PLUS MINUS esker_cu2
.ends
.subckt esker_cu8 PLUS MINUS
x1 PLUS MINUS esker_cu4
x2 PLUS MINUS esker_cu4
.ends
.subckt esker_cu16 PLUS MINUS
x1 PLUS MINUS esker_cu8
x2 PLUS MINUS esker_cu8
.ends
.subckt esker_cu32 PLUS MINUS
x1 PLUS MINUS esker_cu16
x2 PLUS MINUS esker_cu16
.ends
.subckt esker_cu64 PLUS MINUS
x1 PLUS MINUS esker_cu32
x2 PLUS MINUS esker_cu32
.ends
.subckt esker_cu128 PLUS MINUS
x1 PLUS MINUS esker_cu64
x2 PLUS MINUS esker_cu64
.ends
.subckt esker_cu256 PLUS MINUS
x1 PLUS MINUS esker_cu128
x2 PLUS MINUS esker_cu128
.ends
.subckt esker_cu512 PLUS MINUS
x1 PLUS MINUS esker_cu256
x2 PLUS MINUS esker_cu256
.ends
.subckt ESKER_CDAC AIN TOP D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DUM SMP VREF AVDD AVSS
XC9 TOP bot9 esker_cu512
xc8 bot8 TOP esker_cu128
xc7 TOP bot7 esker_cu128
xc6 TOP bot6 esker_cu64
xc5 TOP bot5 esker_cu32
xc4 TOP bot4 esker_cu16
xc3 TOP bot3
+ esker_cu8
xc2a TOP bot2 esker_cu2
xc2b TOP bot2 esker_cu1
xc2c TOP bot2 esker_cu1
xc1 TOP bot1 esker_cu2
xc0 TOP bot0 cap_cmim w = 1.2u l=1.1u
xcd TOP botd esker_cu1
xwt TOP AVSS cap_cmim w=5.15u l=5.15u
xw9 bot9 AVSS cap_cmim w=3.6u l=3.6u
xsn9 AIN tg bot9 AVSS sg13_lv_nmos w=120u l=0.13u ng=24
.ends
}

proc counts {units} {
    set result {}
    dict for {bit sizes} $units {
        lappend result $bit [lsort -stride 2 [dict get $sizes]]
    }
    return $result
}

# unit counts from the netlist

test units-1 {counts follow the instances, a slip on bit 8 included} -body {
    counts [esker::modelparams::units [makeFile $netlist cells_good.spice]]
} -result {9 {{1.15e-06 1.15e-06} 512} 8 {{1.15e-06 1.15e-06} 128} 7 {{1.15e-06 1.15e-06} 128} 6 {{1.15e-06 1.15e-06} 64} 5 {{1.15e-06 1.15e-06} 32} 4 {{1.15e-06 1.15e-06} 16} 3 {{1.15e-06 1.15e-06} 8} 2 {{1.15e-06 1.15e-06} 4} 1 {{1.15e-06 1.15e-06} 2} 0 {{1.2e-06 1.1e-06} 1} dum {{1.15e-06 1.15e-06} 1}}

test units-2 {two unit sizes are found} -body {
    esker::modelparams::unit_sizes [esker::modelparams::units [makeFile $netlist cells_sizes.spice]]
} -result {{1.15e-06 1.15e-06} {1.2e-06 1.1e-06}}

test units-3 {a bit with no unit fails} -body {
    regsub {xc4 TOP bot4 esker_cu16\n} $netlist {} text
    esker::modelparams::units [makeFile $text cells_nobit.spice]
} -returnCodes error -match glob -result {*bottom plate of bit 4}

test units-4 {m= on a unit fails} -body {
    regsub {xc PLUS MINUS cap_cmim} $netlist {xc PLUS MINUS cap_cmim m=2} text
    esker::modelparams::units [makeFile $text cells_m.spice]
} -returnCodes error -match glob -result {*has m=*}

test units-5 {m= on a transistor of the array is no unit} -body {
    regsub {ng=24} $netlist {ng=24 m=2} text
    dict get [esker::modelparams::units [makeFile $text cells_mos.spice]] 9
} -result {{1.15e-06 1.15e-06} 512}

test units-6 {a unit without its width fails} -body {
    regsub {cap_cmim w=1.15u l=1.15u} $netlist {cap_cmim l=1.15u} text
    esker::modelparams::units [makeFile $text cells_width.spice]
} -returnCodes error -match glob -result {*cap_cmim without w}

test units-7 {an instance with a port too few fails} -body {
    regsub {xc6 TOP bot6 esker_cu64} $netlist {xc6 TOP esker_cu64} text
    esker::modelparams::units [makeFile $text cells_ports.spice]
} -returnCodes error -match glob -result {*1 nodes for the 2 ports of esker_cu64}

test units-8 {a netlist without the array fails} -body {
    esker::modelparams::units [makeFile ".subckt esker_tgsw A B EN AVDD AVSS\n.ends" cells_none.spice]
} -returnCodes error -match glob -result {*no subcircuit esker_cdac}

test units-9 {a garbled width fails} -body {
    regsub {cap_cmim w=1.15u} $netlist {cap_cmim w=1.1.5u} text
    esker::modelparams::units [makeFile $text cells_garbled.spice]
} -returnCodes error -match glob -result {*not a spice number*}

test spice-number-1 {scale suffixes} -body {
    lmap text {1.15u 2MEG 3k 40f 1e-3 5mil 7m 10} {format %.6g [esker::modelparams::spice_number $text]}
} -result {1.15e-06 2e+06 3000 4e-14 0.001 0.000127 0.007 10}

# bit capacitances

test caps-1 {bit 8 of 128 units shows a quarter of bit 9} -body {
    set units [esker::modelparams::units [makeFile $netlist cells_caps.spice]]
    set caps [esker::modelparams::bit_caps $units {{1.15e-06 1.15e-06} 2e-15 {1.2e-06 1.1e-06} 3e-15}]
    list [dict get $caps 9] [dict get $caps 8] [dict get $caps 0] [dict get $caps dum]
} -result {1.024e-12 2.56e-13 3e-15 2e-15}

test caps-2 {a size without its simulated unit fails} -body {
    set units [esker::modelparams::units [makeFile $netlist cells_unit.spice]]
    esker::modelparams::bit_caps $units {{1.15e-06 1.15e-06} 2e-15}
} -returnCodes error -match glob -result {*no simulated unit for the size 1.2e-06 1.1e-06*}

# run logs

set log {Circuit: esker-trim model parameters
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Warning: singular matrix:  check node xdut.net_8_4_11_61
trip                =  9.926300e-04
param trip_p0 = 2.02481E-08
param vcm = 0.600123
param top_step_p = 0.474512
Note: Simulation executed from .control section
}

test log-1 {values by name} -body {
    set values [esker::modelparams::log_values [makeFile $log run_good.log] {trip_p0 vcm top_step_p}]
    lmap name {trip_p0 vcm top_step_p} {format %.6g [dict get $values $name]}
} -result {2.02481e-08 0.600123 0.474512}

test log-2 {a missing value fails} -body {
    esker::modelparams::log_values [makeFile $log run_missing.log] {trip_p0 vcm top_step_p top_step_n}
} -returnCodes error -match glob -result {*no value for top_step_n}

test log-3 {an empty value fails} -body {
    esker::modelparams::log_values [makeFile "$log\nparam top_step_n =\n" run_empty.log] \
        {trip_p0 vcm top_step_p top_step_n}
} -returnCodes error -match glob -result {*unreadable line*}

test log-4 {a garbled value fails} -body {
    esker::modelparams::log_values [makeFile "$log\nparam top_step_n = 0.4x5\n" run_garbled.log] \
        {trip_p0 vcm top_step_p top_step_n}
} -returnCodes error -match glob -result {*not a finite number*}

test log-5 {a value given twice fails} -body {
    esker::modelparams::log_values [makeFile "$log\nparam vcm = 0.61\n" run_twice.log] {trip_p0 vcm top_step_p}
} -returnCodes error -match glob -result {*vcm given twice}

test log-6 {an error line of the deck fails} -body {
    esker::modelparams::log_values [makeFile "error: trip_p3 not found between 0.001 and 0.017\n$log" \
        run_deck.log] {trip_p0 vcm top_step_p}
} -returnCodes error -match glob -result {*trip_p3 not found*}

test log-7 {an error line of ngspice fails} -body {
    esker::modelparams::log_values [makeFile "$log\nError: measure  delay  trig(TARG) : out of interval\n" \
        run_ngspice.log] {trip_p0 vcm top_step_p}
} -returnCodes error -match glob -result {*out of interval}

test log-8 {a stopped transient fails} -body {
    esker::modelparams::log_values [makeFile "$log\ndoAnalyses: TRAN:  Timestep too small\n" \
        run_stopped.log] {trip_p0 vcm top_step_p}
} -returnCodes error -match glob -result {*Timestep too small}

test log-9 {a name not asked for fails} -body {
    esker::modelparams::log_values [makeFile $log run_extra.log] {trip_p0 vcm}
} -returnCodes error -match glob -result {*unexpected top_step_p}

test log-10 {a value with text after it fails} -body {
    esker::modelparams::log_values [makeFile "param vcm = 0.6 V\n" run_unit.log] {vcm}
} -returnCodes error -match glob -result {*unreadable line*}

test header-1 {vref from the header} -body {
    esker::modelparams::header_param [makeFile "* tt\n.temp 27\n.param vdd=1.2\n.param vref=1.0\n" \
        header_good.spice] vref
} -result 1.0

test header-2 {a header without vref fails} -body {
    esker::modelparams::header_param [makeFile "* tt\n.param vdd=1.2\n" header_none.spice] vref
} -returnCodes error -match glob -result {*0 values of .param vref}

# derived values

test parasitic-1 {load from the step of bit 9 alone} -match near -body {
    # c9 1.1 pF of an array of 2.2 pF with 0.1 pF besides: step 1.1 / 2.3
    esker::modelparams::parasitic 1.1e-12 2.2e-12 [expr {1.1 / 2.3}]
} -result 1e-13

test parasitic-2 {a step of the wrong sign fails} -body {
    esker::modelparams::parasitic 1.1e-12 2.2e-12 -0.478
} -returnCodes error -match glob -result {*not between 0 and 1}

test parasitic-3 {a step larger than the array allows fails} -body {
    esker::modelparams::parasitic 1.1e-12 2.2e-12 0.6
} -returnCodes error -match glob -result {*no parasitic load*}

test tau-track-1 {first moment over charge} -match near -body {
    esker::modelparams::tau_track 2.2e-14 3.3e-23 2.2e-12 0.01
} -result 1.5e-09

test tau-track-2 {half the array's charge fails} -body {
    esker::modelparams::tau_track 1.1e-14 3.3e-23 2.2e-12 0.01
} -returnCodes error -match glob -result {*is not the array's*}

test tau-track-3 {a charge of the wrong sign fails} -body {
    esker::modelparams::tau_track -2.2e-14 3.3e-23 2.2e-12 0.01
} -returnCodes error -match glob -result {*is not the array's*}

# drops made from a freeze 150 ps after the edge, a tracking lag and a pedestal
proc drops {freeze slope post array load lag pedestal} {
    set ratio [expr {$array / ($array + $load)}]
    set result {}
    foreach sign {1 -1} {
        set s [expr {$sign * $slope}]
        lappend result [expr {$sign * $lag - ($sign * $lag + $ratio * $s * ($post - $freeze) + $pedestal)}]
    }
    return $result
}

test t-sample-1 {freeze instant, lag and pedestal cancel} -match near -body {
    lassign [drops 150e-12 2e6 5e-9 2.2e-12 1e-13 -2.3e-3 4e-4] rise fall
    esker::modelparams::t_sample $rise $fall 2e6 5e-9 2.2e-12 1e-13
} -result 150e-12

test t-sample-2 {swapped ramp signs do not give the freeze instant} -body {
    lassign [drops 150e-12 2e6 5e-9 2.2e-12 1e-13 -2.3e-3 4e-4] rise fall
    expr {abs([esker::modelparams::t_sample $fall $rise 2e6 5e-9 2.2e-12 1e-13] - 150e-12) > 1e-9}
} -result 1

# delays made from t = a - tau ln(v), rising 100 ps later than falling
proc delays {tau} {
    set result {}
    foreach level {10e-3 1e-3 0.3e-3} {
        foreach extra {100e-12 0} {
            lappend result [expr {500e-12 + $extra - $tau * log($level / 1e-3)}]
        }
    }
    return $result
}

test regeneration-1 {delay at 1 mV and time constant} -body {
    lassign [esker::modelparams::regeneration [delays 30e-12] 31.25e-9] delay tau
    list [format %.6g $delay] [format %.6g $tau]
} -result {5.5e-10 3e-11}

test regeneration-2 {a shorter delay at the smaller input fails} -body {
    esker::modelparams::regeneration [lreverse [delays 30e-12]] 31.25e-9
} -returnCodes error -match glob -result {*is not longer than*}

test regeneration-3 {a failed measure left at 1 s fails} -body {
    esker::modelparams::regeneration [lreplace [delays 30e-12] 5 5 1.0] 31.25e-9
} -returnCodes error -match glob -result {*outside 0..*}

test regeneration-4 {five delays fail} -body {
    esker::modelparams::regeneration [lrange [delays 30e-12] 0 4] 31.25e-9
} -returnCodes error -match glob -result {*expected 6 delays*}

test noise-1 {parts add as powers} -match near -body {
    esker::modelparams::noise 3e-5 4e-5
} -result 5e-5

test noise-2 {a zero part fails} -body {
    esker::modelparams::noise 0.0 4e-5
} -returnCodes error -match glob -result {*must be positive}

# parameter file

proc full {} {
    set params [dict create temp_c 27 vref 1.0 vcm 0.6 cp_par 1e-13 cn_par 1.1e-13 noise_v 2e-4 \
        delay_1mv 9e-10 tau_regen 3e-11 t_sample 1.5e-10 tau_track 1.4e-9 offset_v -7e-4]
    foreach side {p n} {
        foreach bit {9 8 7 6 5 4 3 2 1 0} {
            dict set params c$side$bit [expr {(2 ** $bit) * 2e-15}]
        }
        dict set params c${side}_dum 2e-15
    }
    foreach series {p n ph nh} {
        for {set code 0} {$code < 16} {incr code} {
            dict set params trip_$series$code [expr {-2e-3 * $code}]
        }
    }
    return $params
}

test write-1 {every name once, a pair a line, comments first} -body {
    set path [esker::modelparams::write [file join [temporaryDirectory] model_good.params] [full] {{corner tt}}]
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    file delete $path
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines 4] [lindex $lines 14] \
        [lindex $lines 27] [lindex $lines 44] [lindex $lines end]
} -result {98 {# corner tt} {temp_c 27} {cp9 1.024e-12} {cp_dum 2e-15} {cn_par 1.1e-13} {trip_n0 -0} {offset_v -0.0007}}

test write-2 {a missing name fails} -body {
    esker::modelparams::write [file join [temporaryDirectory] model_missing.params] \
        [dict remove [full] trip_nh15] {}
} -returnCodes error -match glob -result {no value for trip_nh15}

test write-3 {an extra name fails} -body {
    esker::modelparams::write [file join [temporaryDirectory] model_extra.params] \
        [dict merge [full] {trip_p16 0.0}] {}
} -returnCodes error -match glob -result {*98 values for 97 names}

test write-4 {a garbled value fails} -body {
    esker::modelparams::write [file join [temporaryDirectory] model_garbled.params] \
        [dict merge [full] {vcm 0.6V}] {}
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests
