# Real-number model against the transistor integrator: unity-gain frequency at code 6

set here [file dirname [file normalize [info script]]]
source [file join $here trim.tcl]
source [file join [file dirname $here] model measure.tcl]
unset here

namespace eval ::nowra::bench {
    variable model_code 6
    variable model_folder [file join $root model]
    variable model_bench [file join $model_folder ramp_tb.sv]

    # swing sweep
    variable swing_step 0.2
    variable swing_count 10
    variable swing_stop_db 6.5
}

proc ::nowra::bench::model_source {} {
    variable model_folder
    set source [file join $model_folder nowra_integrator.sv]
    if {![file isfile $source]} {
        ::nowra::trim::Fail "model source $source does not exist"
    }
    return $source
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

# One block deck: fills model/NAME.sp.in, runs ngspice and reads its log.
proc ::nowra::bench::block {name substitutions} {
    variable root
    variable model_folder

    set folder [setting DIR]
    set deck [file join $folder model_$name.sp]
    set log [file join $folder model_$name.log]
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
    program [file join $folder model_$name.out] ngspice -b $deck -o $log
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

proc ::nowra::bench::output_swing {} {
    variable swing_step
    variable swing_count
    variable swing_stop_db

    set rows [result swing]
    set indices {}
    for {set index 0} {$index <= $swing_count} {incr index} {
        lappend indices $index
    }
    block swing [list @ROWS@ $rows @STEP@ $swing_step @INDICES@ $indices \
        @MISS@ $::nowra::model::reach_tolerance @STOP@ $swing_stop_db]
    return [::nowra::model::swing_limit [::nowra::model::read_rows $rows 3]]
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

# The same ramp from the model in Icarus, with the parameters found.
proc ::nowra::bench::model_tau {source parameters} {
    variable model_code
    variable model_bench

    set folder [setting DIR]
    set compiled [file join $folder model_ramp.vvp]
    set wave [file join $folder model_ramp.txt]
    file delete $compiled $wave

    set supply [setting VDD]
    if {![string is double -strict $supply] || !($supply > 0)} {
        ::nowra::trim::Fail "SIGNOFF_VDD '$supply' is not a supply voltage"
    }
    set options [list -P ramp_tb.CODE=$model_code -P ramp_tb.VDD_V=[format %.10e $supply] \
        -P ramp_tb.STEP_V=[format %.10e $::nowra::model::input_step]]
    dict for {name value} $parameters {
        lappend options -P ramp_tb.$name=[format %.10e $value]
    }
    program [file join $folder model_compile.log] \
        iverilog -g2012 -o $compiled {*}$options $model_bench $source
    program [file join $folder model_ramp.log] vvp -n $compiled +wave=$wave
    if {[catch {::nowra::model::ramp_tau [::nowra::trim::read_wave [whole_transient $wave]]} tau]} {
        ::nowra::trim::Fail "model ramp $wave: $tau"
    }
    return $tau
}

proc ::nowra::bench::model_main {} {
    set source [model_source]
    prepare
    puts "model: $source"

    set gain [open_loop]
    set rin [input_resistor]
    set bank [capacitor_bank]
    set swing [output_swing]
    set tau_transistor [transistor_tau]

    set parameters [dict create A0 [dict get $gain a0] GBW_HZ [dict get $gain gbw] \
        RIN_OHM $rin CU_F [dict get $bank cu] SWING_V $swing]
    foreach bit {0 1 2 3} {
        dict set parameters WEIGHT$bit [dict get $bank weight$bit]
    }
    set tau_model [model_tau $source $parameters]
    set error [::nowra::model::fu_error_pct $tau_model $tau_transistor]

    # Only figures may take the form name = number.
    puts "gain times frequency within [format %.2f [expr {100 * [dict get $gain spread]}]]% of GBW over the decade about 1 MHz"
    puts "a0_db = [format %.2f [expr {20 * log10([dict get $gain a0])}]]"
    puts "gbw_mhz = [format %.3f [expr {[dict get $gain gbw] / 1e6}]]"
    puts "rin_kohm = [format %.4f [expr {$rin / 1e3}]]"
    puts "cu_ff = [format %.2f [expr {[dict get $bank cu] * 1e15}]]"
    foreach bit {0 1 2 3} {
        puts "weight$bit = [format %.4f [dict get $bank weight$bit]]"
    }
    puts "swing_v = [format %.3f $swing]"
    puts "tau_transistor_ns = [nanoseconds $tau_transistor]"
    puts "tau_model_ns = [nanoseconds $tau_model]"
    puts "fu_error_pct = [format %.3f $error]"
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    ::nowra::bench::run ::nowra::bench::model_main
}
