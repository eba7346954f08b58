# Production trim against the transistor integrator, one corner or mismatch sample per run

source [file join [file dirname [file dirname [file normalize [info script]]]] trim trim.tcl]

namespace eval ::nowra::bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable template [file join $root benches ramp.sp.in]
    variable stop_time 3.5e-6

    # Same init as signoff gives its own deck runs, so our decks parse the
    # kit's models the same way (hsa compatibility in particular).
    variable spiceinit {set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
}
}

proc ::nowra::bench::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        ::nowra::trim::Fail "SIGNOFF_$name is not set (the bench runs under signoff)"
    }
    return $::env(SIGNOFF_$name)
}

# Checks the inputs and makes the run folder the working folder.
proc ::nowra::bench::prepare {} {
    variable root
    variable template
    variable spiceinit

    set folder [setting DIR]
    set needed [list [setting HEADER] [setting NETLIST] $template \
        [file join $root spice nowra_ota.spice] \
        [file join $root spice nowra_integrator.spice] \
        [file join $root benches fixture.spice]]
    foreach path $needed {
        if {![file isfile $path]} {
            ::nowra::trim::Fail "$path does not exist"
        }
    }

    # ngspice splits .include and wrdata paths at blanks
    foreach path [list $folder {*}$needed] {
        if {[regexp {\s} $path]} {
            ::nowra::trim::Fail "path '$path' has a blank, which ngspice cannot take"
        }
    }

    if {[string match .include* [ota_include [setting NETLIST]]]} {
        puts "nowra_ota: schematic, spice/nowra_ota.spice"
    } else {
        puts "nowra_ota: from the netlist that signoff gives"
    }

    file mkdir $folder
    cd $folder
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel $spiceinit
    close $channel
    return $folder
}

# Copy of the corner's header at another temperature. Only the .temp line
# changes, so the mismatch draw of the sample stays the same.
proc ::nowra::bench::header_at {temperature tag} {
    set header [setting HEADER]
    if {[catch {open $header r} channel]} {
        ::nowra::trim::Fail "cannot read the header $header: $channel"
    }
    set text [read $channel]
    close $channel

    set count [regsub -all -line -nocase {^[ \t]*\.temp[ \t].*$} $text ".temp $temperature" text]
    if {$count != 1} {
        ::nowra::trim::Fail "$header has $count .temp lines, expected exactly one"
    }

    set path [file join [setting DIR] header_$tag.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Include line for nowra_ota. Once the core is drawn, signoff's netlist holds
# its extraction, and including the schematic as well would simulate that one.
proc ::nowra::bench::ota_include {netlist} {
    variable root

    if {[catch {open $netlist r} channel]} {
        ::nowra::trim::Fail "cannot read the netlist $netlist: $channel"
    }
    set text [read $channel]
    close $channel

    if {[regexp -line -nocase {^[ \t]*\.subckt[ \t]+nowra_ota([ \t]|$)} $text]} {
        return "* nowra_ota from $netlist"
    }
    return ".include [file join $root spice nowra_ota.spice]"
}

# Fails unless the wave reaches the stop time.
proc ::nowra::bench::whole_transient {wave} {
    variable stop_time

    lassign [::nowra::trim::read_wave $wave] times
    if {[lindex $times end] < $stop_time * (1 - 1e-6)} {
        ::nowra::trim::Fail "$wave ends at [lindex $times end] s, before the end of the transient"
    }
    return $wave
}

# One transient: deck from the template, ngspice, checks. Returns the wave file.
proc ::nowra::bench::ramp {header tag code step} {
    variable root
    variable template

    set folder [setting DIR]
    set name ramp_${tag}_code${code}_[expr {$step > 0 ? "plus" : "minus"}]
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set wave [file join $folder $name.txt]
    file delete $wave $log

    # deck
    set channel [open $template r]
    set text [read $channel]
    close $channel
    set netlist [setting NETLIST]
    set text [string map [list @HEADER@ $header @NETLIST@ $netlist \
        @OTA@ [ota_include $netlist] @ROOT@ $root @CODE@ $code @STEP@ $step @WAVE@ $wave] $text]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    # run
    set ::env(SPICE_USERINIT_DIR) $folder
    if {[catch {exec ngspice -b $deck -o $log >& [file join $folder $name.out]} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            ::nowra::trim::Fail "ngspice exited with status [lindex $status 2] on $deck (log in $log)"
        }
        ::nowra::trim::Fail "cannot run ngspice: $message"
    }

    check_log $deck $log
    return [whole_transient $wave]
}

# Exit status 0 does not prove a clean ngspice run, so the log is read as well.
proc ::nowra::bench::check_log {deck log} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach pattern {{^\s*error\M.*$} {^.*timestep too small.*$} {^.*aborted.*$}} {
        if {[regexp -line -nocase $pattern $text line]} {
            ::nowra::trim::Fail "ngspice reported '[string trim $line]' on $deck"
        }
    }
}

proc ::nowra::bench::nanoseconds {seconds} {
    return [format %.3f [expr {$seconds * 1e9}]]
}

proc ::nowra::bench::trim_main {} {
    prepare
    set result [::nowra::trim::procedure [list ::nowra::bench::ramp [setting HEADER] trim]]

    # Only figures may take the form name = number.
    puts "trial at code $::nowra::trim::trial_code: tau [nanoseconds [dict get $result trial_tau]] ns"
    puts "code = [dict get $result code]"
    puts "clamped = [dict get $result clamped]"
    puts "tau_ns = [nanoseconds [dict get $result tau]]"
}

proc ::nowra::bench::run {main} {
    if {[catch {$main} message]} {
        puts stderr "[file tail $::argv0]: $message"
        exit 1
    }
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    ::nowra::bench::run ::nowra::bench::trim_main
}
