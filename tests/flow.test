# Known-answer tests of the flow's figures (flow/figures.tcl)

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow figures.tcl]
source [file join $root spice nowra_ctrl.tcl]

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

# routed netlist to SPICE (spice/nowra_ctrl.tcl)

proc routed {args} {
    set text [case routed.v]
    foreach {old new} $args {
        set at [string first $old $text]
        if {$at < 0} {
            error "'$old' is not in routed.v"
        }
        set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    }
    return $text
}

proc convert {verilog} {
    ::nowra::ctrl::convert $verilog [case kit_cells.spice] routed.v
}

test ctrl-known {the routed case gives its SPICE line for line, hold buffer and tie cell included} {
    lassign [convert [routed]] text cells dropped
    list [expr {$text eq [case routed.spice]}] $cells $dropped
} {1 11 1}

test ctrl-kit-order {connections listed out of order land in the kit's pin order} {
    lassign [convert [routed]] text
    regexp -line -inline {^X_08_ .*$} $text
} {{X_08_ net1 code_in0 _01_ vss vss vdd vdd net2 sky130_fd_sc_hd__mux2_1}}

test ctrl-inputs-swapped {swapping A0 and A1 in the netlist swaps them in the SPICE} {
    lassign [convert [routed {.A1(code_in[0]),} {.A1(net1),} {.A0(net1),} {.A0(code_in[0]),}]] text
    regexp -line -inline {^X_08_ .*$} $text
} {{X_08_ code_in0 net1 _01_ vss vss vdd vdd net2 sky130_fd_sc_hd__mux2_1}}

test ctrl-kit-continuation {a .subckt line continued with + keeps every pin, and params are no pins} {
    set kit [::nowra::ctrl::kit_pins [case kit_cells.spice]]
    list [dict get $kit sky130_fd_sc_hd__dfrtp_1] [dict get $kit sky130_fd_sc_hd__clkbuf_1]
} {{CLK D RESET_B VGND VNB VPB VPWR Q} {A VGND VNB VPB VPWR X}}

test ctrl-kit-empty {a kit file with no subcircuit fails} -body {
    ::nowra::ctrl::kit_pins "* nothing here\n"
} -returnCodes error -result {the kit's SPICE holds no .subckt line}

test ctrl-tap-kept {a tap with a kit subcircuit stays, on its two rails} {
    lassign [convert [routed]] text
    regexp -line -inline {^XTAP_1 .*$} $text
} {{XTAP_1 vss vdd sky130_fd_sc_hd__tapvpwrvgnd_1}}

test ctrl-fill-dropped {a fill cell the kit does not hold is dropped with its reason} {
    lassign [convert [routed]] text
    list [string match {*FILLER*} $text] [regexp -line -inline {^\* dropped:.*$} $text]
} {0 {{* dropped: sky130_fd_sc_hd__fill_2 is physical-only and has no subcircuit in the kit's SPICE}}}

test ctrl-unknown-cell {a cell neither in the kit nor physical-only fails} -body {
    convert [routed sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__xor2_1]
} -returnCodes error -result {FILLER_0_12 is a sky130_fd_sc_hd__xor2_1, which is neither a physical-only cell nor a subcircuit of the kit's SPICE}

test ctrl-unknown-pin {a pin the kit's cell lacks fails} -body {
    convert [routed {.X(net1));} {.Z(net1));}]
} -returnCodes error -result {hold3 (sky130_fd_sc_hd__dlygate4sd3_1) connects Z, which the kit's sky130_fd_sc_hd__dlygate4sd3_1 does not have}

test ctrl-open-input {an open input fails} -body {
    convert [routed {.B(reset_req),} {.B(),}]
} -returnCodes error -result {_07_ (sky130_fd_sc_hd__nand2_1) leaves its input B open}

test ctrl-missing-input {an input left out of the instance fails} -body {
    convert [routed {.B(reset_req),} {}]
} -returnCodes error -result {_07_ (sky130_fd_sc_hd__nand2_1) leaves its input B open}

test ctrl-power-pin {a power pin in the netlist fails} -body {
    convert [routed {.X(net1));} {.X(net1), .VPWR(net2));}]
} -returnCodes error -result {hold3 (sky130_fd_sc_hd__dlygate4sd3_1) connects its power pin VPWR in the netlist}

test ctrl-ports {a port the subcircuit does not have fails} -body {
    convert [routed { input rst_n;} { input rst;} {.A(rst_n)} {.A(rst)}]
} -returnCodes error -match glob -result {the netlist has ports '* rst', the subcircuit needs '* rst_n'}

test ctrl-bus-width {a code bus of three bits fails} -body {
    convert [routed {output [3:0] code;} {output [2:0] code;}]
} -returnCodes error -match glob -result {the netlist has ports *}

test ctrl-case-collision {two nets that differ only in case fail} -body {
    convert [routed { wire net2;} { wire net2; wire NET2;} {.Y(code[1])} {.Y(NET2)}]
} -returnCodes error -match glob -result {*both become *}

test ctrl-assign {an assign statement fails} -body {
    convert [routed {endmodule} "assign code\[1\] = net2;\nendmodule"]
} -returnCodes error -result {the netlist holds an assign statement, which this script does not map}

test ctrl-no-endmodule {a netlist cut short fails} -body {
    convert [string range [routed] 0 [string first "sky130_fd_sc_hd__nand2_1 _12_" [routed]]-1]
} -returnCodes error -result {module nowra_ctrl has no endmodule}

test ctrl-garbled-instance {an instance with a missing parenthesis fails} -body {
    convert [routed {.Y(_01_),} {.Y _01_),}]
} -returnCodes error -result {'(' expected, found '_01_'}

test ctrl-empty {an empty netlist fails} -body {
    convert ""
} -returnCodes error -result {the netlist holds no module}

test ctrl-other-module {a module of another name fails} -body {
    convert [routed {module nowra_ctrl} {module nowra_other}]
} -returnCodes error -result {the netlist's module is nowra_other, not nowra_ctrl}

test ctrl-missing-file {a missing netlist fails} -body {
    ::nowra::ctrl::read_text [file join $root tests cases flow no_such.v]
} -returnCodes error -match glob -result {*no_such.v does not exist}

# the read-back check against hand-edited SPICE

proc written {} {
    set kit [::nowra::ctrl::kit_pins [case kit_cells.spice]]
    set netlist [::nowra::ctrl::parse_netlist [routed]]
    lassign [::nowra::ctrl::sort_cells [dict get $netlist instances] $kit] kept
    return [list [::nowra::ctrl::connect $kept $kit [dict get $netlist ports]] $kit]
}

test ctrl-check-passes {the written text passes its own check} {
    lassign [written] lines kit
    ::nowra::ctrl::check_spice [case routed.spice] $lines $kit
} 11

test ctrl-check-swapped {two nets of one instance swapped fail} -body {
    lassign [written] lines kit
    set text [string map {"X_08_ net1 code_in0" "X_08_ code_in0 net1"} [case routed.spice]]
    ::nowra::ctrl::check_spice $text $lines $kit
} -returnCodes error -match glob -result {X_08_ does not match its cell of the netlist under the kit's pin order:*}

test ctrl-check-short {an instance with a net too few fails} -body {
    lassign [written] lines kit
    set text [string map {"Xhold3 code_in2 vss" "Xhold3 vss"} [case routed.spice]]
    ::nowra::ctrl::check_spice $text $lines $kit
} -returnCodes error -result {Xhold3 has 5 nets, sky130_fd_sc_hd__dlygate4sd3_1 has 6 pins}

test ctrl-check-missing {an instance left out fails} -body {
    lassign [written] lines kit
    set text [regsub -line {^Xhold3 .*$} [case routed.spice] ""]
    ::nowra::ctrl::check_spice $text $lines $kit
} -returnCodes error -result {xhold3 missing from the subcircuit}

test ctrl-check-twice {an instance written twice fails} -body {
    lassign [written] lines kit
    set line [lindex [regexp -line -inline {^Xhold3 .*$} [case routed.spice]] 0]
    set text [string map [list $line "$line\n$line"] [case routed.spice]]
    ::nowra::ctrl::check_spice $text $lines $kit
} -returnCodes error -result {Xhold3 is written twice}

test ctrl-check-header {ports in another order fail} -body {
    lassign [written] lines kit
    set text [string map {"vdd vss clk" "vss vdd clk"} [case routed.spice]]
    ::nowra::ctrl::check_spice $text $lines $kit
} -returnCodes error -match glob -result {the subcircuit starts '.subckt nowra_ctrl vss vdd clk*}

test ctrl-check-stray {a line that is no instance fails} -body {
    lassign [written] lines kit
    set text [string map {".ends nowra_ctrl" "R1 net1 net2 1k\n.ends nowra_ctrl"} [case routed.spice]]
    ::nowra::ctrl::check_spice $text $lines $kit
} -returnCodes error -result {a line that is not a cell instance: R1 net1 net2 1k}

cleanupTests
