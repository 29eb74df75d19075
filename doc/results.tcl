# Writes the README's tables of results and bench times from one whole sign-off run.
#   tclsh doc/results.tcl RUN_FOLDER LABEL ?FILE?
# RUN_FOLDER is the run's build/signoff/esker folder and LABEL names the run. With FILE, the
# tables replace the text between its two marker lines; without it they go to stdout.

package require csv

set root [file dirname [file dirname [file normalize [info script]]]]
if {[llength $argv] < 2} {
    puts stderr "usage: tclsh doc/results.tcl RUN_FOLDER LABEL ?FILE?"
    exit 1
}
lassign $argv run label target
set run [file normalize $run]
set corners {tt ss_hot ss_cold ff_cold}

proc fail {message} {
    puts stderr "results: $message"
    exit 1
}

# rows of the configuration and its locked part: name, figure, min, max, stretch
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
        } elseif {[dict size $row] && [regexp {^(name|figure|min|max|stretch|unit)\s*=\s*"?([^"#]*)"?} $line -> key value]} {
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

# which netlist of the core a bench simulated, read from the cells that the run gave ngspice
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
    if {[string match "*esker_comp, extracted by Magic*" $text]} {
        return "extracted core"
    }
    return schematic
}

set values [file join $run spec values.csv]
if {![file exists $values]} {
    fail "$values is missing"
}
set rows [concat [read_rows [file join $root signoff esker.limits.toml]] [read_rows [file join $root signoff esker.toml]]]

set channel [open $values]
gets $channel header
if {$header ne "row,where,value,unit,netlist"} {
    fail "unexpected header in $values: $header"
}
set table {}
set netlists {}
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
    if {$corner ni $corners || ![string is double -strict $value]} {
        fail "unparsed line in $values: $line"
    }
    set row [lsearch -inline -index 1 -exact [lmap r $rows {list $r [dict get $r name]}] $name]
    if {$row eq ""} {
        fail "row $name of $values is in no configuration"
    }
    set row [lindex $row 0]
    if {[dict exists $table $name $corner]} {
        dict set table $name $corner [worse $row [dict get $table $name $corner] $value]
    } else {
        dict set table $name $corner $value
    }
    dict set netlists $name [netlist_of $run [lindex [split [dict get $row figure] .] 0] $netlist]
    dict set table $name row $row
}
close $channel
if {![dict size $table]} {
    fail "$values holds no value"
}

set lines {}
lappend lines "| Row | Limit | Unit | [join $corners { | }] | Netlist | Bench |"
lappend lines "| --- | --- | --- |[string repeat { --- |} [llength $corners]] --- | --- |"
foreach name [lsort [dict keys $table]] {
    set row [dict get $table $name row]
    set cells {}
    foreach corner $corners {
        if {[dict exists $table $name $corner]} {
            lappend cells [format %.4g [dict get $table $name $corner]]
        } else {
            lappend cells ""
        }
    }
    set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    set bench [lindex [split [dict get $row figure] .] 0]
    lappend lines "| $name | [limit_text $row] | $unit | [join $cells { | }] | [dict get $netlists $name] | $bench |"
}

# ngspice's own time of every run of every bench, from the run logs
set times {}
foreach folder [lsort [glob -nocomplain -type d [file join $run spec *]]] {
    set bench [file tail $folder]
    set runs 0
    set total 0.0
    set longest 0.0
    foreach log [exec find $folder -name *.log] {
        set channel [open $log]
        set text [read $channel]
        close $channel
        set found [regexp -all -inline -line {^Total elapsed time \(seconds\) = ([0-9.eE+-]+)} $text]
        if {![llength $found]} {
            continue
        }
        set seconds [lindex $found end]
        incr runs
        set total [expr {$total + $seconds}]
        set longest [expr {max($longest, $seconds)}]
    }
    if {$runs} {
        lappend times "| $bench | $runs | [format %.1f [expr {$total / 60}]] | [format %.1f [expr {$longest / 60}]] |"
    }
}

set text "Results of $label, made by doc/results.tcl from its spec/values.csv.\n\n"
append text [join $lines \n]
append text "\n\nSimulation time of each bench in the same run, the total elapsed time that ngspice prints (rusage all) at the end of each run. Every run is one thread on one core, and the runs of the sine bench run side by side.\n\n"
append text "| Bench | ngspice runs | minutes, all runs | longest run, minutes |\n| --- | --- | --- | --- |\n"
append text [join $times \n]
if {$target eq ""} {
    puts $text
    exit 0
}
set begin "<!-- results: written by doc/results.tcl, do not edit by hand -->"
set end "<!-- end of results -->"
set channel [open $target]
set page [read $channel]
close $channel
set first [string first $begin $page]
set last [string first $end $page]
if {$first < 0 || $last < $first} {
    fail "$target has no marker lines"
}
set page "[string range $page 0 [expr {$first + [string length $begin] - 1}]]\n\n$text\n\n[string range $page $last end]"
set channel [open $target w]
puts -nonewline $channel $page
close $channel
