# Time-constant drift over temperature from a trim made at 27 C

source [file join [file dirname [file normalize [info script]]] trim.tcl]

proc ::nowra::bench::drift_main {} {
    prepare

    # trim at 27 C, the corner's own process and supply
    set header [header_at 27 t27]
    set result [::nowra::trim::procedure [list ::nowra::bench::ramp $header t27]]
    set code [dict get $result code]
    set reference [dict get $result tau]
    puts "trim at 27 C: code $code, tau [nanoseconds $reference] ns"

    # same code at the temperature ends
    set taus {}
    foreach {temperature tag} {-20 tm20 85 t85} {
        set header [header_at $temperature $tag]
        set tau [::nowra::trim::measure_tau [list ::nowra::bench::ramp $header $tag] $code]
        lappend taus $tau
        puts "at $temperature C: tau [nanoseconds $tau] ns"
    }

    puts "drift_pct = [format %.3f [worst_drift $reference $taus]]"
}

# largest abs(tau / reference - 1) in %
proc ::nowra::bench::worst_drift {reference taus} {
    foreach value [list $reference {*}$taus] {
        if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
            ::nowra::trim::Fail "time constant '$value' must be a positive number of seconds"
        }
    }
    if {[llength $taus] == 0} {
        ::nowra::trim::Fail "no time constant to compare with the reference"
    }

    set drift 0.0
    foreach tau $taus {
        set drift [expr {max($drift, abs($tau / $reference - 1) * 100)}]
    }
    return $drift
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    ::nowra::bench::run ::nowra::bench::drift_main
}
