# eight-point ramp on transistors, and the model's ramp on the same breakpoints, in one run

set root [pwd]
set start [clock milliseconds]
source [file join $root bench lib spicerun.tcl]
source [file join $root bench lib modelparams.tcl]
source [file join $root bench lib modelrun.tcl]
source [file join $root bench lib codes.tcl]
source [file join $root bench lib inl.tcl]

set figures {cal_cycles smp_cal_ns iavdd_ua ivref_ua}

if {[catch {
    esker::spicerun::require ramp {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT SIGNOFF_VDD SIGNOFF_VREF SIGNOFF_SEED}
    set folder $env(SIGNOFF_DIR)
    set transistors [file join $folder transistors]
    esker::spicerun::prepare $transistors $root

    # The transistor ramp is bench/ramp.spice without its title, its controller include (the run
    # folder's copy is included instead) and its .end. A VREF source resistance set for the run
    # comes last, because the last .param of a name wins.
    set channel [open [file join $root bench ramp.spice]]
    set text [read $channel]
    close $channel
    set lines [lrange [split [string trimright $text] \n] 1 end]
    if {[lindex $lines end] ne ".end" || [lsearch -exact $lines ".include bench/esker_ctrl.spice"] < 0} {
        error "bench/ramp.spice has no .end or no controller include where they are expected"
    }
    set lines [lsearch -all -inline -not -exact [lrange $lines 0 end-1] ".include bench/esker_ctrl.spice"]
    if {[info exists env(SIGNOFF_RREF)]} {
        lappend lines ".param rref=$env(SIGNOFF_RREF)"
    }
    esker::spicerun::deck $transistors "esker-trim ramp on transistors" $lines
    set pipe [esker::spicerun::run $transistors]

    # model parameters while the transistors run
    set failure [catch {esker::modelparams::extract $folder $root} message]
    set finished [esker::spicerun::finish $transistors $pipe]
    if {$failure} {
        error $message
    }
    if {!$finished} {
        error "the transistor ramp failed or stopped, see transistors/run.log"
    }
    set values [esker::spicerun::figures [file join $transistors run.log] $figures]
    set codes [esker::codes::load [file join $transistors codes.txt] 8]
    set inl [esker::inl::endpoint [esker::codes::ramp_pairs $codes]]

    # the same breakpoints on the model, from the ramp's shared part
    set channel [open [file join $root bench ramp_common.spice]]
    set common [read $channel]
    close $channel
    set inputs [open [file join $folder inputs.txt] w]
    foreach row [esker::codes::ramp_inputs $common] {
        puts $inputs [join $row " "]
    }
    close $inputs
    set vvp [esker::modelrun::build $folder $root model_ramp.sv esker_model_ramp [list \
        VDD $env(SIGNOFF_VDD) VREF $env(SIGNOFF_VREF) SEED $env(SIGNOFF_SEED)]]
    esker::modelrun::simulate $folder $vvp model.log
    set model [esker::codes::load [file join $folder model_codes.txt] 8]
    set match [esker::codes::largest_difference $model $codes]
} message]} {
    puts stderr "ramp: $message"
    exit 1
}
puts "inl_lsb = [format %.3f $inl]"
foreach name $figures {
    puts "$name = [dict get $values $name]"
}
puts "ramp_match_lsb = $match"
puts "wall_seconds = [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]"
