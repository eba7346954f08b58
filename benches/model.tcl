# Real-number model against the transistor integrator: unity-gain frequency, pulse and overload recovery at code 6

set here [file dirname [file normalize [info script]]]
source [file join $here trim.tcl]
source [file join [file dirname $here] model measure.tcl]
unset here

namespace eval ::nowra::bench {
    variable model_code 6
    variable model_folder [file join $root model]
    variable model_bench [file join $model_folder ramp_tb.sv]

    # DC sweep of the held op-amp, on past the last compression level
    variable swing_step 0.05
    variable swing_count 50
    variable swing_stop_db 66

    # fixture source, each side
    variable source_ohm 50

    # op-amp input swing with the output saturated: differential, high to low
    # and back, ramps between the times given
    variable input_high 0.5
    variable input_low 0.1
    variable input_times {100e-9 250e-9 400e-9}

    # closed-reset gain
    variable reset_input 0.1

    # Pulse from reset, differential at the pins with 1 ns edges, read as the input
    # starts to fall, where an ideal op-amp is about 3% off. Within the fall the
    # transistors' fast edge response has already made up part of the op-amp's
    # lag, which a one-pole op-amp does not follow.
    variable release_time 1e-6
    variable edge_time 1e-9
    variable pulse_start 2e-6
    variable pulse_width 163e-9
    variable pulse_input 0.1
    variable pulse_stop 2.3e-6

    # overload recovery: the source flips sign at flip_time, long after the clip
    variable recovery_input 0.5
    variable flip_time 4e-6
    variable recovery_stop 6.5e-6
}

proc ::nowra::bench::model_source {} {
    variable model_folder
    set source [file join $model_folder nowra_integrator.sv]
    if {![file isfile $source]} {
        ::nowra::trim::Fail "model source $source does not exist"
    }
    return $source
}

proc ::nowra::bench::supply {} {
    set supply [setting VDD]
    if {![string is double -strict $supply] || !($supply > 0)} {
        ::nowra::trim::Fail "SIGNOFF_VDD '$supply' is not a supply voltage"
    }
    return $supply
}

# Runs a command with its output in log, and fails unless it exits with 0.
proc ::nowra::bench::program {log args} {
    if {[catch {exec {*}$args >& $log} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            ::nowra::trim::Fail "[file tail [lindex $args 0]] exited with status [lindex $status 2] (log in $log)"
        }
        ::nowra::trim::Fail "cannot run [lindex $args 0]: $message"
    }
}

# One block deck: fills model/NAME.sp.in, runs ngspice as model_RUN (RUN is
# NAME unless given) and reads its log.
proc ::nowra::bench::block {name substitutions {run ""}} {
    variable root
    variable model_folder

    if {$run eq ""} {
        set run $name
    }
    set folder [setting DIR]
    set deck [file join $folder model_$run.sp]
    set log [file join $folder model_$run.log]
    file delete $log

    set channel [open [file join $model_folder $name.sp.in] r]
    set text [read $channel]
    close $channel
    set netlist [setting NETLIST]
    set text [string map [list @HEADER@ [setting HEADER] @NETLIST@ $netlist \
        @OTA@ [ota_include $netlist] @ROOT@ $root {*}$substitutions] $text]
    if {[regexp {@[A-Z]+@} $text field]} {
        ::nowra::trim::Fail "$field is left unfilled in $deck"
    }
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    set ::env(SPICE_USERINIT_DIR) $folder
    program [file join $folder model_$run.out] ngspice -b $deck -o $log
    check_log $deck $log
}

# Output file of a block, deleted before its run so no old result is read.
proc ::nowra::bench::result {name} {
    set path [file join [setting DIR] model_$name.txt]
    file delete $path
    return $path
}

proc ::nowra::bench::open_loop {} {
    set wave [result openloop]
    block openloop [list @WAVE@ $wave]
    return [::nowra::model::gain_fit [::nowra::trim::read_wave $wave]]
}

proc ::nowra::bench::input_resistor {} {
    set values [result rin]
    block rin [list @VALUES@ $values]
    return [::nowra::model::input_resistance [::nowra::model::read_values $values {rin_p rin_n}]]
}

proc ::nowra::bench::capacitor_bank {} {
    set values [result bank]
    set banks ""
    set measures ""
    set names {}
    foreach code [list 0 {*}$::nowra::model::bit_codes] {
        set bits [lmap bit {3 2 1 0} {string cat code$code _ $bit}]
        append banks "xdrive$code ibias inp$code inn$code $bits reset$code nowra_drive code=$code\n"
        append banks "xbank$code vgp$code vgn$code fbp$code fbn$code $bits reset$code vdd 0 nowra_bank\n"
        append banks "vholdp$code vgp$code mid dc 0\n"
        append banks "vholdn$code vgn$code mid dc 0\n"
        append banks "vfbp$code fbp$code 0 dc {vdd/2} ac 1\n"
        append banks "vfbn$code fbn$code 0 dc {vdd/2} ac 1\n\n"
        foreach side {p n} {
            set name c$code$side
            append measures "let $name = imag(i(vhold$side$code))/(2*pi*100e3)\n"
            append measures "echo \"$name \$&$name\" >> $values\n"
            lappend names $name
        }
    }
    block bank [list @BANKS@ $banks @MEASURES@ $measures]
    return [::nowra::model::bank_units [::nowra::model::read_values $values $names]]
}

proc ::nowra::bench::compression {} {
    variable swing_step
    variable swing_count
    variable swing_stop_db

    set rows [result swing]
    set indices {}
    for {set index 0} {$index <= $swing_count} {incr index} {
        lappend indices $index
    }
    block swing [list @ROWS@ $rows @STEP@ $swing_step @INDICES@ $indices @STOP@ $swing_stop_db]
    return [::nowra::model::compression [::nowra::model::read_rows $rows 2]]
}

proc ::nowra::bench::saturation {} {
    set values [result rails]
    block rails [list @VALUES@ $values @SHIFT@ [format %.6g [expr {0.75 * [supply]}]]]
    return [::nowra::model::saturation [::nowra::model::read_values $values {sat_p sat_n}]]
}

proc ::nowra::bench::input_capacitance {} {
    variable input_high
    variable input_low
    variable input_times

    set wave [result input]
    lassign $input_times start turn end
    block input [list @WAVE@ $wave @HIGH@ $input_high @LOW@ $input_low \
        @START@ [format %.10g $start] @TURN@ [format %.10g $turn] @END@ [format %.10g $end]]
    set inputs [::nowra::trim::read_wave $wave 1]
    set currents [::nowra::trim::read_wave $wave 3]
    return [::nowra::model::input_capacitance [lindex $inputs 0] [lindex $inputs 1] \
        [lindex $currents 1] $start $turn $end]
}

proc ::nowra::bench::reset_gain {} {
    variable model_code
    variable reset_input
    set values [result reset]
    set middle [expr {[supply] / 2.0}]
    block reset [list @VALUES@ $values @CODE@ $model_code @INPUT@ $reset_input \
        @LOWER@ [format %.6g [expr {$middle - $reset_input / 2.0}]] \
        @UPPER@ [format %.6g [expr {$middle + $reset_input / 2.0}]]]
    return [::nowra::model::reset_gain [::nowra::model::read_values $values \
        {out_plus in_plus out_minus in_minus}]]
}

# Transistor ramp at the model's code, +100 mV, through the trim's template.
proc ::nowra::bench::transistor_tau {} {
    variable model_code
    set wave [ramp [setting HEADER] model $model_code $::nowra::model::input_step]
    if {[catch {::nowra::model::ramp_tau [::nowra::trim::read_wave $wave]} tau]} {
        ::nowra::trim::Fail "transistor ramp $wave: $tau"
    }
    return $tau
}

# Differential source of the pulse from reset and of the overload flip, as
# {time value} points, and the times at which each is read.
proc ::nowra::bench::pulse_stimulus {rin} {
    variable source_ohm
    variable edge_time
    variable pulse_start
    variable pulse_width
    variable pulse_input

    set top [expr {$pulse_input * ($rin + $source_ohm) / $rin}]
    set fall [pulse_end]
    return [list {0 0} [list $pulse_start 0] [list [expr {$pulse_start + $edge_time}] $top] \
        [list $fall $top] [list [expr {$fall + $edge_time}] 0]]
}

proc ::nowra::bench::pulse_end {} {
    variable pulse_start
    variable pulse_width
    return [expr {$pulse_start + $pulse_width}]
}

proc ::nowra::bench::recovery_stimulus {} {
    variable recovery_input
    variable flip_time
    variable edge_time
    return [list [list 0 $recovery_input] [list $flip_time $recovery_input] \
        [list [expr {$flip_time + $edge_time}] [expr {-$recovery_input}]]]
}

# the source crosses zero halfway through its edge
proc ::nowra::bench::flip {} {
    variable flip_time
    variable edge_time
    return [expr {$flip_time + $edge_time / 2}]
}

# Fails unless the wave reaches stop.
proc ::nowra::bench::reaches {path stop} {
    set wave [::nowra::trim::read_wave $path]
    if {[lindex $wave 0 end] < $stop * (1 - 1e-6)} {
        ::nowra::trim::Fail "$path ends at [lindex $wave 0 end] s, before the end of the transient at $stop s"
    }
    return $wave
}

# Transistor integrator with the stimulus on its inputs, half of it on each side.
proc ::nowra::bench::transistor_transient {name stimulus stop} {
    variable model_code
    variable release_time

    set plus {}
    set minus {}
    foreach point $stimulus {
        lassign $point time value
        lappend plus [format %.10g $time] [format %.10g [expr {$value / 2.0}]]
        lappend minus [format %.10g $time] [format %.10g [expr {-$value / 2.0}]]
    }
    set wave [result $name]
    block transient [list @WAVE@ $wave @CODE@ $model_code @RELEASE@ [format %.10g $release_time] \
        @PLUS@ [join $plus] @MINUS@ [join $minus] @STOP@ [format %.10g $stop]] $name
    return [reaches $wave $stop]
}

# The model in Icarus with the parameters found, and the stimulus if one is
# given (else the ramp's constant input).
proc ::nowra::bench::model_transient {name source parameters stimulus stop} {
    variable model_code
    variable model_bench
    variable release_time

    set folder [setting DIR]
    set compiled [file join $folder icarus_$name.vvp]
    set wave [file join $folder icarus_$name.txt]
    set input [file join $folder icarus_${name}_stimulus.txt]
    file delete $compiled $wave $input

    set options [list -P ramp_tb.CODE=$model_code -P ramp_tb.VDD_V=[format %.10e [supply]] \
        -P ramp_tb.STEP_V=[format %.10e $::nowra::model::input_step] \
        -P ramp_tb.RELEASE_NS=[format %.10e [expr {$release_time * 1e9}]] \
        -P ramp_tb.STOP_NS=[format %.10e [expr {$stop * 1e9}]]]
    dict for {parameter value} $parameters {
        lappend options -P ramp_tb.$parameter=[format %.10e $value]
    }
    set arguments [list +wave=$wave]
    if {[llength $stimulus] > 0} {
        set channel [open $input w]
        foreach point $stimulus {
            puts $channel [format "%.10e %.10e" {*}$point]
        }
        close $channel
        lappend arguments +stimulus=$input
    }
    program [file join $folder icarus_${name}_compile.log] \
        iverilog -g2012 -o $compiled {*}$options $model_bench $source
    program [file join $folder icarus_$name.log] vvp -n $compiled {*}$arguments
    return [reaches $wave $stop]
}

proc ::nowra::bench::model_tau {source parameters} {
    variable stop_time
    set wave [model_transient ramp $source $parameters {} $stop_time]
    if {[catch {::nowra::model::ramp_tau $wave} tau]} {
        ::nowra::trim::Fail "model ramp: $tau"
    }
    return $tau
}

# One stimulus through the transistors, then the model; measure takes the wave last.
proc ::nowra::bench::both_runs {name stimulus stop source parameters measure} {
    set result {}
    foreach run {transistor model} {
        if {$run eq "transistor"} {
            set wave [transistor_transient $name $stimulus $stop]
        } else {
            set wave [model_transient $name $source $parameters $stimulus $stop]
        }
        if {[catch {{*}$measure $wave} value]} {
            ::nowra::trim::Fail "$run $name: $value"
        }
        lappend result $value
    }
    return $result
}

# V(outp, outn) at the end of the pulse, transistors then model
proc ::nowra::bench::pulse {source parameters} {
    variable pulse_stop
    set stimulus [pulse_stimulus [dict get $parameters RIN_OHM]]
    set measure [list apply {{time wave} {::nowra::model::value_at $wave $time}} [pulse_end]]
    return [both_runs pulse $stimulus $pulse_stop $source $parameters $measure]
}

# time from the flip to the zero crossing, transistors then model
proc ::nowra::bench::recovery {source parameters} {
    variable recovery_stop
    set measure [list apply {{flip wave} {::nowra::model::recovery_time $wave $flip}} [flip]]
    return [both_runs recovery [recovery_stimulus] $recovery_stop $source $parameters $measure]
}

proc ::nowra::bench::model_main {} {
    set source [model_source]
    prepare
    puts "model: $source"

    set gain [open_loop]
    set rin [input_resistor]
    set bank [capacitor_bank]
    set swing [saturation]
    set levels [compression]
    set fractions [::nowra::model::compression_fractions $levels $swing]
    set closed [reset_gain]
    set input [input_capacitance]
    set tau_transistor [transistor_tau]

    set parameters [dict create A0 [dict get $gain a0] GBW_HZ [dict get $gain gbw] \
        RIN_OHM $rin CU_F [dict get $bank cu] CIN_F $input SWING_V $swing RESET_GAIN $closed]
    foreach bit {0 1 2 3} {
        dict set parameters WEIGHT$bit [dict get $bank weight$bit]
    }
    foreach drop $::nowra::model::compression_drops fraction $fractions {
        dict set parameters LEVEL_${drop}DB $fraction
    }
    set tau_model [model_tau $source $parameters]
    set error [::nowra::model::fu_error_pct $tau_model $tau_transistor]
    lassign [pulse $source $parameters] pulse_transistor pulse_model
    lassign [recovery $source $parameters] recover_transistor recover_model

    # Only figures may take the form name = number.
    puts "gain times frequency within [format %.2f [expr {100 * [dict get $gain spread]}]]% of GBW over the decade about 1 MHz"
    puts "a0_db = [format %.2f [expr {20 * log10([dict get $gain a0])}]]"
    puts "gbw_mhz = [format %.3f [expr {[dict get $gain gbw] / 1e6}]]"
    puts "rin_kohm = [format %.4f [expr {$rin / 1e3}]]"
    puts "cu_ff = [format %.2f [expr {[dict get $bank cu] * 1e15}]]"
    foreach bit {0 1 2 3} {
        puts "weight$bit = [format %.4f [dict get $bank weight$bit]]"
    }
    puts "swing_v = [format %.4f $swing]"
    foreach drop $::nowra::model::compression_drops {
        puts "level_${drop}db_v = [format %.4f [dict get $levels $drop]]"
    }
    puts "reset_gain = [format %.4f $closed]"
    puts "cin_ff = [format %.1f [expr {$input * 1e15}]]"
    puts "tau_transistor_ns = [nanoseconds $tau_transistor]"
    puts "tau_model_ns = [nanoseconds $tau_model]"
    puts "fu_error_pct = [format %.3f $error]"
    puts "pulse_transistor_mv = [format %.3f [expr {$pulse_transistor * 1e3}]]"
    puts "pulse_model_mv = [format %.3f [expr {$pulse_model * 1e3}]]"
    puts "pulse_error_pct = [format %.3f [::nowra::model::pulse_error_pct $pulse_model $pulse_transistor]]"
    puts "recover_transistor_ns = [nanoseconds $recover_transistor]"
    puts "recover_model_ns = [nanoseconds $recover_model]"
    puts "recovery_error_ns = [nanoseconds [::nowra::model::recovery_error $recover_model $recover_transistor]]"
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    ::nowra::bench::run ::nowra::bench::model_main
}
