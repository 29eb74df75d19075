package require Tcl 8.6-
package provide esker::record 1.0

namespace eval esker::record {
    namespace export number columns pwl
}

proc esker::record::number {value} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "not a finite number: \"$value\""
    }
    return [expr {double($value)}]
}

# the given columns of every line of a text record, blank and # lines skipped
proc esker::record::columns {path columns} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set rows {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set row {}
        foreach column $columns {
            if {$column >= [llength $line]} {
                error "$path: no column $column in \"$line\""
            }
            lappend row [lindex $line $column]
        }
        lappend rows $row
    }
    return $rows
}

# breakpoints of the pwl source NAME of a deck's text, as one flat list of time and value words
proc esker::record::pwl {text name} {
    set joined [regsub -all {\n\+} $text { }]
    if {![regexp -nocase -line "^$name\\s+\\S+\\s+\\S+\\s+pwl\\((\[^)\]*)\\)" $joined -> body]} {
        error "no pwl source $name"
    }
    if {[llength $body] % 2 || [llength $body] < 2} {
        error "$name: the pwl has no whole list of breakpoints"
    }
    return $body
}
