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

proc swing {name} {
    format %.4f [::nowra::model::swing_limit [::nowra::model::read_rows [case $name] 3]]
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

# Compiles the model with its ramp testbench and runs it; returns the wave.
proc model_ramp {args} {
    global root
    close [file tempfile compiled model_ramp.vvp]
    close [file tempfile wave model_ramp.txt]
    set options {}
    foreach {name value} $args {
        lappend options -P ramp_tb.$name=$value
    }
    try {
        exec iverilog -g2012 -o $compiled {*}$options \
            [file join $root model ramp_tb.sv] [file join $root model nowra_integrator.sv]
        exec vvp -n $compiled +wave=$wave
        return [::nowra::trim::read_wave $wave]
    } finally {
        file delete $compiled $wave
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

# swing

test model-swing-plus-wider {the narrower minus side sets the clamp} {
    swing swing_plus_wider.txt
} 1.0500

test model-swing-minus-wider {and the narrower plus side} {
    swing swing_minus_wider.txt
} 1.0500

test model-swing-clipped {an output that stops at 0.93 V sets the clamp there} {
    swing swing_clipped.txt
} 0.9300

test model-swing-peak-off-zero {the drop counts from the largest gain, not from 0 V} {
    swing swing_peak_off_zero.txt
} 1.0500

test model-swing-never-drops {a sweep with no drop and no missed level fails} -body {
    swing swing_never_drops.txt
} -returnCodes error -match glob -result {*plus side the gain stays within 6.0 dB of its peak*}

test model-swing-against {an output that moves against the shift fails} -body {
    swing swing_against.txt
} -returnCodes error -match glob -result {*swing '0.0' must be a positive number}

test model-swing-garbled {a short row fails} -body {
    swing swing_garbled.txt
} -returnCodes error -match glob -result {*line 15: expected 3 numbers, found '1.4 1.39'}

test model-swing-no-zero {a sweep without its 0 V row fails} -body {
    swing swing_no_zero.txt
} -returnCodes error -match glob -result {*plus side of the sweep needs level 0*}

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

test model-clamp {the output stops at the swing} {
    format %.4f [lindex [model_ramp SWING_V 0.6] 1 end]
} -0.6000

cleanupTests
