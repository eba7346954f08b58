# Stock ORFS flow on nowra_ctrl (sky130hd), then slacks and routing violations
#   tclsh flow/run.tcl ?FOLDER?
# Works in FOLDER, else $SIGNOFF_DIR, else build/flow.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow figures.tcl]

proc stop {message} {
    puts stderr "flow/run.tcl: $message"
    exit 1
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        stop "$name must name the installed folder"
    }
}
if {[llength $argv] > 1} {
    stop "usage: tclsh flow/run.tcl ?FOLDER?"
}
if {[llength $argv] == 1} {
    set work [file normalize [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
file mkdir $work
foreach folder {results logs reports objects} {
    file delete -force [file join $work $folder]
}

# The machine is shared with simulation runs, so the flow takes two cores
# unless NUM_CORES says otherwise.
if {[info exists env(NUM_CORES)] && [string is integer -strict $env(NUM_CORES)]} {
    set cores $env(NUM_CORES)
} else {
    set cores [expr {min([exec nproc], 2)}]
}

# Yosys's abc hangs with a dumb terminal or a long TMPDIR
set tmp [file join /tmp nowra[pid]]
file mkdir $tmp
set env(TMPDIR) $tmp
if {![info exists env(TERM)] || $env(TERM) in {"" dumb}} {
    set env(TERM) xterm
}

# flow
set log [file join $work flow.log]
set start [clock seconds]
set status [catch {
    exec make -C $work -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=$cores \
        >& $log
} message]
set seconds [expr {[clock seconds] - $start}]
file delete -force $tmp
if {$status} {
    set channel [open $log]
    set lines [split [read $channel] \n]
    close $channel
    puts [join [lrange $lines end-40 end] \n]
    stop "the flow failed after $seconds s ($message); its log is $log"
}
puts "flow run time: $seconds s on $cores cores"

set results [file join $work results sky130hd nowra_ctrl base]
set reports [file join $work reports sky130hd nowra_ctrl base]
set odb [file join $results 6_final.odb]
if {![file exists $odb]} {
    stop "the flow left no $odb"
}

# routing violations from the detailed router's last report
set drc [file join $reports 5_route_drc.rpt]
if {![file exists $drc]} {
    stop "the detailed router left no $drc"
}
set channel [open $drc]
set report [read $channel]
close $channel
set metrics [file join $work logs sky130hd nowra_ctrl base 5_2_route.json]
if {![file exists $metrics]} {
    stop "the detailed router left no $metrics"
}
set channel [open $metrics]
set text [read $channel]
close $channel
if {[catch {::nowra::flow::route_violations $report $text} violations]} {
    stop "$violations ($drc, $metrics)"
}

# slacks, one Liberty corner at a time
set lib_folder [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set figures {}
foreach {corner lib} {slow ss_100C_1v60 fast ff_n40C_1v95} {
    set env(NOWRA_ODB) $odb
    set env(NOWRA_SDC) [file join $root flow nowra_ctrl.sdc]
    set env(NOWRA_LIB) [file join $lib_folder sky130_fd_sc_hd__$lib.lib]
    set env(NOWRA_RCX) [file join $env(FLOW_HOME) platforms sky130hd rcx_patterns.rules]
    set sta_log [file join $work slack_$corner.log]
    if {[catch {exec openroad -exit -no_init -threads 1 [file join $root flow slack.tcl] >& $sta_log} message]} {
        stop "timing at $corner failed ($message); see $sta_log"
    }
    set channel [open $sta_log]
    set text [read $channel]
    close $channel
    foreach check {setup hold} {
        if {[catch {::nowra::flow::slack $text $check} slack]} {
            stop "$slack at $corner in $sta_log"
        }
        dict set figures ${check}_slack_${corner}_ns $slack
    }
    if {[catch {::nowra::flow::setup_clean $text} message]} {
        stop "$message at $corner; see $sta_log"
    }
}

dict for {name value} $figures {
    puts [format "%s = %.4f" $name $value]
}
puts "route_violations = $violations"
