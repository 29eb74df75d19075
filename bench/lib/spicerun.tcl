package require Tcl 8.6-
package provide esker::spicerun 1.0

namespace eval esker::spicerun {
    namespace export require prepare deck run finish figures
}

# the environment that signoff gives a command bench
proc esker::spicerun::require {bench names} {
    global env
    foreach name $names {
        if {![info exists env($name)]} {
            error "$bench: $name is not set"
        }
    }
}

# start-up file and a local copy of the compiled controller in one run folder
proc esker::spicerun::prepare {folder root} {
    global env
    file mkdir $folder
    set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]

    # PDK may name another kit in this shell, so the kit's own start-up file is not used
    set init [open [file join $folder .spiceinit] w]
    puts $init "set num_threads=1"
    puts $init "set ng_nomodcheck"
    puts $init "set norefvalue"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        puts $init "osdi [file join $osdi $model.osdi]"
    }
    puts $init "setcs sourcepath = ( \$sourcepath '$root' )"
    close $init

    # ngspice neither expands $ROOT outside signoff's own decks nor keeps the case of a path
    set vvp [file join $root build rtl esker_ctrl_cosim.vvp]
    if {![file exists $vvp]} {
        error "$vvp is missing, run make rtl"
    }
    file copy -force $vvp [file join $folder esker_ctrl_cosim.vvp]
    set source [open [file join $root bench esker_ctrl.spice]]
    set text [string map [list {$ROOT/build/rtl/esker_ctrl_cosim.vvp} esker_ctrl_cosim.vvp] [read $source]]
    close $source
    set copy [open [file join $folder controller.spice] w]
    puts -nonewline $copy $text
    close $copy
}

# a deck of the given lines after signoff's header, netlist and the controller
proc esker::spicerun::deck {folder title lines} {
    global env
    set deck [open [file join $folder run.spice] w]
    puts $deck $title
    puts $deck ".include $env(SIGNOFF_HEADER)"
    puts $deck ".include $env(SIGNOFF_NETLIST)"
    puts $deck ".include controller.spice"
    foreach line $lines {
        puts $deck $line
    }
    puts $deck ".end"
    close $deck
}

# ngspice in the background on the folder's deck; returns the pipe for finish. The log ends with
# the run's own CPU time, because this ngspice's rusage reports elapsed time only.
proc esker::spicerun::run {folder} {
    set time {/usr/bin/time -f "CPU time (seconds) = %U user %S system"}
    return [open "|sh -c {cd '$folder' && exec $time ngspice -b run.spice > run.log 2>&1}" r]
}

# 1 when the run ended cleanly and its log holds no error
proc esker::spicerun::finish {folder pipe} {
    if {[catch {close $pipe}]} {
        return 0
    }
    set channel [open [file join $folder run.log]]
    set log [read $channel]
    close $channel
    return [expr {![regexp -nocase {timestep too small|simulation\(s\) aborted} $log]}]
}

# the "NAME = VALUE" lines that a deck echoes, for the given names; a name missing or given
# twice, or a value that is no finite number, fails
proc esker::spicerun::figures {path names} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $text]
        if {![llength $found]} {
            error "$path: no value for $name"
        }
        if {[llength $found] > 2} {
            error "$path: $name given [expr {[llength $found] / 2}] times"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "$path: $name is not a finite number: \"$value\""
        }
        dict set values $name $value
    }
    return $values
}
