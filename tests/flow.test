# Known-answer tests of the flow's figures (flow/figures.tcl)

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow figures.tcl]

proc case {name} {
    set channel [open [file join $::root tests cases flow $name]]
    set text [read $channel]
    close $channel
    return $text
}

# routing

test flow-route-two {two listed violations agree with the router's final count} {
    ::nowra::flow::route_violations [case route_two.rpt] [case metrics_two.json]
} 2

test flow-route-none {an empty report and a final count of 0, whatever the iterations held} {
    ::nowra::flow::route_violations [case route_none.rpt] [case metrics_zero.json]
} 0

test flow-route-disagree {report and count that differ fail} -body {
    ::nowra::flow::route_violations [case route_none.rpt] [case metrics_two.json]
} -returnCodes error -match glob -result {*counted 2 violations but its report lists 0}

test flow-route-disagree-other-way {the other way round fails too} -body {
    ::nowra::flow::route_violations [case route_two.rpt] [case metrics_zero.json]
} -returnCodes error -match glob -result {*counted 0 violations but its report lists 2}

test flow-route-iterations-only {per-iteration counts are not the final count} -body {
    ::nowra::flow::route_violations [case route_none.rpt] [case metrics_iterations_only.json]
} -returnCodes error -result {the router's metrics give no final violation count}

test flow-route-garbled {a count that is not a number fails} -body {
    ::nowra::flow::route_violations [case route_none.rpt] [case metrics_garbled.json]
} -returnCodes error -result {the router's metrics give no final violation count}

# slacks

test flow-slack-setup {setup slack from the log, not the last report's path slack} {
    ::nowra::flow::slack [case slack_met.log] setup
} 111.61034368175945

test flow-slack-hold {hold slack from the same log} {
    ::nowra::flow::slack [case slack_met.log] hold
} 0.5843111715417856

test flow-slack-negative {a negative slack is returned as it is, sign kept} {
    list [::nowra::flow::slack [case slack_negative.log] setup] [::nowra::flow::slack [case slack_negative.log] hold]
} {-0.2125 0.0310}

test flow-slack-missing {a missing hold line fails} -body {
    ::nowra::flow::slack [case slack_missing.log] hold
} -returnCodes error -result {0 hold slack lines where one is expected}

test flow-slack-infinite {an unconstrained 1e30 fails} -body {
    ::nowra::flow::slack [case slack_infinite.log] setup
} -returnCodes error -result {setup slack '1e+30' is not a finite number}

test flow-slack-inf-word {INF fails} -body {
    ::nowra::flow::slack [case slack_infinite.log] hold
} -returnCodes error -result {hold slack 'INF' is not a finite number}

test flow-slack-twice {two lines for one check fail} -body {
    ::nowra::flow::slack [case slack_twice.log] setup
} -returnCodes error -result {2 setup slack lines where one is expected}

test flow-setup-clean {a log without check_setup warnings passes} {
    ::nowra::flow::setup_clean [case slack_met.log]
} 1

test flow-setup-unconstrained {unconstrained endpoints fail} -body {
    ::nowra::flow::setup_clean [case slack_unconstrained.log]
} -returnCodes error -result {check_setup: Warning: There are 4 unconstrained endpoints.}

cleanupTests
