# Figures of the routed nowra_ctrl from the flow's reports and the timing logs

namespace eval ::nowra::flow {}

# Detailed-routing violations: the router's report must agree with its own count.
proc ::nowra::flow::route_violations {report metrics} {
    set listed [regexp -all -line {^\s*violation type:} $report]
    if {![regexp {"detailedroute__route__drc_errors": *([0-9]+)\s*[,\}]} $metrics -> counted]} {
        error "the router's metrics give no final violation count"
    }
    if {$counted != $listed} {
        error "the router counted $counted violations but its report lists $listed"
    }
    return $listed
}

# Worst slack printed by flow/slack.tcl as "nowra_slack CHECK VALUE".
proc ::nowra::flow::slack {log check} {
    set lines [regexp -all -inline -line "^nowra_slack $check \\S+\$" $log]
    if {[llength $lines] != 1} {
        error "[llength $lines] $check slack lines where one is expected"
    }
    set value [lindex [lindex $lines 0] 2]
    if {![string is double -strict $value] || [string match -nocase *n* $value]
        || abs($value) >= 1e20} {
        error "$check slack '$value' is not a finite number"
    }
    return $value
}

# check_setup's warnings (unconstrained endpoints, missing clocks) void the slacks.
proc ::nowra::flow::setup_clean {log} {
    if {[regexp -line {^Warning: There (is|are) [0-9]+ .*$} $log line]} {
        error "check_setup: $line"
    }
    return 1
}
