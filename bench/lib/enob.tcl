package require Tcl 8.6-
package require math::fourier
package provide esker::enob 1.0

source [file join [file dirname [file normalize [info script]]] record.tcl]

namespace eval esker::enob {
    namespace export sinad enob
}

proc esker::enob::Number {value} {
    return [esker::record::number $value]
}

# signal to noise and distortion in dB of a coherently sampled sine
proc esker::enob::sinad {codes} {
    set count [llength $codes]
    if {$count < 8 || ($count & ($count - 1)) != 0} {
        error "record length $count is not a power of two of at least 8"
    }
    set samples {}
    foreach code $codes {
        lappend samples [Number $code]
    }

    # power of every bin but DC
    set power {}
    foreach bin [lrange [math::fourier::dft $samples] 1 end] {
        lassign $bin real imaginary
        lappend power [expr {$real * $real + $imaginary * $imaginary}]
    }
    set total [tcl::mathop::+ {*}$power]
    if {$total == 0.0} {
        error "record is constant"
    }

    # signal bin and its mirror
    set half [expr {$count / 2}]
    set signal 1
    for {set k 2} {$k <= $half} {incr k} {
        if {[lindex $power $k-1] > [lindex $power $signal-1]} {
            set signal $k
        }
    }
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
