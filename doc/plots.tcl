# Draws the datasheet's curves from one whole sign-off run with gnuplot.
#   tclsh doc/plots.tcl RUN_FOLDER OUT_FOLDER
# RUN_FOLDER is the run's build/signoff/esker folder. Every curve that can be drawn is written;
# any that cannot is reported and makes the script exit with 1.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc run_values.tcl]
foreach script {record codes offset enob} {
    source [file join $root bench lib $script.tcl]
}
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh doc/plots.tcl RUN_FOLDER OUT_FOLDER"
    exit 1
}
lassign $argv run out
set run [file normalize $run]
set out [file normalize $out]

proc fail {message} {
    error $message
}

set rate 1e6
set samples 20

# record readers

proc require_file {path} {
    if {![file exists $path]} {
        fail "$path is missing"
    }
    return $path
}

# one code a line, 0 to 1023
proc read_codes {path} {
    set codes {}
    foreach row [esker::record::columns [require_file $path] {0}] {
        set code [lindex $row 0]
        if {![string is integer -strict $code] || $code < 0 || $code > 1023} {
            fail "$path: \"$code\" is not a code"
        }
        lappend codes $code
    }
    if {![llength $codes]} {
        fail "$path holds no code"
    }
    return $codes
}

# code, bank p trip and bank n trip in mV, codes 0 to 15 in order
proc read_trips {path} {
    set rows [esker::record::columns [require_file $path] {0 1 2}]
    if {[llength $rows] != 16} {
        fail "$path has [llength $rows] lines, expected 16"
    }
    set expected 0
    foreach row $rows {
        lassign $row code tripp tripn
        if {$code != $expected} {
            fail "$path: code $code where $expected was expected"
        }
        esker::record::number $tripp
        esker::record::number $tripn
        incr expected
    }
    return $rows
}

# gnuplot

proc datablock {name lines} {
    return "\$$name << EOD\n[join $lines \n]\nEOD\n"
}

# The PNG is removed first, so that a plot that fails never leaves an older picture behind.
proc draw {file script} {
    file delete $file
    set pipe [open |gnuplot w]
    puts $pipe "set terminal pngcairo noenhanced size 640,400 font 'sans,10'"
    puts $pipe "set output '$file'"
    puts $pipe $script
    puts $pipe "set output"
    if {[catch {close $pipe} message]} {
        file delete $file
        fail "gnuplot: $message"
    }
    if {![file exists $file] || [file size $file] == 0} {
        fail "gnuplot wrote no $file"
    }
}

# open symbols of falling size, so that corners with equal points stay visible
set styles {
    tt {pt 6 ps 2.0 lc rgb '#1f77b4'}
    ss_hot {pt 4 ps 1.6 lc rgb '#d62728'}
    ss_cold {pt 8 ps 1.3 lc rgb '#2ca02c'}
    ff_cold {pt 2 ps 1.0 lc rgb '#9467bd'}
}

# plots

proc ramp_codes {file} {
    global run corners styles
    set script ""
    set curves {}
    foreach corner $corners {
        set codes [esker::codes::load [require_file [file join $run spec ramp $corner transistors codes.txt]] 8]
        set lines {}
        foreach pair [esker::codes::ramp_pairs $codes] {
            lappend lines [join $pair " "]
        }
        append script [datablock ramp_$corner $lines]
        lappend curves "\$ramp_$corner using 1:2 with points [dict get $styles $corner] title '$corner'"
    }
    append script "set title '8-point ramp after trim, [netlist_of $run ramp {}]'\n"
    append script "set xlabel 'AINP - AINN (V)'\nset ylabel 'DOUT'\n"
    append script "set xrange \[-1:1\]\nset yrange \[0:1023\]\nset key top left\nset grid\n"
    append script "plot 512 * (x + 1) with lines dt 2 lc rgb 'gray40' title 'ideal, VREF 1.0 V', [join $curves {, }]\n"
    draw $file $script
}

proc spectrum_plot {file path what} {
    global rate
    set codes [read_codes $path]
    set count [llength $codes]
    if {[catch {esker::enob::spectrum $codes} bins]} {
        fail "$path: $bins"
    }
    if {[catch {esker::enob::enob $codes} bits]} {
        fail "$path: $bits"
    }
    set lines {}
    foreach pair $bins {
        lassign $pair bin level
        lappend lines "[expr {$bin * $rate / $count / 1e3}] $level"
    }
    set bits [format %.2f $bits]
    set script [datablock spectrum $lines]
    append script "set title '$what: $count conversions at 1 MS/s, ENOB $bits bits'\n"
    append script "set xlabel 'frequency (kHz)'\nset ylabel 'power against the signal (dB)'\n"
    append script "set xrange \[0:[expr {$rate / 2e3}]\]\nset yrange \[-120:5\]\nset grid\nunset key\n"
    if {$count > 128} {
        append script "plot \$spectrum using 1:2 with lines lc rgb '#1f77b4'\n"
    } else {
        append script "plot \$spectrum using 1:(-120):(0):(\$2 + 120) with vectors nohead lw 2 lc rgb '#1f77b4'\n"
    }
    draw $file $script
}

proc sine_spectrum {file} {
    global run
    spectrum_plot $file [file join $run spec sine tt sine_codes.txt] "Sine at tt, [netlist_of $run sine {}]"
}

proc model_spectrum {file} {
    global run
    spectrum_plot $file [file join $run spec model tt sine_codes.txt] "Sine at tt, model"
}

proc trim_offsets {file} {
    global run corners styles samples
    set script ""
    set curves {}
    foreach corner $corners {
        set lines {}
        for {set sample 1} {$sample <= $samples} {incr sample} {
            set folder [file join $run spec trim ${corner}_sample_$sample]
            if {![file isdirectory $folder]} {
                fail "$folder is missing"
            }
            if {[catch {esker::offset::search_run $folder} result]} {
                fail "$folder: $result"
            }
            lassign $result code after before
            lappend lines "$before $after"
        }
        append script [datablock trim_$corner $lines]
        lappend curves "\$trim_$corner using 1:2 with points [dict get $styles $corner] title '$corner'"
    }
    append script "set title \"Offset before and after trim, $samples samples a corner\\n[netlist_of $run trim {}]\"\n"
    append script "set xlabel 'offset before trim (mV)'\nset ylabel 'offset after trim (mV)'\n"
    append script "set yrange \[*<-2:2<*\]\nset key outside right\nset grid\n"
    append script "plot 1.5 with lines dt 2 lc rgb 'gray40' title '1.5 mV limit', -1.5 with lines dt 2 lc rgb 'gray40' notitle, [join $curves {, }]\n"
    draw $file $script
}

proc trim_trip_points {file} {
    global run corners styles
    set script ""
    set curves {}
    foreach corner $corners {
        set rows [read_trips [file join $run spec trimdac $corner trips.txt]]
        set lines {}
        foreach row [lreverse [lrange $rows 1 end]] {
            lappend lines "-[lindex $row 0] [lindex $row 1]"
        }
        foreach row $rows {
            lappend lines "[lindex $row 0] [lindex $row 2]"
        }
        append script [datablock trips_$corner $lines]
        lappend curves "\$trips_$corner using 1:2 with linespoints [regsub {ps [0-9.]+} [dict get $styles $corner] {ps 0.8}] title '$corner'"
    }
    append script "set title 'Trip point against trim code, [netlist_of $run trimdac {}]'\n"
    append script "set xlabel 'trim magnitude (bank p negative, bank n positive)'\nset ylabel 'trip point (mV)'\n"
    append script "set xrange \[-16:16\]\nset xtics 5\nset key top left\nset grid\n"
    append script "plot [join $curves {, }]\n"
    draw $file $script
}

file mkdir $out
set failed 0
foreach plot {ramp_codes sine_spectrum model_spectrum trim_offsets trim_trip_points} {
    set file [file join $out $plot.png]
    if {[catch {$plot $file} message]} {
        puts stderr "plots: $plot: $message"
        set failed 1
    } else {
        puts "wrote $file"
    }
}
exit $failed
