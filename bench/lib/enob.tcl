package require Tcl 8.6-
package require math::fourier
package provide esker::enob 1.0

source [file join [file dirname [file normalize [info script]]] record.tcl]

namespace eval esker::enob {
    namespace export sinad enob spectrum
}

proc esker::enob::Number {value} {
    return [esker::record::number $value]
}

# power of every bin but DC, bins 1 to count - 1
proc esker::enob::Power {codes} {
    set count [llength $codes]
    if {$count < 8 || ($count & ($count - 1)) != 0} {
        error "record length $count is not a power of two of at least 8"
    }
    set samples {}
    foreach code $codes {
        lappend samples [Number $code]
    }

    set power {}
    foreach bin [lrange [math::fourier::dft $samples] 1 end] {
        lassign $bin real imaginary
        lappend power [expr {$real * $real + $imaginary * $imaginary}]
    }
    if {[tcl::mathop::+ {*}$power] == 0.0} {
        error "record is constant"
    }
    return $power
}

# largest bin from 1 to count / 2
proc esker::enob::SignalBin {power} {
    set half [expr {([llength $power] + 1) / 2}]
    set signal 1
    for {set k 2} {$k <= $half} {incr k} {
        if {[lindex $power $k-1] > [lindex $power $signal-1]} {
            set signal $k
        }
    }
    return $signal
}

# signal to noise and distortion in dB of a coherently sampled sine
proc esker::enob::sinad {codes} {
    set power [Power $codes]
    set total [tcl::mathop::+ {*}$power]

    # signal bin and its mirror
    set half [expr {[llength $codes] / 2}]
    set signal [SignalBin $power]
    set signalPower [lindex $power $signal-1]
    if {$signal != $half} {
        set signalPower [expr {$signalPower + [lindex $power end-[expr {$signal - 1}]]}]
    }

    set noisePower [expr {$total - $signalPower}]
    if {$noisePower <= 0.0} {
        error "no noise or distortion outside the signal bin"
    }
    return [expr {10.0 * log10($signalPower / $noisePower)}]
}

proc esker::enob::enob {codes} {
    return [expr {([sinad $codes] - 1.76) / 6.02}]
}

# one-sided power of bins 1 to count / 2 in dB against the signal bin, as {bin dB} pairs
proc esker::enob::spectrum {codes} {
    set power [Power $codes]
    set count [llength $codes]
    set half [expr {$count / 2}]

    set folded {}
    for {set k 1} {$k <= $half} {incr k} {
        set value [lindex $power $k-1]
        if {$k != $half} {
            set value [expr {$value + [lindex $power [expr {$count - $k - 1}]]}]
        }
        lappend folded $value
    }
    set reference [lindex $folded [SignalBin $power]-1]

    # A bin with no power at all is given -300 dB, so that the list holds numbers only.
    set bins {}
    set k 1
    foreach value $folded {
        if {$value > 0.0} {
            lappend bins [list $k [expr {10.0 * log10($value / $reference)}]]
        } else {
            lappend bins [list $k -300.0]
        }
        incr k
    }
    return $bins
}

proc esker::enob::ReadCodes {path column} {
    set codes {}
    foreach row [esker::record::columns $path [list $column]] {
        lappend codes [lindex $row 0]
    }
    return $codes
}

proc esker::enob::main {arguments} {
    set name enob_bits
    set column 0
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -name {set name $value}
            -column {set column $value}
            default {error "unknown option $option"}
        }
    }
    if {[llength $arguments] != 1} {
        error "usage: enob.tcl ?-name NAME? ?-column N? FILE"
    }
    puts "$name = [format %.4f [enob [ReadCodes [lindex $arguments 0] $column]]]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {esker::enob::main $::argv} message]} {
        puts stderr "enob: $message"
        exit 1
    }
}
