package require Tcl 8.6-
package provide esker::record 1.0

namespace eval esker::record {
    namespace export number columns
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
