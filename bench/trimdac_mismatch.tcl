package require Tcl 8.6-
package provide esker::trimsteps 1.0

source [file join [file dirname [file normalize [info script]]] lib record.tcl]

namespace eval esker::trimsteps {
    namespace export steps summary
    variable units 15
}

# the 30 steps of one trimdac log in mV, bank p units 1..15 then bank n units 1..15
proc esker::trimsteps::steps {path} {
    variable units
    if {![file exists $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    # trimdac prints its figures only when every trip point was found
    if {[lsearch -regexp $lines {^error}] >= 0} {
        error "$path: the bench reported an error"
    }
    if {[lsearch -regexp $lines {^range_mv = }] < 0} {
        error "$path: no range_mv, the run did not finish"
    }

    set headers [lsearch -all -regexp $lines {^Index\s+steps\s*$}]
    if {[llength $headers] != 1} {
        error "$path: [llength $headers] tables of steps, expected 1"
    }
    set row [expr {[lindex $headers 0] + 1}]
    if {![string match ---* [lindex $lines $row]]} {
        error "$path: no rule under the header of the steps"
    }

    set count [expr {2 * $units}]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        incr row
        set fields [string trim [lindex $lines $row]]
        if {[llength $fields] != 2 || [lindex $fields 0] ne $index} {
            error "$path: step $index missing, found \"$fields\""
        }
        lappend values [esker::record::number [lindex $fields 1]]
    }
    return $values
}

proc esker::trimsteps::Place {index} {
    variable units
    set bank [expr {$index < $units ? "p" : "n"}]
    return [list $bank [expr {$index % $units + 1}]]
}

# spread of every step over runs given as {label steps}, and the extremes
proc esker::trimsteps::summary {runs} {
    variable units
    if {[llength $runs] < 2} {
        error "a spread needs at least 2 runs, got [llength $runs]"
    }
    set count [expr {2 * $units}]
    foreach run $runs {
        lassign $run label values
        if {[llength $values] != $count} {
            error "$label: [llength $values] steps, expected $count"
        }
    }

    set means {}
    set sigmas {}
    for {set index 0} {$index < $count} {incr index} {
        set sum 0.0
        foreach run $runs {
            set sum [expr {$sum + [lindex $run 1 $index]}]
        }
        set mean [expr {$sum / [llength $runs]}]
        set squares 0.0
        foreach run $runs {
            set squares [expr {$squares + ([lindex $run 1 $index] - $mean) ** 2}]
        }
        lappend means $mean
        lappend sigmas [expr {sqrt($squares / ([llength $runs] - 1))}]
    }

    set largest {}
    set smallest {}
    set reversed {}
    foreach run $runs {
        lassign $run label values
        for {set index 0} {$index < $count} {incr index} {
            set value [lindex $values $index]
            set where [list $value $label {*}[Place $index]]
            if {$largest eq "" || $value > [lindex $largest 0]} {
                set largest $where
            }
            if {$smallest eq "" || $value < [lindex $smallest 0]} {
                set smallest $where
            }
            if {$value <= 0.0} {
                lappend reversed $where
            }
        }
    }

    set banks {}
    foreach where $reversed {
        set bank [lrange $where 1 2]
        if {$bank ni $banks} {
            lappend banks $bank
        }
    }
    set worst 0
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $sigmas $index] > [lindex $sigmas $worst]} {
            set worst $index
        }
    }
    return [dict create means $means sigmas $sigmas worst_sigma [list [lindex $sigmas $worst] {*}[Place $worst]] \
        largest $largest smallest $smallest reversed $reversed nonmonotonic $banks]
}

proc esker::trimsteps::main {arguments} {
    set expected ""
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -count {set expected $value}
            default {error "unknown option $option"}
        }
    }
    if {![string is integer -strict $expected]} {
        error "usage: trimdac_mismatch.tcl -count N LOG..."
    }
    if {[llength $arguments] != $expected} {
        error "expected $expected logs, got [llength $arguments]"
    }

    set runs {}
    foreach path $arguments {
        lappend runs [list $path [steps $path]]
    }
    set result [summary $runs]

    for {set index 0} {$index < 30} {incr index} {
        lassign [Place $index] bank unit
        puts [format "bank %s unit %2d: mean %.4f mV, sigma %.4f mV" $bank $unit \
            [lindex [dict get $result means] $index] [lindex [dict get $result sigmas] $index]]
    }
    lassign [dict get $result largest] value label bank unit
    puts "largest step: $label, bank $bank unit $unit"
    lassign [dict get $result smallest] value label bank unit
    puts "smallest step: $label, bank $bank unit $unit"
    foreach where [dict get $result reversed] {
        lassign $where value label bank unit
        puts "step not in the trim direction: $label, bank $bank unit $unit, [format %.4f $value] mV"
    }
    lassign [dict get $result worst_sigma] sigma bank unit
    puts "step_sigma_max_mv = [format %.4f $sigma]"
    puts "step_max_mv = [format %.4f [lindex [dict get $result largest] 0]]"
    puts "step_min_mv = [format %.4f [lindex [dict get $result smallest] 0]]"
    puts "nonmonotonic_banks = [llength [dict get $result nonmonotonic]]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {esker::trimsteps::main $::argv} message]} {
        puts stderr "trimdac_mismatch: $message"
        exit 1
    }
}
