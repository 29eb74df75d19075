# Writes the README's tables of results and bench times from one whole sign-off run.
#   tclsh doc/results.tcl RUN_FOLDER LABEL ?FILE?
# RUN_FOLDER is the run's build/signoff/esker folder and LABEL names the run. With FILE, the
# tables replace the text between its two marker lines; without it they go to stdout.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc run_values.tcl]
if {[llength $argv] < 2} {
    puts stderr "usage: tclsh doc/results.tcl RUN_FOLDER LABEL ?FILE?"
    exit 1
}
lassign $argv run label target
set run [file normalize $run]

proc fail {message} {
    puts stderr "results: $message"
    exit 1
}

set rows [concat [read_rows [file join $root signoff esker.limits.toml]] [read_rows [file join $root signoff esker.toml]]]
set table [read_values $run $rows]
set netlists {}
dict for {name entry} $table {
    dict set netlists $name [source_of $run [dict get $entry row] $table]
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

# wall time that each command bench prints for itself, its block runs and Icarus included
set walls {}
foreach folder [lsort [glob -nocomplain -type d [file join $run spec *]]] {
    set bench [file tail $folder]
    set runs 0
    set total 0.0
    set longest 0.0
    foreach log [exec find $folder -name command.log] {
        set channel [open $log]
        set text [read $channel]
        close $channel
        if {![regexp -line {^wall_seconds = ([0-9.]+)$} $text -> seconds]} {
            continue
        }
        incr runs
        set total [expr {$total + $seconds}]
        set longest [expr {max($longest, $seconds)}]
    }
    if {$runs} {
        lappend walls "| $bench | $runs | [format %.1f [expr {$total / 60}]] | [format %.1f [expr {$longest / 60}]] |"
    }
}

set text "Results of $label, made by doc/results.tcl from its spec/values.csv.\n\n"
append text [join $lines \n]
append text "\n\nSimulation time of each bench in the same run, the total elapsed time that ngspice prints (rusage all) at the end of each run. Every run is one thread on one core, and the runs of the sine bench run side by side.\n\n"
append text "| Bench | ngspice runs | minutes, all runs | longest run, minutes |\n| --- | --- | --- | --- |\n"
append text [join $times \n]
if {[llength $walls]} {
    append text "\n\nWall time of each command bench that prints its own (wall_seconds), from start to its figures. It holds the block runs for the model's parameters and the Icarus or OpenROAD runs, and counts ngspice runs again that the table above lists.\n\n"
    append text "| Bench | runs | minutes, all runs | longest run, minutes |\n| --- | --- | --- | --- |\n"
    append text [join $walls \n]
}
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
