package require Tcl 8.6-
package provide esker::modelparams 1.0

source [file join [file dirname [file normalize [info script]]] spicerun.tcl]
source [file join [file dirname [file normalize [info script]]] record.tcl]

namespace eval esker::modelparams {
    namespace export extract units unit_sizes bit_caps log_values parasitic tau_track t_sample \
        regeneration noise header_param write
    variable bits {9 8 7 6 5 4 3 2 1 0 dum}
    variable trips {p n ph nh}
}

proc esker::modelparams::Number {value} {
    return [esker::record::number $value]
}

# spice value with scale suffix
proc esker::modelparams::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set text [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "not a spice number: \"$text\""
    }
    set scale 1.0
    foreach {name factor} $scales {
        if {[string match $name* $suffix]} {
            set scale $factor
            break
        }
    }
    return [expr {[Number $mantissa] * $scale}]
}

# netlist cards, lower case
proc esker::modelparams::Cards {text} {
    set cards {}
    foreach line [split $text \n] {
        set line [string tolower [string trim $line]]
        regsub {;.*$} $line {} line
        regsub {\s\$.*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $cards] == 0} {
                error "continuation line before any card: \"$line\""
            }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    set result {}
    foreach card $cards {
        regsub -all {\s*=\s*} $card = card
        lappend result [regexp -all -inline {\S+} $card]
    }
    return $result
}

# subcircuits of a netlist: name -> {ports cards}
proc esker::modelparams::Subckts {text} {
    set subckts [dict create]
    set name ""
    foreach tokens [Cards $text] {
        set keyword [lindex $tokens 0]
        if {$keyword eq ".subckt"} {
            if {$name ne ""} {
                error "nested .subckt [lindex $tokens 1] in $name"
            }
            set name [lindex $tokens 1]
            set ports {}
            foreach token [lrange $tokens 2 end] {
                if {$token eq "params:" || [string first = $token] >= 0} {
                    break
                }
                lappend ports $token
            }
            set body {}
        } elseif {$keyword eq ".ends"} {
            if {$name eq ""} {
                error ".ends outside a subcircuit"
            }
            dict set subckts $name [list $ports $body]
            set name ""
        } elseif {$name ne ""} {
            lappend body $tokens
        }
    }
    if {$name ne ""} {
        error "subcircuit $name has no .ends"
    }
    return $subckts
}

# every cap_cmim below a subcircuit as {node node w l}, nodes named as in the top of the walk
proc esker::modelparams::Leaves {subckts name map path depth} {
    if {$depth > 32} {
        error "subcircuit hierarchy deeper than 32 at $path"
    }
    lassign [dict get $subckts $name] ports body
    set leaves {}
    foreach tokens $body {
        set instance [lindex $tokens 0]
        if {[string index $instance 0] ne "x"} {
            continue
        }
        set positional {}
        set params [dict create]
        foreach token [lrange $tokens 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $token -> key value]} {
                dict set params $key $value
            } else {
                lappend positional $token
            }
        }
        set model [lindex $positional end]
        set nodes {}
        foreach node [lrange $positional 0 end-1] {
            if {[dict exists $map $node]} {
                lappend nodes [dict get $map $node]
            } elseif {$node eq "0"} {
                lappend nodes 0
            } else {
                lappend nodes $path/$node
            }
        }
        set counted [expr {$model eq "cap_cmim" || [dict exists $subckts $model]}]
        if {$counted && [dict exists $params m]} {
            error "$path/$instance has m=, which ngspice may drop on a subcircuit"
        }
        if {$model eq "cap_cmim"} {
            if {[llength $nodes] != 2} {
                error "$path/$instance: cap_cmim with [llength $nodes] nodes"
            }
            foreach key {w l} {
                if {![dict exists $params $key]} {
                    error "$path/$instance: cap_cmim without $key"
                }
            }
            lappend leaves [list {*}$nodes [spice_number [dict get $params w]] \
                [spice_number [dict get $params l]]]
        } elseif {[dict exists $subckts $model]} {
            set inner [lindex [dict get $subckts $model] 0]
            if {[llength $inner] != [llength $nodes]} {
                error "$path/$instance: [llength $nodes] nodes for the [llength $inner] ports of $model"
            }
            set next [dict create]
            foreach port $inner node $nodes {
                dict set next $port $node
            }
            lappend leaves {*}[Leaves $subckts $model $next $path/$instance [expr {$depth + 1}]]
        }
    }
    return $leaves
}

# unit capacitors of each bit of esker_cdac: bit -> {"w l" count ...}, bits 9..0 and dum
proc esker::modelparams::units {path} {
    variable bits
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set subckts [Subckts $text]
    if {![dict exists $subckts esker_cdac]} {
        error "$path: no subcircuit esker_cdac"
    }
    set ports [lindex [dict get $subckts esker_cdac] 0]
    if {[lsearch -exact $ports top] < 0} {
        error "$path: esker_cdac has no port TOP"
    }
    set map [dict create]
    foreach port $ports {
        dict set map $port $port
    }

    # array units join TOP to one bit's bottom plate, bot9..bot0 and botd
    set counts [dict create]
    foreach leaf [Leaves $subckts esker_cdac $map esker_cdac 0] {
        lassign $leaf first second width length
        if {$first eq "top"} {
            set other $second
        } elseif {$second eq "top"} {
            set other $first
        } else {
            continue
        }
        if {![regexp {^esker_cdac/bot([0-9]|d)$} $other -> bit]} {
            continue
        }
        if {$bit eq "d"} {
            set bit dum
        }
        set size "[format %.6g $width] [format %.6g $length]"
        set count [expr {[dict exists $counts $bit $size] ? [dict get $counts $bit $size] : 0}]
        dict set counts $bit $size [incr count]
    }
    set result [dict create]
    foreach bit $bits {
        if {![dict exists $counts $bit]} {
            error "$path: no unit capacitor between TOP and the bottom plate of bit $bit"
        }
        dict set result $bit [dict get $counts $bit]
    }
    return $result
}

# distinct unit sizes
proc esker::modelparams::unit_sizes {units} {
    set sizes {}
    dict for {bit sizecounts} $units {
        dict for {size count} $sizecounts {
            if {$size ni $sizes} {
                lappend sizes $size
            }
        }
    }
    return $sizes
}

# capacitance of each bit from its unit counts and each size's simulated unit
proc esker::modelparams::bit_caps {units unit_caps} {
    set caps [dict create]
    dict for {bit sizecounts} $units {
        set total 0.0
        dict for {size count} $sizecounts {
            if {![dict exists $unit_caps $size]} {
                error "no simulated unit for the size $size of bit $bit"
            }
            set unit [Number [dict get $unit_caps $size]]
            if {$unit <= 0.0} {
                error "unit capacitance $unit of size $size is not positive"
            }
            set total [expr {$total + $count * $unit}]
        }
        dict set caps $bit $total
    }
    return $caps
}

# the "param NAME = VALUE" lines of a run log; an error line, a garbled value, a name given twice,
# a missing name or one not asked for fails
proc esker::modelparams::log_values {path names} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|timestep too small|simulation\(s\) aborted} $line]} {
            error "$path: [string trim $line]"
        }
        if {![regexp {^param\M} $line]} {
            continue
        }
        if {![regexp {^param ([a-z_0-9]+) = (\S+)$} [string trimright $line] -> name value]} {
            error "$path: unreadable line \"$line\""
        }
        if {$name ni $names} {
            error "$path: unexpected $name"
        }
        if {[dict exists $values $name]} {
            error "$path: $name given twice"
        }
        if {[catch {Number $value} number]} {
            error "$path: $name: $number"
        }
        dict set values $name $number
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$path: no value for $name"
        }
    }
    return $values
}

# rest of a top plate's load from its step with bit 9 alone driven: step = c9 / (total + par)
proc esker::modelparams::parasitic {c9 total step} {
    if {$step <= 0.0 || $step >= 1.0} {
        error "top-plate step $step of a unit VREF step is not between 0 and 1"
    }
    set rest [expr {$c9 / $step - $total}]
    if {$rest <= 0.0} {
        error "top-plate step $step gives no parasitic load ([format %.4g $rest] F)"
    }
    return $rest
}

# first moment of the charge through the top switch after an input step; the charge must be the
# array's own within 10 %
proc esker::modelparams::tau_track {charge moment array step} {
    set expected [expr {$array * $step}]
    if {$expected <= 0.0 || abs($charge / $expected - 1.0) > 0.1} {
        error "tracking charge [format %.4g $charge] C is not the array's [format %.4g $expected] C"
    }
    set tau [expr {$moment / $charge}]
    if {$tau <= 0.0} {
        error "tracking time constant [format %.4g $tau] s is not positive"
    }
    return $tau
}

# freeze instant after the 50 % point of SMPT
# The top's charge, (array + load) v - array vbottom, holds from the freeze on, so the drops of
# the two ramp signs give the instant with the pedestal cancelled.
proc esker::modelparams::t_sample {drop_rise drop_fall slope post array load} {
    if {$slope <= 0.0 || $array <= 0.0} {
        error "sampling slope and array must be positive"
    }
    return [expr {$post + (1.0 + $load / $array) * ($drop_rise - $drop_fall) / (2.0 * $slope)}]
}

# delay at 1 mV and regeneration time constant from the six delays of the delay deck:
# 10 mV, 1 mV and 0.3 mV, each rising then falling
proc esker::modelparams::regeneration {delays limit} {
    if {[llength $delays] != 6} {
        error "expected 6 delays, got [llength $delays]"
    }
    foreach delay $delays {
        if {$delay <= 0.0 || $delay >= $limit} {
            error "decision delay $delay s is outside 0..$limit s"
        }
    }
    lassign $delays large_rise large_fall middle_rise middle_fall small_rise small_fall
    set large [expr {($large_rise + $large_fall) / 2.0}]
    set small [expr {($small_rise + $small_fall) / 2.0}]
    set tau [expr {($small - $large) / log(10.0 / 0.3)}]
    if {$tau <= 0.0} {
        error "delay at 0.3 mV ([format %.4g $small] s) is not longer than at 10 mV ([format %.4g $large] s)"
    }
    return [list [expr {($middle_rise + $middle_fall) / 2.0}] $tau]
}

# preamp and latch parts at the input
proc esker::modelparams::noise {preamp latch} {
    if {$preamp <= 0.0 || $latch <= 0.0} {
        error "noise parts $preamp and $latch V must be positive"
    }
    return [expr {sqrt($preamp * $preamp + $latch * $latch)}]
}

# .param of the header
proc esker::modelparams::header_param {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*\$" [string trim $line] -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "$path: [llength $found] values of .param $name"
    }
    return [spice_number [lindex $found 0]]
}

proc esker::modelparams::CapName {side bit} {
    return [expr {$bit eq "dum" ? "c${side}_dum" : "c$side$bit"}]
}

# the parameter file, in the model's order
proc esker::modelparams::write {path params comments} {
    variable bits
    variable trips
    set names {temp_c vref vcm}
    foreach side {p n} {
        foreach bit $bits {
            lappend names [CapName $side $bit]
        }
    }
    lappend names cp_par cn_par
    foreach series $trips {
        for {set code 0} {$code < 16} {incr code} {
            lappend names trip_$series$code
        }
    }
    lappend names noise_v delay_1mv tau_regen t_sample tau_track offset_v

    set lines {}
    foreach comment $comments {
        lappend lines "# $comment"
    }
    foreach name $names {
        if {![dict exists $params $name]} {
            error "no value for $name"
        }
        set value [Number [dict get $params $name]]
        lappend lines "$name [format %.6g $value]"
    }
    if {[dict size $params] != [llength $names]} {
        error "[dict size $params] values for [llength $names] names"
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# start-up file
proc esker::modelparams::Init {folder root} {
    global env
    file mkdir $folder
    set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set init [open [file join $folder .spiceinit] w]
    puts $init "set num_threads=1"
    puts $init "set ng_nomodcheck"
    puts $init "set norefvalue"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        puts $init "osdi [file join $osdi $model.osdi]"
    }
    puts $init "setcs sourcepath = ( \$sourcepath '$root' )"
    close $init
}

# one deck on the corner's header and netlist, run to the end; its values by name
proc esker::modelparams::Run {folder root title params body names} {
    global env
    Init $folder $root
    set deck [open [file join $folder run.spice] w]
    puts $deck "esker-trim model parameters: $title"
    puts $deck ".include $env(SIGNOFF_HEADER)"
    puts $deck ".include $env(SIGNOFF_NETLIST)"
    foreach {name value} $params {
        puts $deck ".param $name=$value"
    }
    puts $deck ".include bench/model/$body"
    puts $deck ".end"
    close $deck
    if {![esker::spicerun::finish $folder [esker::spicerun::run $folder]]} {
        error "ngspice failed or stopped, see [file join $folder run.log]"
    }
    return [log_values [file join $folder run.log] $names]
}

proc esker::modelparams::Value {number} {
    return [format %.9g $number]
}

proc esker::modelparams::extract {folder root} {
    global env
    variable bits
    variable trips
    esker::spicerun::require modelparams {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_TEMP PDK_ROOT}
    set base [file join $folder params]
    file mkdir $base
    set params [dict create]

    dict set params temp_c [Number $env(SIGNOFF_TEMP)]
    if {[info exists env(SIGNOFF_VREF)]} {
        dict set params vref [Number $env(SIGNOFF_VREF)]
    } else {
        dict set params vref [header_param $env(SIGNOFF_HEADER) vref]
    }

    # unit counts from the netlist, one simulated unit of each size
    set units [units $env(SIGNOFF_NETLIST)]
    set unit_caps [dict create]
    set index 0
    foreach size [unit_sizes $units] {
        lassign $size width length
        set values [Run [file join $base unitcap$index] $root "unit capacitor $width x $length" \
            [list unit_w [Value $width] unit_l [Value $length]] unitcap.spice unit_c]
        dict set unit_caps $size [dict get $values unit_c]
        incr index
    }
    set caps [bit_caps $units $unit_caps]
    set array 0.0
    foreach bit $bits {
        dict set params [CapName p $bit] [dict get $caps $bit]
        dict set params [CapName n $bit] [dict get $caps $bit]
        set array [expr {$array + [dict get $caps $bit]}]
    }

    set values [Run [file join $base vcm] $root "vcm buffer" {} vcm.spice vcm]
    set vcm [dict get $values vcm]
    dict set params vcm $vcm

    # floating tops must sit on vcm for the load to be the one of conversion
    set values [Run [file join $base parasitic] $root "top-plate load" [list vcm [Value $vcm]] \
        parasitic.spice {top_dc_p top_dc_n top_step_p top_step_n}]
    foreach side {p n} {
        set bias [dict get $values top_dc_$side]
        if {abs($bias - $vcm) > 0.01} {
            error "top $side rests at $bias V, not at vcm $vcm V"
        }
    }
    dict set params cp_par [parasitic [dict get $caps 9] $array [dict get $values top_step_p]]
    dict set params cn_par [parasitic [dict get $caps 9] $array [expr {-[dict get $values top_step_n]}]]

    set step 0.01
    set values [Run [file join $base track] $root "input tracking" \
        [list vcm [Value $vcm] track_start 10n track_step $step track_span 90n] \
        track.spice {track_charge track_moment}]
    dict set params tau_track [tau_track [dict get $values track_charge] \
        [dict get $values track_moment] $array $step]

    set slope 2e6
    set post 5e-9
    set load [dict get $params cp_par]
    set values [Run [file join $base sample] $root "sampling instant" \
        [list vcm [Value $vcm] sample_slope $slope sample_edge 50n sample_pre 2n \
            sample_post [Value $post] sample_array [Value $array] sample_load [Value $load]] \
        sample.spice {sample_drop_rise sample_drop_fall}]
    dict set params t_sample [t_sample [dict get $values sample_drop_rise] \
        [dict get $values sample_drop_fall] $slope $post $array $load]

    set names {}
    foreach series $trips {
        for {set code 0} {$code < 16} {incr code} {
            lappend names trip_$series$code
        }
    }
    set values [Run [file join $base trip] $root "trip points against trim code" \
        [list vcm [Value $vcm]] trip.spice $names]
    set params [dict merge $params $values]

    set values [Run [file join $base noise] $root "comparator noise" [list vcm [Value $vcm]] \
        noise.spice {noise_gain noise_preamp noise_latch}]
    dict set params noise_v [noise [dict get $values noise_preamp] [dict get $values noise_latch]]

    # delays beyond the clocked trip point, which holds the latch's own offset
    set names {decision_trip delay_1 delay_2 delay_3 delay_4 delay_5 delay_6}
    set values [Run [file join $base delay] $root "decision delay" \
        [list vcm [Value $vcm] trip0 [Value [dict get $params trip_p0]]] delay.spice $names]
    set decision [dict get $values decision_trip]
    set delays {}
    foreach name [lrange $names 1 end] {
        lappend delays [dict get $values $name]
    }
    lassign [regeneration $delays 31.25e-9] delay tau
    dict set params delay_1mv $delay
    dict set params tau_regen $tau

    # the latch's own offset, beyond the dc trip point of the preamp outputs
    dict set params offset_v [expr {$decision - [dict get $params trip_p0]}]

    set comments [list "esker_adc_rnm parameters at corner $env(SIGNOFF_CORNER)" \
        "clocked trip point with no trim, latch offset included: [format %.6g $decision] V"]
    return [write [file join $folder model.params] $params $comments]
}
