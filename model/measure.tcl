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

    # swing
    variable swing_drop_db 6.0
    variable reach_tolerance 0.01

    # ramp, as the integrate bench times it
    variable input_step 0.1
    variable thresholds {0.1 0.5}

    # two sides of one block
    variable side_tolerance 0.05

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

# Mean of the two sides, which must agree within side_tolerance.
proc ::nowra::model::side_mean {plus minus what} {
    variable side_tolerance
    Positive $plus "$what, plus side,"
    Positive $minus "$what, minus side,"
    set mean [expr {($plus + $minus) / 2.0}]
    if {abs($plus - $minus) > $side_tolerance * $mean} {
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

# Output clamp from rows {level reached gain} of the held op-amp: on each
# side, the level where the incremental gain has fallen swing_drop_db below its
# peak (linear in dB between rows) or the largest output reached, whichever is
# smaller; then the smaller side. Each side must end in a drop or a missed
# level, so that the clamp is inside the sweep.
proc ::nowra::model::swing_limit {rows} {
    variable swing_drop_db
    variable reach_tolerance

    set peak 0.0
    foreach row $rows {
        lassign $row level reached gain
        Positive $gain "gain at [format %.4g $level] V"
        set peak [expr {max($peak, $gain)}]
    }
    set floor [expr {20 * log10($peak) - $swing_drop_db}]

    set limits {}
    foreach side {1 -1} name {plus minus} {
        set points {}
        foreach row $rows {
            lassign $row level reached gain
            if {$level * $side >= 0} {
                lappend points [list [expr {abs($level)}] [expr {$side * $reached}] [expr {20 * log10($gain)}]]
            }
        }
        set points [lsort -real -index 0 $points]
        if {[llength $points] < 2 || [lindex $points 0 0] != 0} {
            Fail "the $name side of the sweep needs level 0 and at least one more level"
        }

        set limit ""
        set largest 0.0
        set previous {}
        foreach point $points {
            lassign $point level reached gain_db
            set largest [expr {max($largest, $reached)}]
            if {$gain_db <= $floor} {
                if {[llength $previous] == 0} {
                    Fail "the gain at 0 V is already $swing_drop_db dB below its peak"
                }
                lassign $previous level0 reached0 gain0
                set drop [expr {$level0 + ($floor - $gain0) * ($level - $level0) / ($gain_db - $gain0)}]
                set limit [expr {min($drop, $largest)}]
                break
            }
            if {abs($reached - $level) > $reach_tolerance} {
                set limit $largest
                break
            }
            set previous $point
        }
        if {$limit eq ""} {
            Fail "on the $name side the gain stays within $swing_drop_db dB of its peak and the output reaches every level up to [format %.3g $level] V"
        }
        lappend limits $limit
    }
    return [Positive [tcl::mathfunc::min {*}$limits] "swing"]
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
