# The script that sources this file defines fail, which either exits or raises an error.

package require csv

set corners {tt ss_hot ss_cold ff_cold}

# rows of a configuration or its locked part, in file order
proc read_rows {path} {
    set rows {}
    set channel [open $path]
    set row {}
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq {[[spec]]}} {
            if {[dict size $row]} {
                lappend rows $row
            }
            set row [dict create stretch false]
        } elseif {[string match {\[*} $line]} {
            if {[dict size $row]} {
                lappend rows $row
            }
            set row {}
        } elseif {[dict size $row] && [regexp {^corners\s*=\s*\[([^\]]*)\]} $line -> list]} {
            dict set row corners [regexp -all -inline {[A-Za-z0-9_]+} $list]
        } elseif {[dict size $row] && [regexp {^(name|figure|min|max|stretch|unit|about)\s*=\s*"?([^"#]*)"?} $line -> key value]} {
            dict set row $key [string trim $value]
        }
    }
    if {[dict size $row]} {
        lappend rows $row
    }
    close $channel
    return $rows
}

proc limit_text {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts ">= [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "<= [dict get $row max]"
    }
    if {![llength $parts]} {
        return printed
    }
    set text [join $parts ", "]
    if {[dict get $row stretch]} {
        append text " (stretch)"
    }
    return $text
}

# the worst value at each corner: the largest against a max, the smallest against a min
proc worse {row a b} {
    if {[dict exists $row min] && ![dict exists $row max]} {
        return [expr {$b < $a ? $b : $a}]
    }
    return [expr {abs($b) > abs($a) ? $b : $a}]
}

proc bench_of {row} {
    return [lindex [split [dict get $row figure] .] 0]
}

# which netlists of the drawn blocks a bench simulated, read from the cells that the run gave ngspice
proc netlist_of {run bench fallback} {
    if {$fallback eq "layout"} {
        return "drawn core"
    }
    set files [glob -nocomplain [file join $run spec $bench * cells.spice]]
    if {![llength $files]} {
        fail "no cells.spice for bench $bench in $run"
    }
    set channel [open [lindex $files 0]]
    set text [read $channel]
    close $channel
    set drawn {}
    foreach {cell part} {esker_comp core esker_tgsw switches esker_vcm buffer} {
        if {[string match "*\n\\* $cell, extracted by Magic*" $text]} {
            lappend drawn $part
        }
    }
    switch -- [llength $drawn] {
        0 {return schematic}
        1 {return "extracted $drawn"}
    }
    return "extracted [join [lrange $drawn 0 end-1] {, }] and [lindex $drawn end]"
}

# where a row's figure comes from, also for a row that the run did not give
proc source_of {run row table} {
    set bench [bench_of $row]
    if {[dict get $row figure] eq "ramp.ramp_match_lsb"} {
        return "model against the [source_of $run [dict replace $row figure ramp.inl_lsb name ramp_inl] $table]"
    }
    switch -- $bench {
        model - modeldrift {return model}
        logic {return "controller RTL"}
        flow {return "routed controller"}
    }
    if {[regexp {\.(area_um2|width_um|height_um)$} [dict get $row figure]]} {
        return "drawn core"
    }
    set name [dict get $row name]
    if {[dict exists $table $name]} {
        return [netlist_of $run $bench [dict get $table $name netlist]]
    }
    if {[llength [glob -nocomplain [file join $run spec $bench * cells.spice]]]} {
        return [netlist_of $run $bench ""]
    }
    return "not run"
}

# Reads spec/values.csv of a run against the rows, and returns a dict by row name of the worst
# value at each corner, the row itself and the netlist column ("layout" for the area).
proc read_values {run rows} {
    global corners
    set values [file join $run spec values.csv]
    if {![file exists $values]} {
        fail "$values is missing"
    }
    set names [lmap row $rows {dict get $row name}]

    set channel [open $values]
    gets $channel header
    if {$header ne "row,where,value,unit,netlist"} {
        close $channel
        fail "unexpected header in $values: $header"
    }
    set table {}
    while {[gets $channel line] >= 0} {
        if {$line eq ""} {
            continue
        }
        lassign [csv::split $line] name where value unit netlist
        set corner [lindex $where 0]
        if {[string match "the bounding box of *" $where]} {
            # the area comes from the layout, once for every corner
            set corner [lindex $corners 0]
            set netlist layout
        }
        if {$corner ni $corners || ![string is double -strict $value] || $value != $value
                || abs($value) == Inf} {
            close $channel
            fail "unparsed line in $values: $line"
        }
        set index [lsearch -exact $names $name]
        if {$index < 0} {
            close $channel
            fail "row $name of $values is in no configuration"
        }
        set row [lindex $rows $index]
        if {[dict exists $row unit] && $unit ne [dict get $row unit]} {
            close $channel
            fail "row $name of $values is in $unit, not in [dict get $row unit]"
        }
        if {[dict exists $table $name $corner]} {
            dict set table $name $corner [worse $row [dict get $table $name $corner] $value]
        } else {
            dict set table $name $corner $value
        }
        dict set table $name row $row
        dict set table $name netlist $netlist
    }
    close $channel
    if {![dict size $table]} {
        fail "$values holds no value"
    }
    return $table
}
