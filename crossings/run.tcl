#!/usr/bin/env tclsh
# make crossings: every bench at the crossing corners, then the record
source [file join [file dirname [file normalize [info script]]] record.tcl]
package require json::write

proc crossings::git {args} {
    variable root
    return [exec git -C $root {*}$args]
}

proc crossings::run_all {{run ""} {output ""}} {
    variable root
    variable record
    variable config_file
    if {$run eq ""} {
        set run $::crossings::run
        set output $record
    }

    try {
        set config [load_config $config_file]
        set benches [lmap bench [dict get $config benches] {field $bench name "a bench"}]
        set corners [lmap corner [dict get $config own_corners] {field $corner name "a corner"}]
    } trap CROSSINGS {message} {
        puts stderr "run.tcl: $message"
        return 1
    }
    if {[llength $benches] == 0 || [llength $corners] == 0} {
        puts stderr "run.tcl: $config_file gives [llength $benches] benches and [llength $corners] corners"
        return 1
    }

    # Working state
    set commit [string trim [git rev-parse --short HEAD]]
    set changed {}
    foreach line [split [git status --porcelain --untracked-files=no] "\n"] {
        if {$line eq ""} {
            continue
        }
        set path [string range $line 3 end]
        set top [lindex [split $path /] 0]
        if {[string first / $path] >= 0} {
            append top /
        }
        lappend changed $top
    }
    set changed [lsort -unique $changed]

    # Two simulations at a time, and no mismatch samples
    set command [list signoff sim $config_file {*}$benches --corner [join $corners ,] \
        --samples 0 -j 2 --out [file join $run run]]
    file mkdir $run
    set log [open [file join $run sim.log] w]
    puts [join $command]
    flush stdout
    set start [clock milliseconds]
    cd $root
    try {
        set pipe [open |[list {*}$command 2>@1] r]
    } on error {message} {
        puts stderr "run.tcl: cannot start signoff: $message"
        close $log
        return 1
    }
    while {[gets $pipe line] >= 0} {
        puts $line
        puts $log $line
    }
    set status 0
    try {
        close $pipe
    } trap {CHILDSTATUS} {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } trap {CHILDKILLED} {message options} {
        set status "killed by [lindex [dict get $options -errorcode] 2]"
    }
    close $log
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    # A missed row is what the record is for, a run with no values is not
    set values [file join $run run spec values.csv]
    if {![file isfile $values]} {
        puts stderr "run.tcl: signoff sim exited with $status and wrote no $values"
        return 1
    }
    set info {}
    foreach {key value} [list commit $commit command [join $command]] {
        dict set info $key [json::write string $value]
    }
    foreach {key items} [list changed $changed benches $benches corners $corners] {
        dict set info $key [json::write array {*}[lmap item $items {json::write string $item}]]
    }
    dict set info seconds $seconds
    if {[string is integer -strict $status]} {
        dict set info status $status
    } else {
        dict set info status [json::write string $status]
    }
    set handle [open [file join $run run.json] w]
    puts $handle [json::write object {*}$info]
    close $handle
    return [main $run $output]
}

if {[llength $::argv] ni {0 2}} {
    puts stderr "usage: run.tcl ?RUN_FOLDER RECORD?"
    exit 2
}
exit [crossings::run_all {*}[lmap argument $::argv {file normalize $argument}]]
