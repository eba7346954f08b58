# Compiles and runs one nowra_ctrl testbench in Icarus: tclsh benches/logic/run.tcl ctrl_tb|ctrl_reset_tb

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

set benches {
    ctrl_tb {
        sources {model/nowra_integrator.sv benches/logic/ctrl_tb.sv rtl/nowra_ctrl.sv}
        figure failures
    }
    ctrl_reset_tb {
        sources {benches/logic/ctrl_reset_tb.sv rtl/nowra_ctrl.sv}
        figure unknown_outputs
    }
}

proc stop {message} {
    puts stderr "run.tcl: $message"
    exit 1
}

if {[llength $argv] != 1 || ![dict exists $benches [lindex $argv 0]]} {
    stop "usage: tclsh benches/logic/run.tcl [join [dict keys $benches] |]"
}
set top [lindex $argv 0]
set sources {}
foreach source [dict get $benches $top sources] {
    lappend sources [file join $root $source]
}
set figure [dict get $benches $top figure]

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build logic $top]
}
file mkdir $work
set image [file join $work $top.vvp]
file delete -force $image

# compile
if {[catch {exec -ignorestderr iverilog -g2012 -Wall -s $top -o $image {*}$sources 2>@1} output]} {
    puts $output
    stop "iverilog failed on $top"
}
if {$output ne ""} {
    puts $output
}
if {![file exists $image]} {
    stop "iverilog wrote no $image"
}

# simulate
set status [catch {exec -ignorestderr vvp -n $image 2>@1} output]
set log [open [file join $work $top.log] w]
puts $log $output
close $log
puts $output
if {$status} {
    stop "vvp failed on $top"
}

# exactly one figure line, with a count
set found [regexp -all -line "^$figure = \[0-9\]+\$" $output]
if {$found != 1} {
    stop "$top printed $found lines of '$figure = N', expected exactly one"
}
if {[regexp -line {^(FATAL|ERROR|Error)\M} $output]} {
    stop "$top reported an error"
}
