package require Tcl 8.6-
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0

# Every test file runs in its own tclsh. A file that dies before its summary
# counts as one failure, so a crash can never pass.
foreach file [lsort [glob -directory $here *.test]] {
    set summary 0
    set pipe [open |[list [info nameofexecutable] $file {*}$argv 2>@1] r]
    while {[gets $pipe line] >= 0} {
        puts $line
        if {[regexp {^[^:]+:\tTotal\t\d+\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)} $line -> p s f]} {
            incr passed $p
            incr skipped $s
            incr failed $f
            set summary 1
        }
    }
    if {[catch {close $pipe} message] || !$summary} {
        puts "[file tail $file] did not finish: $message"
        incr failed
    }
}

puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
