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

# ngspice's own report at the end of every run of every bench, and the CPU time that the
# benches which start ngspice themselves append to its log
proc last_number {text pattern} {
    set found [regexp -all -inline -line "^$pattern = (\\S+)" $text]
    if {![llength $found]} {
        return ""
    }
    set value [lindex $found end]
    if {![string is double -strict $value]} {
        fail "unreadable figure \"$pattern = $value\""
    }
    return $value
}

set times {}
foreach folder [lsort [glob -nocomplain -type d [file join $run spec *]]] {
    set bench [file tail $folder]
    set runs 0
    set measured 0
    foreach name {analysis longest load iterations points cpu} {
        set $name 0.0
    }
    foreach log [exec find $folder -name *.log] {
        set channel [open $log]
        set text [read $channel]
        close $channel
        set seconds [last_number $text {Total analysis time \(seconds\)}]
        if {$seconds eq ""} {
            continue
        }
        foreach {name pattern} {load {Matrix load time} iterations {Total iterations}
                points {Transient timepoints}} {
            set value [last_number $text $pattern]
            if {$value eq ""} {
                fail "$log has no \"$pattern\" line"
            }
            set $name [expr {[set $name] + $value}]
        }
        incr runs
        set analysis [expr {$analysis + $seconds}]
        set longest [expr {max($longest, $seconds)}]
        if {[regexp -line {^CPU time \(seconds\) = ([0-9.]+) user ([0-9.]+) system$} $text -> user system]} {
            incr measured
            set cpu [expr {$cpu + $user + $system}]
        }
    }
    if {!$runs} {
        continue
    }
    if {$measured == $runs} {
        set cpu_text [format %.1f [expr {$cpu / 60}]]
    } elseif {$measured == 0} {
        set cpu_text "not measured"
    } else {
        fail "bench $bench: $measured of $runs runs give their CPU time"
    }
    lappend times "| $bench | $runs | $cpu_text | [format %.1f [expr {$analysis / 60}]] | [format %.1f [expr {$longest / 60}]] | [format %.2f [expr {$iterations / 1e6}]] | [format %.0f [expr {$points / 1e3}]] | [format %.1f [expr {$load / 60}]] |"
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

# CPU and wall time of the whole CI run, which .ci/run writes beside the sign-off's folders
set totals [file join [file dirname [file dirname $run]] ci_time.txt]
if {![file exists $totals]} {
    fail "$totals is missing: the tables need a whole CI run"
}
set channel [open $totals]
set text [read $channel]
close $channel
foreach name {wall_seconds user_seconds system_seconds cores} {
    set value [last_number $text $name]
    if {$value eq ""} {
        fail "$totals has no $name"
    }
    set $name $value
}
set cpu_minutes [expr {($user_seconds + $system_seconds) / 60}]

set text "Results of $label, made by doc/results.tcl from its spec/values.csv.\n\n"
append text [join $lines \n]
append text "\n\nThe whole of `.ci/run` took [format %.1f $cpu_minutes] CPU-minutes (user plus system time, [format %.0f $user_seconds] s and [format %.0f $system_seconds] s) and [format %.1f [expr {$wall_seconds / 60.0}]] minutes of wall time on [format %.0f $cores] cores, against budgets of 200 and 35 minutes.\n\n"
append text "Simulation time of each bench in the same run, from the report that ngspice prints at the end of each run (rusage all). This ngspice counts its analysis and load times as elapsed time, so they hold the wait for a core where runs share the machine; the iterations and timepoints do not depend on the load. The CPU column is the run's user plus system time, which the benches that start ngspice themselves append to its log; signoff starts the plain decks, whose CPU is not measured.\n\n"
append text "| Bench | ngspice runs | CPU minutes | analysis minutes, all runs | longest run, minutes | iterations, millions | timepoints, thousands | matrix load minutes |\n| --- | --- | --- | --- | --- | --- | --- | --- |\n"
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
