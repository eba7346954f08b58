# Parameters of the real-number model from block simulations, and its ramp timing (SI units)

package require Tcl 8.6

source [file join [file dirname [file dirname [file normalize [info script]]]] trim trim.tcl]

namespace eval ::nowra::model {
    # bank
    variable fixed_units 18
    variable bit_codes {1 2 4 8}

    # GBW is read at 1 MHz, the log middle of a decade that lies well above the
    # dominant pole (1 to 3 kHz at the corners) and well below the second pole.
    variable gbw_frequency 1e6
    variable single_pole_decades 1.0
    variable single_pole_spread 0.03

    # compression, in dB below the largest DC gain, as the model's LEVEL_ parameters
    variable compression_drops {1 3 6 10 20 40 60}

    # op-amp input swing in overload
    variable min_swing 0.1

    # overload recovery
    variable clip_band 0.05
    variable clip_hold 1e-6

    # ramp, as the integrate bench times it
    variable input_step 0.1
    variable thresholds {0.1 0.5}

    # two sides of one block
    variable side_tolerance 0.05

    # The falling and rising input sweeps read the op-amp's input capacitance up to 10%
    # apart at ff_1v62_85c on the extracted core, so their mean is taken within 15%.
    variable sweep_tolerance 0.15

    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc ::nowra::model::Fail {message} {
    return -code error -errorcode {NOWRA MODEL} $message
}

proc ::nowra::model::Text {path what} {
    if {![file isfile $path]} {
        Fail "$what $path does not exist"
    }
    if {[catch {open $path r} channel]} {
        Fail "cannot open $what $path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc ::nowra::model::Number {path line_number field} {
    variable number_pattern
    if {![regexp $number_pattern $field]} {
        Fail "$path line $line_number: '$field' is not a number"
    }
    set value [expr {double($field)}]
    if {abs($value) == Inf} {
        Fail "$path line $line_number: '$field' is out of range"
    }
    return $value
}

proc ::nowra::model::Positive {value what} {
    if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
        Fail "$what '$value' must be a positive number"
    }
    return $value
}

# Values a deck echoed as "name number" lines, as a dict. Each of names must
# appear exactly once, and no other line may appear except blank ones and
# comments starting with #.
proc ::nowra::model::read_values {path names} {
    set text [Text $path "value file"]
    set values [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {[llength $fields] != 2} {
            Fail "$path line $line_number: expected a name and a number, found '[string trim $line]'"
        }
        lassign $fields name field
        if {$name ni $names} {
            Fail "$path line $line_number: unexpected name '$name'"
        }
        if {[dict exists $values $name]} {
            Fail "$path line $line_number: '$name' given twice"
        }
        dict set values $name [Number $path $line_number $field]
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            Fail "$path gives no value for '$name'"
        }
    }
    return $values
}

# Rows of width numbers each, as a list of lists, with blank lines and #
# comments skipped. At least one row is needed.
proc ::nowra::model::read_rows {path width} {
    set text [Text $path "table"]
    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {[llength $fields] != $width} {
            Fail "$path line $line_number: expected $width numbers, found '[string trim $line]'"
        }
        lappend rows [lmap field $fields {Number $path $line_number $field}]
    }
    if {[llength $rows] == 0} {
        Fail "$path holds no rows"
    }
    return $rows
}

# Mean of the two sides, which must agree within a share of it (side_tolerance unless given).
proc ::nowra::model::side_mean {plus minus what {tolerance ""}} {
    variable side_tolerance
    if {$tolerance eq ""} {
        set tolerance $side_tolerance
    }
    Positive $plus "$what, plus side,"
    Positive $minus "$what, minus side,"
    set mean [expr {($plus + $minus) / 2.0}]
    if {abs($plus - $minus) > $tolerance * $mean} {
        Fail "$what differs between the sides: [format %.5g $plus] and [format %.5g $minus]"
    }
    return $mean
}

# A0 and GBW from the open-loop gain magnitude, a wave of {frequencies gains}
# whose first point is at 1 Hz. GBW is gain times frequency at gbw_frequency,
# interpolated log-log, and the same product must stay within
# single_pole_spread of it over single_pole_decades centred there. The band's
# ends are widened by 1 ppm so that they take the sweep's own points.
proc ::nowra::model::gain_fit {wave} {
    variable gbw_frequency
    variable single_pole_decades
    variable single_pole_spread

    lassign $wave frequencies gains
    foreach frequency $frequencies gain $gains {
        Positive $frequency "frequency"
        Positive $gain "gain at [format %.4g $frequency] Hz"
    }
    if {abs([lindex $frequencies 0] - 1.0) > 1e-6} {
        Fail "the sweep starts at [lindex $frequencies 0] Hz, not at 1 Hz"
    }
    set half_band [expr {10 ** ($single_pole_decades / 2.0)}]
    set low [expr {$gbw_frequency / $half_band * (1 - 1e-6)}]
    set high [expr {$gbw_frequency * $half_band * (1 + 1e-6)}]
    if {[lindex $frequencies end] < $high} {
        Fail "the sweep ends at [format %.4g [lindex $frequencies end]] Hz, below [format %.4g $high] Hz"
    }

    # product at the chosen frequency
    set gbw ""
    set count [llength $frequencies]
    for {set index 1} {$index < $count} {incr index} {
        set f0 [lindex $frequencies [expr {$index - 1}]]
        set f1 [lindex $frequencies $index]
        if {$f1 >= $gbw_frequency} {
            set g0 [lindex $gains [expr {$index - 1}]]
            set g1 [lindex $gains $index]
            set fraction [expr {log($gbw_frequency / $f0) / log($f1 / $f0)}]
            set gain [expr {exp(log($g0) + $fraction * log($g1 / $g0))}]
            set gbw [expr {$gain * $gbw_frequency}]
            break
        }
    }

    # single-pole band
    set products {}
    foreach frequency $frequencies gain $gains {
        if {$frequency >= $low && $frequency <= $high} {
            lappend products [expr {$gain * $frequency}]
        }
    }
    if {[llength $products] < 3} {
        Fail "[llength $products] points between [format %.4g $low] and [format %.4g $high] Hz, at least 3 are needed"
    }
    set spread [expr {max([tcl::mathfunc::max {*}$products] - $gbw, $gbw - [tcl::mathfunc::min {*}$products]) / $gbw}]
    if {$spread > $single_pole_spread} {
        Fail "gain times frequency moves by [format %.1f [expr {100 * $spread}]]% between [format %.4g $low] and [format %.4g $high] Hz, so the op-amp is not single-pole there"
    }

    return [dict create a0 [lindex $gains 0] gbw $gbw spread $spread]
}

# Rin from the plus and minus resistors.
proc ::nowra::model::input_resistance {values} {
    return [side_mean [dict get $values rin_p] [dict get $values rin_n] "input resistance"]
}

# Unit plate and bit weights from the capacitance of each side at codes 0, 1,
# 2, 4 and 8 (names c0p, c0n, c1p ...). Each code's C is the mean of its sides.
proc ::nowra::model::bank_units {values} {
    variable fixed_units
    variable bit_codes

    set capacitance [dict create]
    foreach code [list 0 {*}$bit_codes] {
        dict set capacitance $code [side_mean [dict get $values c${code}p] \
            [dict get $values c${code}n] "bank capacitance at code $code"]
    }

    set base [dict get $capacitance 0]
    set unit [expr {$base / $fixed_units}]
    set result [dict create cu $unit]
    foreach code $bit_codes bit {0 1 2 3} {
        set weight [expr {([dict get $capacitance $code] - $base) / $unit}]
        if {!($weight > 0)} {
            Fail "bit $bit adds no capacitance ([format %.5g [dict get $capacitance $code]] F at code $code, [format %.5g $base] F at code 0)"
        }
        dict set result weight$bit $weight
    }
    return $result
}

# Compression curve from rows {level hold} of the held op-amp's DC sweep, where
# hold is the op-amp's own input, level less the output reached. On each side
# the DC gain is reached / (hold - hold at 0 V), which leaves the offset out,
# and the result is the output reached where that gain has fallen each of
# compression_drops dB below its largest value (linear in dB between rows), as
# a dict of drop and level, the mean of the sides. The input must rise with
# the level, the output must not fall, and each side must fall past the last
# drop.
proc ::nowra::model::compression {rows} {
    variable compression_drops

    set origin ""
    foreach row $rows {
        if {[lindex $row 0] == 0} {
            set origin [lindex $row 1]
        }
    }
    if {$origin eq ""} {
        Fail "the sweep needs a row at level 0"
    }

    set sides {}
    foreach side {1 -1} name {plus minus} {
        set points {}
        foreach row $rows {
            lassign $row level hold
            if {$level * $side > 0} {
                lappend points [list [expr {abs($level)}] [expr {$side * ($level - $hold)}] [expr {$side * ($hold - $origin)}]]
            }
        }
        set points [lsort -real -index 0 $points]
        if {[llength $points] < 2} {
            Fail "the $name side of the sweep needs at least two levels besides 0"
        }

        set previous {0 0 0}
        set curve {}
        foreach point $points {
            lassign $point level reached hold
            if {$reached < [lindex $previous 1] || !($hold > [lindex $previous 2])} {
                Fail "on the $name side the output ([format %.6g $reached] V) or the op-amp's input ([format %.4g $hold] V) does not rise with the level at [format %.4g $level] V"
            }
            lappend curve [list $reached [expr {20 * log10($reached / $hold)}]]
            set previous $point
        }
        set peak [tcl::mathfunc::max {*}[lmap point $curve {lindex $point 1}]]

        set levels [dict create]
        foreach drop $compression_drops {
            set floor [expr {$peak - $drop}]
            set previous {}
            foreach point $curve {
                lassign $point reached gain_db
                if {$gain_db <= $floor} {
                    if {[llength $previous] == 0} {
                        Fail "on the $name side the gain at the first level is already $drop dB below its peak"
                    }
                    lassign $previous reached0 gain0
                    dict set levels $drop [expr {$reached0 + ($floor - $gain0) * ($reached - $reached0) / ($gain_db - $gain0)}]
                    break
                }
                set previous $point
            }
            if {![dict exists $levels $drop]} {
                Fail "on the $name side the DC gain stays within $drop dB of its peak up to [format %.6g [lindex $curve end 0]] V"
            }
        }
        lappend sides $levels
    }

    set result [dict create]
    foreach drop $compression_drops {
        dict set result $drop [side_mean [dict get [lindex $sides 0] $drop] \
            [dict get [lindex $sides 1] $drop] "output level $drop dB down"]
    }
    return $result
}

# Saturation of the differential output from the held op-amp driven past each
# rail (sat_p and sat_n, signed as reached), the mean of the two magnitudes.
proc ::nowra::model::saturation {values} {
    set plus [dict get $values sat_p]
    set minus [dict get $values sat_n]
    if {!($plus > 0) || !($minus < 0)} {
        Fail "driven past the rails the output reached [format %.4g $plus] V and [format %.4g $minus] V, not one of each sign"
    }
    return [side_mean $plus [expr {-$minus}] "saturation level"]
}

# The compression levels as fractions of the saturation level, in the order of
# compression_drops. Each must lie below saturation and above the one before.
proc ::nowra::model::compression_fractions {levels saturation} {
    variable compression_drops
    Positive $saturation "saturation level"
    set fractions {}
    set last 0.0
    foreach drop $compression_drops {
        set fraction [expr {[dict get $levels $drop] / $saturation}]
        if {!($fraction > $last) || !($fraction < 1)} {
            Fail "the output level $drop dB down, [format %.4g [dict get $levels $drop]] V, is not between the last level and saturation at [format %.4g $saturation] V"
        }
        lappend fractions $fraction
        set last $fraction
    }
    return $fractions
}

# Op-amp input capacitance, each side, from samples of V(vgp, vgn) (inputs)
# and of the differential current into the inputs (currents) at times: the
# charge over the change of the input, on the way down from start to turn and
# on the way back from turn to end, each at least min_swing, then their mean.
proc ::nowra::model::input_capacitance {times inputs currents start turn end} {
    variable min_swing

    if {!($start < $turn && $turn < $end)} {
        Fail "the swing times $start, $turn and $end must rise"
    }
    if {$start < [lindex $times 0] || $end > [lindex $times end]} {
        Fail "the wave from [lindex $times 0] to [lindex $times end] s does not hold the swing from $start to $end s"
    }
    set wave [list $times $inputs]
    set results {}
    foreach from [list $start $turn] to [list $turn $end] name {down back} {
        set swing [expr {[value_at $wave $to] - [value_at $wave $from]}]
        if {abs($swing) < $min_swing} {
            Fail "the input moves [format %.4g $swing] V on the way $name, less than $min_swing V"
        }
        set points [list [list $from [value_at [list $times $currents] $from]]]
        foreach time $times current $currents {
            if {$time > $from && $time < $to} {
                lappend points [list $time $current]
            }
        }
        lappend points [list $to [value_at [list $times $currents] $to]]
        set charge 0.0
        set previous [lindex $points 0]
        foreach point [lrange $points 1 end] {
            set charge [expr {$charge + 0.5 * ([lindex $previous 1] + [lindex $point 1]) * ([lindex $point 0] - [lindex $previous 0])}]
            set previous $point
        }
        lappend results [expr {$charge / $swing}]
    }
    variable sweep_tolerance
    return [side_mean {*}$results "op-amp input capacitance" $sweep_tolerance]
}

# V(outp, outn) over V(inp, inn) with reset closed, from two inputs of opposite
# sign (out_plus, in_plus, out_minus, in_minus), so that the offset cancels. It
# must lie between -1 and 0.
proc ::nowra::model::reset_gain {values} {
    set input [expr {[dict get $values in_plus] - [dict get $values in_minus]}]
    if {!($input > 0)} {
        Fail "the plus input ([dict get $values in_plus] V) must lie above the minus input ([dict get $values in_minus] V)"
    }
    set gain [expr {([dict get $values out_plus] - [dict get $values out_minus]) / $input}]
    if {!($gain < 0) || !($gain > -1)} {
        Fail "closed-reset gain [format %.4g $gain] is not between -1 and 0"
    }
    return $gain
}

# Value of a wave at time, linear between samples.
proc ::nowra::model::value_at {wave time} {
    lassign $wave times values
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        Fail "time [format %.6g $time] s lies outside the wave, [format %.6g [lindex $times 0]] to [format %.6g [lindex $times end]] s"
    }
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $times $index] >= $time} {
            break
        }
    }
    set t0 [lindex $times [expr {$index - 1}]]
    set t1 [lindex $times $index]
    set v0 [lindex $values [expr {$index - 1}]]
    set v1 [lindex $values $index]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# abs(model / transistors - 1) in %
proc ::nowra::model::pulse_error_pct {model transistor} {
    if {![string is double -strict $transistor] || $transistor == 0} {
        Fail "the transistors' pulse output '$transistor' must be a nonzero voltage"
    }
    return [expr {100.0 * abs($model / $transistor - 1.0)}]
}

# Time from the flip to the output's first zero crossing after it. The output
# must have stayed within clip_band of its level at the flip (the clip level)
# for clip_hold before the flip.
proc ::nowra::model::recovery_time {wave flip} {
    variable clip_band
    variable clip_hold

    lassign $wave times values
    set clip [value_at $wave $flip]
    if {$clip == 0} {
        Fail "the output is at 0 V at the flip"
    }
    # the hold before the flip must lie inside the wave
    value_at $wave [expr {$flip - $clip_hold}]
    foreach time $times value $values {
        if {$time > $flip - $clip_hold && $time < $flip && abs($value - $clip) > $clip_band * abs($clip)} {
            Fail "at [format %.6g $time] s the output is [format %.4g $value] V, more than [format %g [expr {100 * $clip_band}]]% from its clip level [format %.4g $clip] V within [format %g $clip_hold] s of the flip"
        }
    }

    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set time [lindex $times $index]
        if {$time > $flip && [lindex $values $index] * $clip <= 0} {
            set crossing [::nowra::trim::Crossing $times $values $index 0.0]
            return [expr {max($crossing, $flip) - $flip}]
        }
    }
    Fail "the output never crosses zero after the flip at [format %.6g $flip] s (it ends at [format %.4g [lindex $values end]] V)"
}

# abs(t_recover(model) - t_recover(transistors)) in s
proc ::nowra::model::recovery_error {model transistor} {
    foreach time [list $model $transistor] {
        Positive $time "recovery time"
    }
    return [expr {abs($model - $transistor)}]
}

# tau of a +100 mV ramp as the integrate bench times it: input_step times the
# time between the falling -0.1 V and -0.5 V crossings over 0.4 V. A ramp that
# rises fails.
proc ::nowra::model::ramp_tau {wave} {
    variable input_step
    variable thresholds

    lassign [::nowra::trim::ramp_times $wave falling $thresholds] t1 t2
    lassign [lsort -real $thresholds] low high
    return [expr {$input_step * ($t2 - $t1) / ($high - $low)}]
}

proc ::nowra::model::unity_frequency {tau} {
    return [expr {1.0 / (2 * acos(-1) * [Positive $tau "time constant"])}]
}

# abs(fu_model - fu_transistor) / fu_transistor in %
proc ::nowra::model::fu_error_pct {tau_model tau_transistor} {
    set model [unity_frequency $tau_model]
    set transistor [unity_frequency $tau_transistor]
    return [expr {100.0 * abs($model - $transistor) / $transistor}]
}

package provide nowra::model 1.0
