# Known-answer tests of the trim and drift command benches (benches/trim.tcl, benches/drift.tcl)

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches drift.tcl]
set drift_cases [file join $root tests cases drift]
set trim_cases [file join $root tests cases trim]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] nowra_bench_[pid]]
file delete -force $scratch
file mkdir $scratch

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Lines that differ between two files, as {number old new}.
proc changed_lines {before after} {
    set old [split [read_text $before] \n]
    set new [split [read_text $after] \n]
    if {[llength $old] != [llength $new]} {
        return "line count [llength $old] became [llength $new]"
    }
    set changes {}
    set number 0
    foreach line_old $old line_new $new {
        incr number
        if {$line_old ne $line_new} {
            lappend changes [list $number $line_old $line_new]
        }
    }
    return $changes
}

proc with_settings {header body} {
    global scratch
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) $scratch
    set ::env(SIGNOFF_HEADER) $header
    set code [catch {uplevel 1 $body} result options]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    return -options $options $result
}

# header at another temperature

test bench-header-one {only the .temp line changes, to the new temperature} -body {
    with_settings [file join $drift_cases header_one_temp.spice] {
        set path [::nowra::bench::header_at -20 tm20]
        list [file tail $path] [changed_lines [file join $drift_cases header_one_temp.spice] $path]
    }
} -result {header_tm20.spice {{7 {.TEMP 27} {.temp -20}}}}

test bench-header-hot {the same header at 85 C} -body {
    with_settings [file join $drift_cases header_one_temp.spice] {
        changed_lines [file join $drift_cases header_one_temp.spice] [::nowra::bench::header_at 85 t85]
    }
} -result {{7 {.TEMP 27} {.temp 85}}}

test bench-header-two {a header with two .temp lines fails} -body {
    with_settings [file join $drift_cases header_two_temps.spice] {
        ::nowra::bench::header_at -20 tm20
    }
} -returnCodes error -match glob -result {*has 2 .temp lines, expected exactly one}

test bench-header-none {a header with no .temp line fails} -body {
    with_settings [file join $drift_cases header_no_temp.spice] {
        ::nowra::bench::header_at 85 t85
    }
} -returnCodes error -match glob -result {*has 0 .temp lines, expected exactly one}

test bench-header-missing {a missing header fails} -body {
    with_settings [file join $drift_cases no_such_header.spice] {
        ::nowra::bench::header_at 85 t85
    }
} -returnCodes error -match glob -result {cannot read the header *no_such_header.spice*}

test bench-header-unset {no SIGNOFF_HEADER fails} -body {
    with_settings "" {
        ::nowra::bench::header_at 85 t85
    }
} -returnCodes error -result {SIGNOFF_HEADER is not set (the bench runs under signoff)}

# whole transient

test bench-transient-whole {a wave that reaches 3.5 us passes} -body {
    file tail [::nowra::bench::whole_transient [file join $trim_cases falling_250n.txt]]
} -result falling_250n.txt

test bench-transient-short {a wave that stops one sample short of 3.5 us fails} -body {
    ::nowra::bench::whole_transient [file join $trim_cases falling_250n_short.txt]
} -returnCodes error -match glob -result {*falling_250n_short.txt ends at 3.4885e-6 s, before the end of the transient}

test bench-transient-truncated {a wave cut at 0.3 V fails} -body {
    ::nowra::bench::whole_transient [file join $trim_cases falling_250n_truncated.txt]
} -returnCodes error -match glob -result {*before the end of the transient}

test bench-transient-garbled {a garbled wave fails} -body {
    ::nowra::bench::whole_transient [file join $trim_cases falling_250n_garbled.txt]
} -returnCodes error -match glob -result {*is not a number}

test bench-transient-missing {a missing wave fails} -body {
    ::nowra::bench::whole_transient [file join $trim_cases no_such_wave.txt]
} -returnCodes error -match glob -result {*no_such_wave.txt does not exist}

# which nowra_ota the ramp deck takes

test bench-ota-extracted {a netlist that defines nowra_ota is used alone} -body {
    ::nowra::bench::ota_include [file join $drift_cases netlist_with_ota.spice]
} -match glob -result {[*] nowra_ota from *netlist_with_ota.spice}

test bench-ota-schematic {otherwise the schematic is included} -body {
    ::nowra::bench::ota_include [file join $drift_cases netlist_without_ota.spice]
} -result ".include [file join $root spice nowra_ota.spice]"

test bench-ota-missing {a netlist that cannot be read fails} -body {
    ::nowra::bench::ota_include [file join $drift_cases no_such_netlist.spice]
} -returnCodes error -match glob -result {cannot read the netlist *no_such_netlist.spice*}

test bench-ota-template {the ramp template leaves nowra_ota to that choice} -body {
    set lines [split [read_text [file join $root benches ramp.sp.in]] \n]
    list [llength [lsearch -all -exact $lines @OTA@]] [llength [lsearch -all $lines *nowra_ota*]]
} -result {1 0}

# worst of the two temperatures

test bench-drift-high-worse {+4% beats -2%, in both orders} -body {
    lmap taus {{245e-9 260e-9} {260e-9 245e-9}} {
        format %.3f [::nowra::bench::worst_drift 250e-9 $taus]
    }
} -result {4.000 4.000}

test bench-drift-low-worse {-4% beats +2%, in both orders} -body {
    lmap taus {{240e-9 255e-9} {255e-9 240e-9}} {
        format %.3f [::nowra::bench::worst_drift 250e-9 $taus]
    }
} -result {4.000 4.000}

test bench-drift-reference {drift is taken against the 27 C value} -body {
    format %.3f [::nowra::bench::worst_drift 200e-9 {210e-9 190e-9}]
} -result 5.000

test bench-drift-bad-reference {a zero reference fails} -body {
    ::nowra::bench::worst_drift 0 {250e-9 250e-9}
} -returnCodes error -match glob -result {*'0' must be a positive number*}

test bench-drift-garbled {a garbled time constant fails} -body {
    ::nowra::bench::worst_drift 250e-9 {245e-9 2.6Oe-7}
} -returnCodes error -match glob -result {*'2.6Oe-7' must be a positive number*}

test bench-drift-none {no time constant to compare fails} -body {
    ::nowra::bench::worst_drift 250e-9 {}
} -returnCodes error -match glob -result {no time constant*}

file delete -force $scratch
cleanupTests
