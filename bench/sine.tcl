# coherent near-Nyquist sine on transistors, as segments run side by side

set root [pwd]
source [file join $root bench lib codes.tcl]
source [file join $root bench lib enob.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "sine: $name is not set"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)
set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]

# 64 samples with 31 cycles, -0.5 dBFS; segment s holds samples 8s..8s+7
set points 64
set cycles 31
set segments 8
set per_segment [expr {$points / $segments}]
set rate 1e6
set fin [expr {$cycles * $rate / $points}]
set amplitude [expr {pow(10, -0.5 / 20)}]
set pi [expr {acos(-1)}]

# f4 rising edge of the first conversion, where the top plates open
set first_sample 3156.25e-9
set start 0.3

set runs {}
for {set segment 0} {$segment < $segments} {incr segment} {
    set folder [file join $dir segment$segment]
    file mkdir $folder

    set init [open [file join $folder .spiceinit] w]
    puts $init "set num_threads=1"
    puts $init "set ng_nomodcheck"
    puts $init "set norefvalue"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        puts $init "osdi [file join $osdi $model.osdi]"
    }
    puts $init "setcs sourcepath = ( \$sourcepath '$root' )"
    close $init

    # ngspice neither expands $ROOT outside signoff's own decks nor keeps the case of a path,
    # so each segment runs a local copy of the compiled controller
    set vvp [file join $root build rtl esker_ctrl_cosim.vvp]
    if {![file exists $vvp]} {
        puts stderr "sine: $vvp is missing, run make rtl"
        exit 1
    }
    file copy -force $vvp [file join $folder esker_ctrl_cosim.vvp]
    set source [open [file join $root bench esker_ctrl.spice]]
    set text [string map [list {$ROOT/build/rtl/esker_ctrl_cosim.vvp} esker_ctrl_cosim.vvp] [read $source]]
    close $source
    set copy [open [file join $folder controller.spice] w]
    puts -nonewline $copy $text
    close $copy

    set offset [expr {$segment * $per_segment / $rate - $first_sample}]
    set phase [expr {fmod((2 * $pi * $fin * $offset + $start) * 180 / $pi, 360.0)}]
    set deck [open [file join $folder segment.spice] w]
    puts $deck "esker-trim sine segment $segment"
    puts $deck ".include $env(SIGNOFF_HEADER)"
    puts $deck ".include $env(SIGNOFF_NETLIST)"
    puts $deck ".include controller.spice"
    puts $deck ".param amplitude=$amplitude fin=$fin phase=$phase"
    puts $deck ".include bench/sine_segment.spice"
    puts $deck ".end"
    close $deck

    set pipe [open "|sh -c {cd '$folder' && exec ngspice -b segment.spice > run.log 2>&1}" r]
    lappend runs $segment $pipe
}

# A segment that stops is run once more with the trapezoidal method, because the gear method
# can stop with 'timestep too small' while the comparator resolves a very small input. A
# segment that stops twice voids the figure.
set stopped {}
foreach {segment pipe} $runs {
    if {[catch {close $pipe} message]} {
        puts stderr "sine: segment $segment stopped: $message"
        lappend stopped $segment
    }
}
foreach segment $stopped {
    set folder [file join $dir segment$segment]
    file rename -force [file join $folder run.log] [file join $folder first.log]
    set deck [open [file join $folder segment.spice]]
    set text [read $deck]
    close $deck
    set deck [open [file join $folder segment.spice] w]
    puts -nonewline $deck [string map [list "\n.end\n" "\n.option method=trap\n.end\n"] $text]
    close $deck
    if {[catch {exec sh -c "cd '$folder' && exec ngspice -b segment.spice > run.log 2>&1"} message]} {
        puts stderr "sine: segment $segment failed again: $message"
        exit 1
    }
    puts stderr "sine: segment $segment ran through with the trapezoidal method"
}

set codes {}
for {set segment 0} {$segment < $segments} {incr segment} {
    set file [file join $dir segment$segment codes.txt]
    if {[catch {esker::codes::load $file $per_segment} part]} {
        puts stderr "sine: segment $segment: $part"
        exit 1
    }
    lappend codes {*}$part
}

set handle [open [file join $dir sine_codes.txt] w]
puts $handle [join $codes \n]
close $handle
puts "enob_bits = [format %.3f [esker::enob::enob $codes]]"
