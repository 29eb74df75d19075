# background trim of one mismatch sample from a code loaded off its power-up result

set root [pwd]
source [file join $root bench lib spicerun.tcl]
source [file join $root bench lib offset.tcl]
source [file join $root bench lib bgtrim.tcl]

set start [clock milliseconds]

# run length in frames, and the loaded code's offset from the power-up result in levels; with
# none given, one level on the side of the power-up residual (see below)
set frames 50
set load_step ""
set powerup_temp ""

set tclk 62.5
set trst 1100.0
set frame_edge 46
set hold_frames 3
set loaded_edges 36
set final_edges 32
set loaded_span 3.0
set final_span 2.0
set step_mv 2.0

proc fail {message} {
    puts stderr "bgtrim: $message"
    exit 1
}

proc ns {value} {
    return [format %.4fn $value]
}

# pwl source from a list of time (ns) and value pairs
proc pwl {name plus minus points} {
    set text {}
    foreach {time value} $points {
        lappend text [ns $time] $value
    }
    return "$name $plus $minus pwl([join $text])"
}

# ngspice with the two settings of trim.tcl; returns the number of stopped runs
proc simulate {folder title lines} {
    set reruns 0
    set settings {{{.param tstepmax=2n}} {{.param tstepmax=1n} {.option reltol=1e-4}}}
    foreach setting $settings {
        esker::spicerun::deck $folder $title [list {*}$setting {*}$lines]
        if {[esker::spicerun::finish $folder [esker::spicerun::run $folder]]} {
            return $reruns
        }
        file rename -force [file join $folder run.log] [file join $folder stopped$reruns.log]
        incr reruns
    }
    error "ngspice failed or stopped with both settings in $folder, see stopped0.log and stopped1.log"
}

proc seconds {folder} {
    set channel [open [file join $folder run.log]]
    set log [read $channel]
    close $channel
    set found [regexp -all -inline -line {^Total elapsed time \(seconds\) = ([0-9.eE+-]+)} $log]
    if {![llength $found]} {
        error "[file join $folder run.log] holds no elapsed time"
    }
    return [esker::record::number [lindex $found end]]
}

# signoff's header with the power-up temperature in place of the corner's
proc header_at {folder temp} {
    global env
    set channel [open $env(SIGNOFF_HEADER)]
    set text [read $channel]
    close $channel
    if {[regexp -all -line {^\.temp\s} $text] != 1} {
        error "$env(SIGNOFF_HEADER) holds no single .temp line"
    }
    regsub -line {^\.temp\s.*$} $text ".temp $temp" text
    set path [file join $folder header.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

if {[catch {
    while {[string match -* [lindex $argv 0]]} {
        set argv [lassign $argv option value]
        switch -- $option {
            -frames {set frames $value}
            -load_step {set load_step $value}
            -powerup_temp {set powerup_temp $value}
            default {error "unknown option $option"}
        }
    }
    if {[llength $argv] || ![string is integer -strict $frames] || $frames < 33} {
        error "usage: bgtrim.tcl ?-frames N (33 or more)? ?-load_step LEVELS? ?-powerup_temp C?"
    }

    esker::spicerun::require bgtrim {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER PDK_ROOT}
    set folder $env(SIGNOFF_DIR)
    if {$load_step ne "" && ![string is integer -strict $load_step]} {
        error "-load_step is not a whole number of levels: \"$load_step\""
    }

    # power-up search in its own folder, at the power-up temperature when one is given
    set powerup [file join $folder powerup]
    esker::spicerun::prepare $powerup $root
    set header $env(SIGNOFF_HEADER)
    if {$powerup_temp ne ""} {
        set env(SIGNOFF_HEADER) [header_at $powerup [esker::record::number $powerup_temp]]
    }
    set trim_reruns [simulate $powerup "esker-trim trim" {{.include bench/trim.spice}}]
    set env(SIGNOFF_HEADER) $header
    lassign [esker::offset::search_run $powerup] powerup_code powerup_trip untrimmed_trip
    set powerup_level [esker::bgtrim::level $powerup_code]

    # A level up raises the trip point by a step. The code is loaded one level off on the side of
    # the power-up residual, so that its trip point lies at least a step from zero and outside
    # its hold region. A sample whose power-up residual lies near the rounding point would,
    # loaded the other way, land on a code that it may hold as well.
    if {$load_step eq ""} {
        set load_step [expr {$powerup_trip < 0 ? -1 : 1}]
    }
    set loaded_level [expr {$powerup_level + $load_step}]
    set loaded_code [esker::bgtrim::code $loaded_level]

    # timing in ns, rising edge n at tclk/2 + n tclk
    # The controller's clock stops 3 ns after the falling edge in f0, when cmp_en is low and
    # SMPT high, and restarts a whole number of frames later in the same phase. Frame 0 holds
    # for the ramp with the loaded code, and the run ends in f0 after the last frame with the
    # ramp of the final code.
    set first_stop [expr {($frame_edge + 1) * $tclk + 3}]
    set restart [expr {$first_stop + 16 * $hold_frames * $tclk}]
    set last_stop [expr {($frame_edge + 16 * ($frames + $hold_frames) + 1) * $tclk + 3}]
    set tstop [expr {$last_stop + 2200}]

    set lines {}
    lappend lines ".param tclk=[ns $tclk] trst=[ns $trst] tstop=[ns $tstop]"
    lappend lines ".param frame_edge=$frame_edge frames=$frames hold_frames=$hold_frames"
    lappend lines ".param loaded_edges=$loaded_edges final_edges=$final_edges"

    # stored code, loaded at reset release, and the loop on once cal_done is high
    set dvdd "{dvdd}"
    lappend lines "vtrimld trim_ld 0 $dvdd"
    foreach bit {4 3 2 1 0} {
        lappend lines "vtrimin$bit trim_in$bit 0 [expr {$loaded_code >> $bit & 1 ? $dvdd : 0}]"
    }
    lappend lines [pwl vbg bg_en 0 [list 0 0 [expr {$first_stop + 10}] 0 [expr {$first_stop + 10.1}] $dvdd]]

    # controller's clock stops
    set gate {0 0}
    foreach {from to} [list $first_stop $restart $last_stop {}] {
        lappend gate $from 0 [expr {$from + 2}] $dvdd
        if {$to ne ""} {
            lappend gate $to $dvdd [expr {$to + 2}] 0
        }
    }
    lappend lines [pwl vgate clk_src clk_gate $gate]

    # latch enable forced high while stopped, released 550 ns before the restart
    set force [list 0 0 [expr {$first_stop + 5}] 0 [expr {$first_stop + 5.1}] $dvdd \
        [expr {$first_stop + 2450}] $dvdd [expr {$first_stop + 2450.1}] 0 \
        [expr {$last_stop + 5}] 0 [expr {$last_stop + 5.1}] $dvdd]
    lappend lines [pwl vforce en cmp_en_r $force]

    # differential test voltage in series with vcm, zero while the frame runs
    # The first ramp spans +-6 mV for a loaded code that is a step and a drift off, the last one
    # +-4 mV.
    foreach {name plus sign} {vdiffp swp_a -1 vdiffn swn_a 1} {
        set low [expr {$sign * $loaded_span}]m
        set high [expr {-$sign * $loaded_span}]m
        set points [list 0 0 [expr {$first_stop + 20}] 0 [expr {$first_stop + 20.1}] $low \
            [expr {$first_stop + 2420}] $high [expr {$first_stop + 2420.1}] 0]
        set low [expr {$sign * $final_span}]m
        set high [expr {-$sign * $final_span}]m
        lappend points [expr {$last_stop + 20}] 0 [expr {$last_stop + 20.1}] $low \
            [expr {$last_stop + 2145}] $high
        lappend lines [pwl $name $plus vcm $points]
    }

    # bench step on the bottom plates, on from the falling edge in f4 to 15 ns after the
    # rising edge of f14, while the top plates float
    # Its sign goes + + - - over the frames, so each test of a pair follows trials of both signs.
    set stepp {0 0}
    set stepn {0 0}
    for {set frame 0} {$frame < $frames} {incr frame} {
        set edge [expr {$frame_edge + 16 * ($frame + $hold_frames)}]
        set on [expr {($edge + 5) * $tclk}]
        set off [expr {$tclk / 2 + ($edge + 14) * $tclk + 15}]
        set value [expr {$frame % 4 < 2 ? $step_mv : -$step_mv}]
        lappend stepp $on 0 [expr {$on + 1}] ${value}m $off ${value}m [expr {$off + 1}] 0
        set value [expr {-$value}]
        lappend stepn $on 0 [expr {$on + 1}] ${value}m $off ${value}m [expr {$off + 1}] 0
    }
    lappend lines [pwl vstepp stepp 0 $stepp]
    lappend lines [pwl vstepn stepn 0 $stepn]
    lappend lines ".include bench/bgtrim.spice"

    esker::spicerun::prepare $folder $root
    set loop_reruns [simulate $folder "esker-trim bgtrim" $lines]

    set channel [open [file join $folder cal_done.txt]]
    set line [string trim [read $channel]]
    close $channel
    if {$line ne "cal_done 1"} {
        error "calibration did not finish before the first stop: \"$line\""
    }
    set codes [esker::bgtrim::readings [file join $folder codes.txt]]
    set levels [lmap code $codes {esker::bgtrim::level $code}]
    if {[llength $levels] != $frames + 1} {
        error "[llength $levels] trim readings, expected [expr {$frames + 1}]"
    }
    if {[lindex $levels 0] != $loaded_level} {
        error "frame 0 holds level [lindex $levels 0], not the loaded level $loaded_level"
    }
    set loaded_trip [esker::offset::trip [esker::record::columns [file join $folder loaded.txt] {0 1}]]
    set final_trip [esker::offset::trip [esker::record::columns [file join $folder final.txt] {0 1}]]
    set back [esker::bgtrim::frames $levels $powerup_level]
    set settle [esker::bgtrim::frames $levels [lindex $levels end]]
    set late [esker::bgtrim::late_changes $levels 32]
    set powerup_seconds [seconds $powerup]
    set loop_seconds [seconds $folder]
} message]} {
    fail $message
}

puts "frames = $back"
puts "residual_mv = [format %.4f [expr {abs($final_trip)}]]"
puts "late_changes = $late"
puts "settle_frames = $settle"
puts "powerup_code = $powerup_code"
puts "load_step = $load_step"
puts "loaded_code = $loaded_code"
puts "final_code = [lindex $codes end]"
puts "powerup_residual_mv = [format %.4f [expr {abs($powerup_trip)}]]"
puts "offset_before_mv = [format %.4f [expr {abs($untrimmed_trip)}]]"
puts "loaded_residual_mv = [format %.4f [expr {abs($loaded_trip)}]]"
puts "powerup_trip_mv = [format %.4f $powerup_trip]"
puts "loaded_trip_mv = [format %.4f $loaded_trip]"
puts "final_trip_mv = [format %.4f $final_trip]"
puts "trim_reruns = $trim_reruns"
puts "loop_reruns = $loop_reruns"
puts "powerup_seconds = [format %.1f $powerup_seconds]"
puts "loop_seconds = [format %.1f $loop_seconds]"
puts "wall_seconds = [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]"
