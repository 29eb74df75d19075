# coherent near-Nyquist sine on transistors, as segments run side by side

set root [pwd]
source [file join $root bench lib spicerun.tcl]
source [file join $root bench lib codes.tcl]
source [file join $root bench lib enob.tcl]

if {[catch {esker::spicerun::require sine {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT}} message]} {
    puts stderr $message
    exit 1
}
set dir $env(SIGNOFF_DIR)

# 64 samples with 31 cycles, -0.5 dBFS; segment s holds samples 16s..16s+15
set points 64
set cycles 31
set segments 4
set per_segment [expr {$points / $segments}]

# The bench is one job of the sign-off's pool, so it never runs more segments at once than the
# machine has cores. nproc counts OMP_NUM_THREADS, which signoff sets to 1, in place of the cores.
set parallel [expr {min($segments, [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc])}]
set rate 1e6
set fin [expr {$cycles * $rate / $points}]
set amplitude [expr {pow(10, -0.5 / 20)}]
set pi [expr {acos(-1)}]

# f4 rising edge of the first conversion, where the top plates open
set first_sample 3156.25e-9
set start 0.3

proc segment_deck {folder segment setting} {
    global per_segment rate first_sample pi fin start amplitude
    set offset [expr {$segment * $per_segment / $rate - $first_sample}]
    set phase [expr {fmod((2 * $pi * $fin * $offset + $start) * 180 / $pi, 360.0)}]
    esker::spicerun::deck $folder "esker-trim sine segment $segment" [list {*}$setting \
        ".param amplitude=$amplitude fin=$fin phase=$phase conversions=$per_segment" \
        ".include bench/sine_segment.spice"]
}

# A segment that stops on numerics is run once more at reltol 1e-4. A segment that stops
# twice voids the figure.
set stopped {}
for {set first 0} {$first < $segments} {incr first $parallel} {
    set runs {}
    for {set segment $first} {$segment < min($first + $parallel, $segments)} {incr segment} {
        set folder [file join $dir segment$segment]
        if {[catch {esker::spicerun::prepare $folder $root} message]} {
            puts stderr "sine: $message"
            exit 1
        }
        segment_deck $folder $segment {}
        lappend runs $segment [esker::spicerun::run $folder]
    }
    foreach {segment pipe} $runs {
        if {![esker::spicerun::finish [file join $dir segment$segment] $pipe]} {
            puts stderr "sine: segment $segment stopped"
            lappend stopped $segment
        }
    }
}
foreach segment $stopped {
    set folder [file join $dir segment$segment]
    file rename -force [file join $folder run.log] [file join $folder stopped.log]
    segment_deck $folder $segment {{.option reltol=1e-4}}
    if {![esker::spicerun::finish $folder [esker::spicerun::run $folder]]} {
        puts stderr "sine: segment $segment stopped again at reltol 1e-4"
        exit 1
    }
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
puts "sine_reruns = [llength $stopped]"
