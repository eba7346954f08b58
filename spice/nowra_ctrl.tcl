# nowra_ctrl to sky130_fd_sc_hd cells as a SPICE subcircuit; run with yosys -c from the project root

set out_dir build/ctrl
set cell_ref $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $cell_ref/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set cell_spice $cell_ref/spice/sky130_fd_sc_hd.spice
set ports {vdd vss clk rst_n reset_req code_in3 code_in2 code_in1 code_in0 reset code3 code2 code1 code0}
set power {VPWR vdd VPB vdd VGND vss VNB vss}

# abc hangs with TERM unset or dumb, or with a long TMPDIR
set ::env(TERM) xterm
set ::env(TMPDIR) [file normalize $out_dir/tmp]
file mkdir $out_dir/tmp
file delete -force $out_dir/nowra_ctrl.spice

# pin order of every kit cell
set kit_pins [dict create]
set handle [open $cell_spice]
while {[gets $handle line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
        dict set kit_pins $name [regexp -all -inline {\S+} $pins]
    }
}
close $handle

# synthesis
yosys read_slang rtl/nowra_ctrl.sv
yosys synth -top nowra_ctrl -flatten
yosys dfflibmap -liberty $liberty -dont_use *lpflow*
yosys abc -liberty $liberty -dont_use *lpflow*
yosys opt_clean -purge
yosys splitnets -ports
yosys cd nowra_ctrl

proc listing {selection} {
    set file $::out_dir/nowra_ctrl.list
    yosys tee -q -o $file select -list $selection
    set handle [open $file]
    set names [lmap line [split [read $handle] \n] {
        if {$line eq ""} continue
        string range $line [expr {[string first / $line] + 1}] end
    }]
    close $handle
    file delete $file
    return $names
}

# plain names for bus bits, internal nets and cells
foreach wire [listing w:*] {
    if {[regexp {^(\w+)\[(\d+)\]$} $wire -> base bit]} {
        yosys rename $wire $base$bit
    }
}
set count 0
foreach wire [listing {w:$*}] {
    yosys rename $wire net[incr count]
}
set count 0
foreach cell [listing {c:$*}] {
    yosys rename $cell u[incr count]
}

# the RTL's ports must be the ones written
set inputs [listing i:*]
set outputs [listing o:*]
if {[lsort [concat $inputs $outputs]] ne [lsort [lrange $ports 2 end]]} {
    error "nowra_ctrl has ports '[concat $inputs $outputs]', this script writes '$ports'"
}

# subcircuit pins in a fixed order, power first. add only appends a new wire to the
# port list, so each port is rebuilt under its own name and tied to the old net.
yosys delete -port w:*
foreach port $ports {
    if {$port in {vdd vss}} {
        yosys add -inout $port 1
    } elseif {$port in $outputs} {
        yosys rename $port ${port}_net
        yosys add -output $port 1
        yosys connect -set $port ${port}_net
    } else {
        yosys rename $port ${port}_net
        yosys add -input $port 1
        yosys connect -set ${port}_net $port
    }
}
yosys opt_clean -purge

proc instances {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    set found [dict create]
    foreach {match type name body} [regexp -all -inline {\n\s*(\S+)\s+(\S+)\s*\(([^;]*)\);} $text] {
        if {$type in {module input output inout wire assign}} continue
        set pins [dict create]
        foreach {connection pin net} [regexp -all -inline {\.(\w+)\(([^)]*)\)} $body] {
            dict set pins $pin [string trim $net]
        }
        dict set found $name [list $type $pins]
    }
    return $found
}

# kit pin order for write_spice, power pins to the rails
yosys write_verilog -noattr $out_dir/nowra_ctrl.v
set cells [instances $out_dir/nowra_ctrl.v]
set types [lsort -unique [lmap {name cell} $cells {lindex $cell 0}]]
set stubs ""
foreach type $types {
    if {![dict exists $kit_pins $type]} {
        error "$type is not a cell of $cell_spice"
    }
    set pins [dict get $kit_pins $type]
    append stubs "(* blackbox *)\nmodule $type ([join $pins {, }]);\n  inout [join $pins {, }];\nendmodule\n"
}
set handle [open $out_dir/nowra_ctrl_stubs.v w]
puts -nonewline $handle $stubs
close $handle
yosys read_verilog -lib $out_dir/nowra_ctrl_stubs.v
yosys cd nowra_ctrl
dict for {name cell} $cells {
    foreach pin [dict get $kit_pins [lindex $cell 0]] {
        if {[dict exists $power $pin]} {
            yosys connect -port $name $pin [dict get $power $pin]
        }
    }
}
yosys cd

# write_spice takes a module marked top as the deck itself and writes no .subckt
yosys setattr -mod -unset top nowra_ctrl
yosys write_verilog -noattr $out_dir/nowra_ctrl.v
yosys write_spice -neg vss -pos vdd $out_dir/nowra_ctrl.spice.tmp

# every instance against the kit's pin order. write_spice numbers the instances, so
# each one must match exactly one cell of the Verilog, pin by pin, under that order.
set wanted [dict create]
dict for {name cell} [instances $out_dir/nowra_ctrl.v] {
    lassign $cell type connections
    set pins [lsort [dict keys $connections]]
    if {$pins ne [lsort [dict get $kit_pins $type]]} {
        error "$name ($type) has pins '$pins' in nowra_ctrl.v, the kit has '[dict get $kit_pins $type]'"
    }
    set signature [list $type [lmap pin $pins {
        list $pin [string map {1'h0 vss 1'h1 vdd} [dict get $connections $pin]]
    }]]
    dict lappend wanted $signature $name
}
set handle [open $out_dir/nowra_ctrl.spice.tmp]
set lines [split [read $handle] \n]
close $handle
set header ""
set checked 0
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {$words eq "" || [string index $line 0] eq "*"} continue
    switch -regexp -- [lindex $words 0] {
        {^\.SUBCKT$} {
            set header [lrange $words 1 end]
        }
        {^\.ENDS$} {}
        {^X} {
            set type [lindex $words end]
            set nets [lrange $words 1 end-1]
            if {![dict exists $kit_pins $type]} {
                error "$type in nowra_ctrl.spice is not a kit cell"
            }
            set pins [dict get $kit_pins $type]
            if {[llength $nets] != [llength $pins]} {
                error "[lindex $words 0] has [llength $nets] nets, $type has [llength $pins] pins"
            }
            set pairs [dict create]
            foreach pin $pins net $nets {
                dict set pairs $pin $net
            }
            set signature [list $type [lmap pin [lsort $pins] {list $pin [dict get $pairs $pin]}]]
            if {![dict exists $wanted $signature] || [llength [dict get $wanted $signature]] == 0} {
                error "[lindex $words 0] ($type) matches no cell of nowra_ctrl.v under the kit's pin order: $line"
            }
            dict set wanted $signature [lrange [dict get $wanted $signature] 1 end]
            incr checked
        }
        default {
            error "nowra_ctrl.spice holds a line that is not a cell instance: $line"
        }
    }
}
if {$header ne [list nowra_ctrl {*}$ports]} {
    error "nowra_ctrl.spice starts '.SUBCKT $header', expected '.SUBCKT nowra_ctrl $ports'"
}
dict for {signature names} $wanted {
    if {[llength $names] > 0} {
        error "[join $names {, }] of nowra_ctrl.v are missing from nowra_ctrl.spice"
    }
}
file rename -force $out_dir/nowra_ctrl.spice.tmp $out_dir/nowra_ctrl.spice
puts "nowra_ctrl: $checked cells, pin order checked against $cell_spice"
