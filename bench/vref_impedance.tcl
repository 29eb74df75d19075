# ramp and transitions of the converter against the source resistance of VREF, from the run
# folders of `signoff sim ... ramp transitions --corner tt --at rref=...`
set here [file dirname [file normalize [info script]]]
source [file join $here lib codes.tcl]
source [file join $here lib inl.tcl]
source [file join $here lib transitions.tcl]

namespace eval esker::vref {}

# runs of one bench by source resistance, in ascending order
proc esker::vref::runs {directories bench} {
    set folders {}
    foreach directory $directories {
        foreach folder [glob -nocomplain -type d -directory [file join $directory spec $bench] *] {
            if {![regexp {_rref_([0-9.eE+-]+)$} [file tail $folder] -> value]
                    || ![string is double -strict $value]} {
                error "$folder: no source resistance in the folder's name"
            }
            set value [expr {double($value)}]
            if {[dict exists $folders $value]} {
                error "$bench ran twice at rref $value: [dict get $folders $value] and $folder"
            }
            dict set folders $value $folder
        }
    }
    if {![dict size $folders]} {
        error "no runs of $bench with rref in [join $directories {, }]"
    }
    set sorted {}
    foreach value [lsort -real [dict keys $folders]] {
        dict set sorted $value [dict get $folders $value]
    }
    return $sorted
}

proc esker::vref::ideal_codes {} {
    set codes {}
    foreach pair [esker::codes::ramp_pairs {0 0 0 0 0 0 0 0}] {
        lappend codes [expr {int(floor(([lindex $pair 0] + 1.0) * 512.0))}]
    }
    return $codes
}

# codes, their differences from the ideal codes and the end-point inl of a ramp run
proc esker::vref::ramp {folder} {
    set codes [esker::codes::load [file join $folder transistors codes.txt] 8]
    set differences {}
    foreach code $codes ideal [ideal_codes] {
        lappend differences [expr {$code - $ideal}]
    }
    set inl [esker::inl::endpoint [esker::codes::ramp_pairs $codes]]
    return [dict create codes $codes differences $differences inl_lsb $inl]
}

# codes of a transitions run, which must have run at the resistance of its folder
proc esker::vref::transitions {folder rref} {
    set log [file join $folder run.log]
    if {![file exists $log]} {
        error "$log is missing"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^rref_ohm = (\S+)$} $text -> printed] || ![string is double -strict $printed]} {
        error "$log: no rref_ohm line"
    }
    if {abs($printed - $rref) > 1e-6 * max(1.0, $rref)} {
        error "$log: the deck ran at rref $printed, its folder says $rref"
    }
    return [esker::transitions::read [file join $folder codes.txt]]
}

proc esker::vref::rows {directories} {
    set ramps [runs $directories ramp]
    set transitions [runs $directories transitions]
    if {[dict keys $ramps] ne [dict keys $transitions]} {
        error "ramp ran at rref [dict keys $ramps], transitions at [dict keys $transitions]"
    }
    set rows {}
    dict for {rref folder} $ramps {
        set ramp [ramp $folder]
        set row [dict create rref $rref codes [dict get $ramp codes] \
            differences [dict get $ramp differences] inl_lsb [dict get $ramp inl_lsb]]

        # a transition outside its window leaves the row without those figures, and the table
        # names the reason
        set codes [transitions [dict get $transitions $rref] $rref]
        if {[catch {esker::transitions::measure $codes} figures]} {
            dict set row failure $figures
        } else {
            dict set row gain_error_lsb [dict get $figures gain_error_lsb]
            dict set row end_shift_lsb [dict get $figures end_shift_lsb]
        }
        lappend rows $row
    }
    return $rows
}

proc esker::vref::table {rows} {
    set lines [list "| VREF source (ohm) | Ramp codes | Against [ideal_codes] | inl_lsb | gain_error_lsb | end_shift_lsb |" \
        "| --- | --- | --- | --- | --- | --- |"]
    foreach row $rows {
        set differences {}
        foreach difference [dict get $row differences] {
            lappend differences [format %+d $difference]
        }
        if {[dict exists $row failure]} {
            set transitions [list "not measured: [dict get $row failure]" "not measured"]
        } else {
            set transitions [list [format %+.3f [dict get $row gain_error_lsb]] \
                [format %.3f [dict get $row end_shift_lsb]]]
        }
        lappend lines [format "| %g | %s | %s | %.3f | %s | %s |" [dict get $row rref] \
            [dict get $row codes] $differences [dict get $row inl_lsb] {*}$transitions]
    }
    return [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![llength $::argv]} {
        puts stderr "usage: vref_impedance.tcl RUN_FOLDER ?RUN_FOLDER ...?"
        exit 1
    }
    if {[catch {esker::vref::rows $::argv} rows]} {
        puts stderr "vref_impedance: $rows"
        exit 1
    }
    puts [esker::vref::table $rows]
    foreach row $rows {
        if {[dict exists $row failure]} {
            puts stderr "vref_impedance: rref [dict get $row rref]: [dict get $row failure]"
            set failed 1
        }
    }
    exit [info exists failed]
}
