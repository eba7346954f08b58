# Known-answer tests of the production trim (trim/trim.tcl)

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root trim trim.tcl]
set cases [file join $root tests cases trim]

proc case {name} {
    global cases
    return [file join $cases $name]
}

proc wave {name {column 1}} {
    return [::nowra::trim::read_wave [case $name] $column]
}

# Times in ns, rounded to 1 ps, so a result compares as a plain string.
proc ns {seconds} {
    return [format %.3f [expr {$seconds * 1e9}]]
}

proc pair_tau {falling rising {thresholds {0.1 0.5}}} {
    set slope_falling [::nowra::trim::ramp_slope [wave $falling] falling $thresholds]
    set slope_rising [::nowra::trim::ramp_slope [wave $rising] rising $thresholds]
    return [::nowra::trim::time_constant 0.1 $slope_falling $slope_rising]
}

# Stands in for the tester: maps {code step} to a file and logs the call.
proc bench_files {table code step} {
    global calls
    lappend calls [list $code $step]
    set key [list $code [expr {$step > 0 ? "+" : "-"}]]
    if {![dict exists $table $key]} {
        error "no measurement for code $code step $step"
    }
    return [case [dict get $table $key]]
}

# code 9 from 6000/27 ns

test trim-code9-times {falling ramp crosses 0.1 V at 1 us + tau and 0.5 V at 1 us + 5 tau} {
    lmap time [::nowra::trim::ramp_times [wave falling_code9.txt] falling {0.1 0.5}] {ns $time}
} {1222.222 2111.111}

test trim-code9-rising-times {rising ramp crosses at the same times} {
    lmap time [::nowra::trim::ramp_times [wave rising_code9.txt] rising {0.1 0.5}] {ns $time}
} {1222.222 2111.111}

test trim-code9-tau {tau from both polarities} {
    ns [pair_tau falling_code9.txt rising_code9.txt]
} 222.222

test trim-code9-code {code 9, not clamped} {
    ::nowra::trim::trim_code [pair_tau falling_code9.txt rising_code9.txt]
} {code 9 clamped 0}

# curved ramps: only the two samples around a crossing give these times

test trim-curved-falling {chords of the falling parabola cross at 1220.889 ns and 1498.812 ns} {
    lmap time [::nowra::trim::ramp_times [wave falling_curved.txt] falling {0.1 0.5}] {ns $time}
} {1220.889 1498.812}

test trim-curved-rising {and those of the rising one at the same times} {
    lmap time [::nowra::trim::ramp_times [wave rising_curved.txt] rising {0.1 0.5}] {ns $time}
} {1220.889 1498.812}

# clamping

test trim-clamp-low {400 ns clamps at code 0 with the flag set} {
    set tau [pair_tau falling_400n.txt rising_400n.txt]
    list [ns $tau] [::nowra::trim::trim_code $tau]
} {400.000 {code 0 clamped 1}}

test trim-clamp-high {150 ns clamps at code 15 with the flag set} {
    set tau [pair_tau falling_150n.txt rising_150n.txt]
    list [ns $tau] [::nowra::trim::trim_code $tau]
} {150.000 {code 15 clamped 1}}

test trim-code-edges {range ends, and rounding either side of 15.5 and 8.5} {
    lmap ratio {18 33 33.4 33.6 24 26.49 26.51} {
        ::nowra::trim::trim_code [expr {6000e-9 / $ratio}]
    }
} {{code 0 clamped 0} {code 15 clamped 0} {code 15 clamped 0} {code 15 clamped 1} {code 6 clamped 0} {code 8 clamped 0} {code 9 clamped 0}}

test trim-code-bad-tau {a tau of zero is an error} -body {
    ::nowra::trim::trim_code 0
} -returnCodes error -match glob -result {*must be a positive number*}

# threshold order

test trim-swapped-thresholds {thresholds given high first give the same crossings} {
    lmap time [::nowra::trim::ramp_times [wave falling_code9.txt] falling {0.5 0.1}] {ns $time}
} {1222.222 2111.111}

test trim-swapped-thresholds-tau {and the same tau} {
    ns [pair_tau falling_code9.txt rising_code9.txt {0.5 0.1}]
} 222.222

test trim-equal-thresholds {equal thresholds are an error} -body {
    ::nowra::trim::ramp_times [wave falling_250n.txt] falling {0.3 0.3}
} -returnCodes error -match glob -result {*thresholds are equal*}

# sign

test trim-rising-slope {the -100 mV ramp gives its own tau} {
    ns [expr {0.1 / [::nowra::trim::ramp_slope [wave rising_250n.txt] rising {0.1 0.5}]}]
} 250.000

test trim-rising-as-falling {a +100 mV measurement that rises fails} -body {
    ::nowra::trim::ramp_slope [wave rising_250n.txt] falling {0.1 0.5}
} -returnCodes error -match glob -result {*ramp is rising where a falling ramp is expected*}

test trim-falling-as-rising {a -100 mV measurement that falls fails} -body {
    ::nowra::trim::ramp_slope [wave falling_250n.txt] rising {0.1 0.5}
} -returnCodes error -match glob -result {*ramp is falling where a rising ramp is expected*}

test trim-pair-swapped {files swapped between the polarities fail} -body {
    pair_tau rising_250n.txt falling_250n.txt
} -returnCodes error -match glob -result {*ramp is rising where a falling ramp is expected*}

# offset, both signs

test trim-offset-one-side {the offset files do carry 10 mV, seen from one polarity} {
    lmap name {falling_250n_offset_plus.txt rising_250n_offset_plus.txt} {
        set direction [lindex [split $name _] 0]
        ns [expr {0.1 / [::nowra::trim::ramp_slope [wave $name] $direction {0.1 0.5}]}]
    }
} {227.273 277.778}

test trim-offset-plus {+10 mV offset cancels in the mean slope} {
    ns [pair_tau falling_250n_offset_plus.txt rising_250n_offset_plus.txt]
} 250.000

test trim-offset-minus {-10 mV offset cancels in the mean slope} {
    ns [pair_tau falling_250n_offset_minus.txt rising_250n_offset_minus.txt]
} 250.000

# whole procedure

test trim-procedure {trial at code 6, code 9, then tau at code 9 with an offset} -setup {
    set calls {}
    set table {
        {6 +} falling_code9.txt {6 -} rising_code9.txt
        {9 +} falling_250n_offset_plus.txt {9 -} rising_250n_offset_plus.txt
    }
} -body {
    set result [::nowra::trim::procedure [list bench_files $table]]
    list [ns [dict get $result trial_tau]] [dict get $result code] \
        [dict get $result clamped] [ns [dict get $result tau]] $calls
} -result {222.222 9 0 250.000 {{6 0.1} {6 -0.1} {9 0.1} {9 -0.1}}}

test trim-procedure-clamped {a slow part ends clamped at code 0} -setup {
    set calls {}
    set table {
        {6 +} falling_400n.txt {6 -} rising_400n.txt
        {0 +} falling_250n.txt {0 -} rising_250n.txt
    }
} -body {
    set result [::nowra::trim::procedure [list bench_files $table]]
    list [dict get $result code] [dict get $result clamped] [ns [dict get $result tau]]
} -result {0 1 250.000}

test trim-procedure-wrong-sign {a tester that swaps the input fails the trim} -setup {
    set calls {}
    set table {{6 +} rising_code9.txt {6 -} falling_code9.txt}
} -body {
    ::nowra::trim::procedure [list bench_files $table]
} -returnCodes error -match glob -result {*ramp is rising where a falling ramp is expected*}

# file format

test trim-two-vectors {the ramp read from column 1 of a two-vector file} {
    ns [expr {0.1 / [::nowra::trim::ramp_slope [wave falling_250n_two_vectors.txt] falling {0.1 0.5}]}]
} 250.000

test trim-two-vectors-column3 {column 3 of that file holds the 0.9 V common mode} {
    lsort -unique [lindex [wave falling_250n_two_vectors.txt 3] 1]
} 0.9

test trim-missing-column {a column past the end is an error} -body {
    wave falling_250n.txt 2
} -returnCodes error -match glob -result {*no column 2 in 2 fields*}

# bad measurements

test trim-truncated {a measurement that stops short of 0.5 V fails} -body {
    ::nowra::trim::ramp_slope [wave falling_250n_truncated.txt] falling {0.1 0.5}
} -returnCodes error -match glob -result {*never reaches 0.5 V*}

test trim-truncated-procedure {and fails the whole trim} -setup {
    set calls {}
    set table {{6 +} falling_250n_truncated.txt {6 -} rising_250n.txt}
} -body {
    ::nowra::trim::procedure [list bench_files $table]
} -returnCodes error -match glob -result {*never reaches 0.5 V*}

test trim-cut-line {a file that ends inside a line fails} -body {
    wave falling_250n_cut_line.txt
} -returnCodes error -match glob -result {*expected 2 fields, found 1*}

test trim-late-start {a ramp already past 0.1 V at its first sample fails} -body {
    ::nowra::trim::ramp_slope [wave falling_250n_late_start.txt] falling {0.1 0.5}
} -returnCodes error -match glob -result {*starts at or beyond 0.1 V*}

test trim-missing-file {a missing file fails} -body {
    wave no_such_file.txt
} -returnCodes error -match glob -result {*no_such_file.txt does not exist*}

test trim-garbled {a garbled number fails and names its line} -body {
    wave falling_250n_garbled.txt
} -returnCodes error -match glob -result {*line 302: '2.100000000Oe-06' is not a number*}

test trim-backstep {time that goes backwards fails} -body {
    wave falling_250n_backstep.txt
} -returnCodes error -match glob -result {*line 203: time * does not increase*}

test trim-one-sample {a single sample is too few} -body {
    wave one_sample.txt
} -returnCodes error -match glob -result {*holds 1 samples, at least 2 are needed*}

test trim-not-finite {nan and out-of-range numbers fail} -setup {
    set scratch {}
    foreach text {" 0.0e+00  0.0e+00 \n 1.0e-09  nan " " 0.0e+00  0.0e+00 \n 1.0e-09  1e999 "} {
        set channel [file tempfile path trim_wave.txt]
        puts $channel $text
        close $channel
        lappend scratch $path
    }
    lassign $scratch nan huge
} -body {
    list [catch {::nowra::trim::read_wave $nan} message] [string match *not\ a\ number* $message] \
        [catch {::nowra::trim::read_wave $huge} message] [string match *out\ of\ range* $message]
} -cleanup {
    file delete {*}$scratch
} -result {1 1 1 1}

test trim-error-code {failures carry the error code NOWRA TRIM} -body {
    catch {wave no_such_file.txt} message options
    dict get $options -errorcode
} -result {NOWRA TRIM}

cleanupTests
