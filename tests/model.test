# Known-answer tests of the model bench's measurements (model/measure.tcl) and of the model's ramp

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model measure.tcl]
set cases [file join $root tests cases model]

proc case {name} {
    global cases
    return [file join $cases $name]
}

proc ns {seconds} {
    return [format %.3f [expr {$seconds * 1e9}]]
}

proc rounded {digits values} {
    return [lmap value $values {format %.${digits}f $value}]
}

proc gain {name} {
    set fit [::nowra::model::gain_fit [::nowra::trim::read_wave [case $name]]]
    return [list [format %.1f [dict get $fit a0]] [format %.4f [expr {[dict get $fit gbw] / 1e6}]]]
}

proc compression {name} {
    set levels [::nowra::model::compression [::nowra::model::read_rows [case $name] 2]]
    rounded 4 [dict values $levels]
}

proc bank {name} {
    set names {}
    foreach code {0 1 2 4 8} {
        lappend names c${code}p c${code}n
    }
    set result [::nowra::model::bank_units [::nowra::model::read_values [case $name] $names]]
    list [format %.2f [expr {[dict get $result cu] * 1e15}]] \
        {*}[rounded 4 [lmap bit {0 1 2 3} {dict get $result weight$bit}]]
}

proc tau {name} {
    ns [::nowra::model::ramp_tau [::nowra::trim::read_wave [case $name]]]
}

# Compiles the model with its ramp testbench and runs it, with the stimulus
# points given if any; returns the wave.
proc model_ramp {args} {
    global root
    set stimulus {}
    if {[lindex $args 0] eq "-stimulus"} {
        set stimulus [lindex $args 1]
        set args [lrange $args 2 end]
    }
    close [file tempfile compiled model_ramp.vvp]
    close [file tempfile wave model_ramp.txt]
    close [file tempfile input model_stimulus.txt]
    set options {}
    foreach {name value} $args {
        lappend options -P ramp_tb.$name=$value
    }
    set arguments [list +wave=$wave]
    if {[llength $stimulus] > 0} {
        set channel [open $input w]
        puts -nonewline $channel $stimulus
        close $channel
        lappend arguments +stimulus=$input
    }
    try {
        exec iverilog -g2012 -o $compiled {*}$options \
            [file join $root model ramp_tb.sv] [file join $root model nowra_integrator.sv]
        exec vvp -n $compiled {*}$arguments
        return [::nowra::trim::read_wave $wave]
    } finally {
        file delete $compiled $wave $input
    }
}

# value files

test model-values {both resistors read by name} {
    ::nowra::model::read_values [case values_rin.txt] {rin_p rin_n}
} {rin_p 12000.0 rin_n 12100.0}

test model-values-missing {a value not given fails} -body {
    ::nowra::model::read_values [case values_rin_missing.txt] {rin_p rin_n}
} -returnCodes error -match glob -result {*gives no value for 'rin_n'}

test model-values-twice {a value given twice fails} -body {
    ::nowra::model::read_values [case values_rin_twice.txt] {rin_p rin_n}
} -returnCodes error -match glob -result {*line 4: 'rin_p' given twice}

test model-values-garbled {a garbled number fails} -body {
    ::nowra::model::read_values [case values_rin_garbled.txt] {rin_p rin_n}
} -returnCodes error -match glob -result {*line 3: '1.21O5E+04' is not a number}

test model-values-nan {nan fails} -body {
    ::nowra::model::read_values [case values_rin_nan.txt] {rin_p rin_n}
} -returnCodes error -match glob -result {*'nan' is not a number}

test model-values-unexpected {a name not asked for fails} -body {
    ::nowra::model::read_values [case values_rin_unexpected.txt] {rin_p rin_n}
} -returnCodes error -match glob -result {*unexpected name 'rin_q'}

test model-values-three-fields {a line with three fields fails} -body {
    ::nowra::model::read_values [case values_rin_three_fields.txt] {rin_p rin_n}
} -returnCodes error -match glob -result {*expected a name and a number, found 'rin_n 12100 ohm'}

test model-values-no-file {a missing file fails} -body {
    ::nowra::model::read_values [case no_such_file.txt] {rin_p rin_n}
} -returnCodes error -match glob -result {*no_such_file.txt does not exist}

# input resistance

test model-rin {mean of 12 and 12.1 kohm} {
    ::nowra::model::input_resistance [::nowra::model::read_values [case values_rin.txt] {rin_p rin_n}]
} 12050.0

test model-rin-swapped {sides the other way round give the same mean} {
    ::nowra::model::input_resistance [::nowra::model::read_values [case values_rin_swapped.txt] {rin_p rin_n}]
} 12050.0

test model-rin-uneven {sides 12% apart fail} -body {
    ::nowra::model::input_resistance [::nowra::model::read_values [case values_rin_uneven.txt] {rin_p rin_n}]
} -returnCodes error -match glob -result {*input resistance differs between the sides*}

test model-rin-negative {a negative resistor fails} -body {
    ::nowra::model::input_resistance {rin_p -12000 rin_n 12000}
} -returnCodes error -match glob -result {*plus side, '-12000' must be a positive number}

# open-loop gain

test model-gain {A0 30000 and GBW 40 MHz from a two-pole op-amp} {
    gain openloop_two_pole.txt
} {30000.0 39.9998}

test model-gain-off-grid {the same with 1 MHz between samples} {
    gain openloop_off_grid.txt
} {30000.0 39.9998}

test model-gain-low-pole {a second pole at 10 MHz is not single-pole up to 3.16 MHz} -body {
    gain openloop_low_pole.txt
} -returnCodes error -match glob -result {*moves by 4.2% between 3.162e+05 and 3.162e+06 Hz*}

test model-gain-from-10hz {a sweep that misses 1 Hz fails} -body {
    gain openloop_from_10hz.txt
} -returnCodes error -match glob -result {*starts at 10.0 Hz, not at 1 Hz}

test model-gain-short {a sweep that ends below 3 MHz fails} -body {
    gain openloop_to_1mhz.txt
} -returnCodes error -match glob -result {*ends at 1e+06 Hz, below 3.162e+06 Hz}

test model-gain-zero {a gain of zero fails} -body {
    ::nowra::model::gain_fit {{1 10 100} {30000 0 300}}
} -returnCodes error -match glob -result {*gain at 10 Hz '0' must be a positive number}

# bank

test model-bank {unit 850 fF and weights 1.1 1.9 4.2 7.7, plus side high} {
    bank values_bank.txt
} {850.00 1.1000 1.9000 4.2000 7.7000}

test model-bank-minus-high {the same with the minus side high} {
    bank values_bank_minus_high.txt
} {850.00 1.1000 1.9000 4.2000 7.7000}

test model-bank-dead-bit {a bit that adds nothing fails} -body {
    bank values_bank_dead_bit.txt
} -returnCodes error -match glob -result {*bit 2 adds no capacitance*}

test model-bank-uneven {sides 12% apart fail} -body {
    bank values_bank_uneven.txt
} -returnCodes error -match glob -result {*bank capacitance at code 0 differs between the sides*}

# compression and saturation

test model-compression-plus-wider {knees 1% below the plus side's, the mean of the sides} {
    compression sweep_plus_wider.txt
} {0.4950 0.7920 0.9900 1.0890 1.1880 1.2870 1.3365}

test model-compression-minus-wider {the same with the sides swapped} {
    compression sweep_minus_wider.txt
} {0.4950 0.7920 0.9900 1.0890 1.1880 1.2870 1.3365}

test model-compression-offset {an offset at the op-amp's input leaves the knees in place} {
    compression sweep_offset.txt
} {0.4950 0.7920 0.9900 1.0890 1.1880 1.2870 1.3365}

test model-compression-short {a side that stops 40 dB down fails} -body {
    compression sweep_short.txt
} -returnCodes error -match glob -result {*plus side the DC gain stays within 60 dB of its peak up to 1.3 V}

test model-compression-no-zero {a sweep without its 0 V row fails} -body {
    compression sweep_no_zero.txt
} -returnCodes error -match glob -result {*sweep needs a row at level 0}

test model-compression-garbled {a row of three numbers fails} -body {
    compression sweep_garbled.txt
} -returnCodes error -match glob -result {*line 21: expected 2 numbers, found '1.5 1.45 0.05'}

test model-compression-falling {an op-amp input that falls with the level fails} -body {
    compression sweep_falling_input.txt
} -returnCodes error -match glob -result {*plus side the output (0.800057 V) or the op-amp's input (1e-09 V) does not rise*}

test model-compression-missing {a missing sweep fails} -body {
    compression no_such_sweep.txt
} -returnCodes error -match glob -result {*no_such_sweep.txt does not exist}

test model-saturation {mean of 1.62 V and 1.60 V} {
    format %.4f [::nowra::model::saturation {sat_p 1.62 sat_n -1.60}]
} 1.6100

test model-saturation-swapped {and of 1.60 V and 1.62 V} {
    format %.4f [::nowra::model::saturation {sat_p 1.60 sat_n -1.62}]
} 1.6100

test model-saturation-sign {an output on the wrong side of zero fails} -body {
    ::nowra::model::saturation {sat_p 1.62 sat_n 1.60}
} -returnCodes error -match glob -result {*not one of each sign}

test model-saturation-uneven {sides 12% apart fail} -body {
    ::nowra::model::saturation {sat_p 1.62 sat_n -1.43}
} -returnCodes error -match glob -result {*saturation level differs between the sides*}

test model-fractions {the knees over a 1.5 V saturation} {
    rounded 4 [::nowra::model::compression_fractions {1 0.3 3 0.6 6 0.75 10 0.9 20 1.2 40 1.35 60 1.47} 1.5]
} {0.2000 0.4000 0.5000 0.6000 0.8000 0.9000 0.9800}

test model-fractions-past {a knee at saturation fails} -body {
    ::nowra::model::compression_fractions {1 0.3 3 0.6 6 0.75 10 0.9 20 1.2 40 1.35 60 1.5} 1.5
} -returnCodes error -match glob -result {*60 dB down, 1.5 V, is not between the last level and saturation*}

test model-fractions-order {knees out of order fail} -body {
    ::nowra::model::compression_fractions {1 0.3 3 0.6 6 0.9 10 0.75 20 1.2 40 1.35 60 1.47} 1.5
} -returnCodes error -match glob -result {*10 dB down, 0.75 V, is not between*}

# op-amp input capacitance; the trapezoid over 0.2 ns samples is within 0.2%

proc input_capacitance {name {times {100e-9 250e-9 400e-9}}} {
    set inputs [::nowra::trim::read_wave [case $name] 1]
    set currents [::nowra::trim::read_wave [case $name] 3]
    set value [::nowra::model::input_capacitance [lindex $inputs 0] [lindex $inputs 1] \
        [lindex $currents 1] {*}$times]
    expr {abs($value / 710e-15 - 1) < 2e-3 ? "710 fF within 0.2%" : $value}
}

test model-input-capacitance {0.7 pF down and 0.72 pF back: 0.71 pF} {
    input_capacitance input_swing.txt
} {710 fF within 0.2%}

test model-input-capacitance-reversed {0.72 pF down and 0.7 pF back: the same} {
    input_capacitance input_swing_reversed.txt
} {710 fF within 0.2%}

test model-input-capacitance-small {a 50 mV swing fails} -body {
    input_capacitance input_swing_small.txt
} -returnCodes error -match glob -result {*moves -0.05 V on the way down, less than 0.1 V}

test model-input-capacitance-outside {a swing past the end of the wave fails} -body {
    input_capacitance input_swing.txt {100e-9 250e-9 500e-9}
} -returnCodes error -match glob -result {*does not hold the swing from 100e-9 to 500e-9 s}

test model-input-capacitance-garbled {a garbled wave fails} -body {
    input_capacitance values_rin_garbled.txt
} -returnCodes error -match glob -result {*is not a number}

# closed-reset gain

test model-reset-gain {-14.5 mV out of 99.6 mV in, each way} {
    format %.4f [::nowra::model::reset_gain {out_plus -0.0145 in_plus 0.0996 out_minus 0.0145 in_minus -0.0996}]
} -0.1456

test model-reset-gain-offset {a 1 mV output offset cancels} {
    format %.4f [::nowra::model::reset_gain {out_plus -0.0135 in_plus 0.0996 out_minus 0.0155 in_minus -0.0996}]
} -0.1456

test model-reset-gain-order {inputs the wrong way round fail} -body {
    ::nowra::model::reset_gain {out_plus 0.0145 in_plus -0.0996 out_minus -0.0145 in_minus 0.0996}
} -returnCodes error -match glob -result {*plus input (-0.0996 V) must lie above the minus input*}

test model-reset-gain-sign {a positive gain fails} -body {
    ::nowra::model::reset_gain {out_plus 0.0145 in_plus 0.0996 out_minus -0.0145 in_minus -0.0996}
} -returnCodes error -match glob -result {*closed-reset gain 0.1456 is not between -1 and 0}

test model-reset-gain-missing {a value file without the minus output fails} -body {
    ::nowra::model::read_values [case values_rin.txt] {out_plus in_plus out_minus in_minus}
} -returnCodes error -match glob -result {*unexpected name 'rin_p'}

# pulse

test model-value-at {between samples, linearly} {
    format %.4f [::nowra::model::value_at {{0 1e-9 2e-9} {0 -0.1 -0.3}} 1.5e-9]
} -0.2000

test model-value-at-outside {a time past the wave fails} -body {
    ::nowra::model::value_at {{0 1e-9 2e-9} {0 -0.1 -0.3}} 2.5e-9
} -returnCodes error -match glob -result {*lies outside the wave*}

test model-pulse-error-low {model -48 mV against -50 mV: 4%} {
    format %.4f [::nowra::model::pulse_error_pct -0.048 -0.050]
} 4.0000

test model-pulse-error-high {model -50 mV against -48 mV: 4.1667%} {
    format %.4f [::nowra::model::pulse_error_pct -0.050 -0.048]
} 4.1667

test model-pulse-error-sign {a model of the wrong sign is 200% off} {
    format %.4f [::nowra::model::pulse_error_pct 0.050 -0.050]
} 200.0000

test model-pulse-error-zero {a transistor output of zero fails} -body {
    ::nowra::model::pulse_error_pct -0.05 0
} -returnCodes error -match glob -result {*must be a nonzero voltage}

# overload recovery

proc recovery {name} {
    ns [::nowra::model::recovery_time [::nowra::trim::read_wave [case $name]] 4.0005e-6]
}

test model-recovery-minus {clip at -1.6 V, zero crossing 1000 ns after the flip} {
    recovery recovery_minus.txt
} 1000.000

test model-recovery-plus {the same from +1.6 V} {
    recovery recovery_plus.txt
} 1000.000

test model-recovery-late-clip {an output clipped for only 0.5 us before the flip fails} -body {
    recovery recovery_late_clip.txt
} -returnCodes error -match glob -result {*more than 5% from its clip level -1.6 V within 1e-06 s of the flip}

test model-recovery-stays {a wave that ends before the zero crossing fails} -body {
    recovery recovery_stays.txt
} -returnCodes error -match glob -result {*never crosses zero after the flip*}

test model-recovery-garbled {a garbled wave fails} -body {
    recovery values_rin_garbled.txt
} -returnCodes error -match glob -result {*is not a number}

test model-recovery-error-early {model 1000 ns against 1020 ns: 20 ns} {
    ns [::nowra::model::recovery_error 1000e-9 1020e-9]
} 20.000

test model-recovery-error-late {model 1020 ns against 1000 ns: 20 ns} {
    ns [::nowra::model::recovery_error 1020e-9 1000e-9]
} 20.000

test model-recovery-error-zero {a recovery time of zero fails} -body {
    ::nowra::model::recovery_error 0 1000e-9
} -returnCodes error -match glob -result {*recovery time '0' must be a positive number}

# ramp timing

test model-ramp {tau 240 ns from the falling ramp} {
    tau ramp_falling_240n.txt
} 240.000

test model-ramp-kinked {only the -0.1 V and -0.5 V crossings count} {
    tau ramp_kinked.txt
} 250.000

test model-ramp-kick {a 50 mV upward kick at release is ignored} {
    tau ramp_kick.txt
} 240.000

test model-ramp-rising {a ramp that rises with +100 mV fails} -body {
    tau ramp_rising_240n.txt
} -returnCodes error -match glob -result {*ramp is rising where a falling ramp is expected*}

test model-ramp-truncated {a ramp that stops before -0.5 V fails} -body {
    tau ramp_truncated.txt
} -returnCodes error -match glob -result {*never reaches 0.5 V*}

# error figure

test model-fu {250 ns is 636.620 kHz} {
    format %.3f [expr {[::nowra::model::unity_frequency 250e-9] / 1e3}]
} 636.620

test model-fu-error-slow-model {model tau 250 ns against 245 ns: the model is 2% low} {
    format %.3f [::nowra::model::fu_error_pct 250e-9 245e-9]
} 2.000

test model-fu-error-fast-model {model tau 245 ns against 250 ns: 2.041% high} {
    format %.3f [::nowra::model::fu_error_pct 245e-9 250e-9]
} 2.041

test model-fu-error-zero {a tau of zero fails} -body {
    ::nowra::model::fu_error_pct 0 250e-9
} -returnCodes error -match glob -result {*time constant '0' must be a positive number}

# the model itself

# The ramp's tau is (Rin + 50 ohm) C (1 + 1/A0 + 1/(2 pi GBW Rin C)), with
# Rin 12.25 kohm and C = 24 x 0.85 pF: 254.932 ns at the default 40 MHz and
# 290.888 ns at 4 MHz. The model's leak over the first microsecond and its
# solver step keep it within 0.05% of that.
proc near {tau expected} {
    expr {abs($tau / $expected - 1) < 5e-4 ? "within 0.05%" : "[ns $tau] ns"}
}

test model-ramp-tau {the model's ramp at its default parameters} {
    near [::nowra::model::ramp_tau [model_ramp]] 254.932e-9
} {within 0.05%}

test model-ramp-gbw {at 4 MHz the op-amp's pole slows the ramp by 16%} {
    near [::nowra::model::ramp_tau [model_ramp GBW_HZ 4.0e6]] 290.888e-9
} {within 0.05%}

test model-ramp-minus {the model ramps up with -100 mV} -body {
    ::nowra::model::ramp_tau [model_ramp STEP_V -0.1]
} -returnCodes error -match glob -result {*ramp is rising where a falling ramp is expected*}

test model-saturation-level {driven at 0.5 V the output settles just inside a 0.6 V swing} {
    set last [lindex [model_ramp SWING_V 0.6 STEP_V 0.5] 1 end]
    expr {$last < -0.599 && $last > -0.6 ? "inside" : $last}
} inside

# In reset the model is an inverting amplifier of gain RESET_GAIN, so with the
# fixture's divider (12.25 kohm against 50 ohm) 100 mV gives -0.12 x 99.593 mV.
test model-reset-residue {reset leaves the closed-reset gain times the input} {
    set value [::nowra::model::value_at [model_ramp RESET_GAIN -0.12] 900e-9]
    expr {abs($value / (-0.12 * 0.1 * 12250 / 12300) - 1) < 1e-3 ? "within 0.1%" : $value}
} {within 0.1%}

test model-reset-short {a RESET_GAIN of 0 holds the output at zero} {
    ::nowra::model::value_at [model_ramp] 900e-9
} 0.0

test model-reset-positive {a positive RESET_GAIN is refused} -body {
    model_ramp RESET_GAIN 0.1
} -returnCodes error -match glob -result {*RESET_GAIN = 0.1 must be zero or negative*}

test model-stimulus-flat {a flat +100 mV stimulus gives the ramp of STEP_V 0.1} {
    expr {[::nowra::model::ramp_tau [model_ramp -stimulus "0 0.1\n1e-5 0.1\n"]]
          == [::nowra::model::ramp_tau [model_ramp]]}
} 1

test model-stimulus-flip {a stimulus that starts at -100 mV ramps up} -body {
    ::nowra::model::ramp_tau [model_ramp -stimulus "0 -0.1\n1e-5 -0.1\n"]
} -returnCodes error -match glob -result {*ramp is rising where a falling ramp is expected*}

test model-stimulus-garbled {a garbled stimulus file is refused} -body {
    model_ramp -stimulus "0 0.1\n1e-5 O.1\n"
} -returnCodes error -match glob -result {*line 2 is not a time and a voltage*}

test model-side-tolerance {a 10% difference passes within a given 15% but not the default 5%, in both orders} -body {
    list [format %.3f [::nowra::model::side_mean 1.0 0.9 "test figure" 0.15]] \
        [format %.3f [::nowra::model::side_mean 0.9 1.0 "test figure" 0.15]] \
        [catch {::nowra::model::side_mean 1.0 0.9 "test figure"}] \
        [catch {::nowra::model::side_mean 0.9 1.0 "test figure"}] \
        [catch {::nowra::model::side_mean 1.0 0.8 "test figure" 0.15}]
} -result {0.950 0.950 1 1 1}

cleanupTests
