# Routed nowra_ctrl as a SPICE subcircuit of the kit's sky130_fd_sc_hd cells
#   tclsh spice/nowra_ctrl.tcl FINAL.v OUT.spice

namespace eval ::nowra::ctrl {
    variable ports {vdd vss clk rst_n reset_req code_in3 code_in2 code_in1 code_in0 reset code3 code2 code1 code0}
    variable power {VPWR vdd VPB vdd VGND vss VNB vss}

    # Output pins of the library's cells. Only these may be left open, because an
    # open input would be a floating gate in SPICE.
    variable open_outputs {X Y Q Q_N HI LO COUT SUM}

    # Physical-only masters. The stock flow writes its final netlist without them,
    # and any that still reach it are kept where the kit has a subcircuit (taps and
    # decaps, and the fills, which are empty) and dropped otherwise.
    variable physical {^sky130_fd_sc_hd__(fill|tap|tapvgnd|tapvgnd2|tapvpwrvgnd|decap|lpflow_decapkapwr)_[0-9]+$}
}

proc ::nowra::ctrl::read_text {path} {
    if {![file isfile $path]} {
        error "$path does not exist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Pin order of every .subckt in the kit's SPICE, continuation lines included.
proc ::nowra::ctrl::kit_pins {text} {
    set text [regsub -all {\n\+} $text " "]
    set pins [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> name rest]} {
            set words {}
            foreach word [regexp -all -inline {\S+} $rest] {
                if {[string match -nocase params:* $word] || [string first = $word] >= 0} break
                lappend words $word
            }
            dict set pins $name $words
        }
    }
    if {[dict size $pins] == 0} {
        error "the kit's SPICE holds no .subckt line"
    }
    return $pins
}

# Verilog tokens: escaped identifiers run to the next white space.
proc ::nowra::ctrl::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    regsub -all {\(\*.*?\*\)} $text " " text
    set pattern {\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[0-9]*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_]+|[0-9]+|[().,;:\[\]{}=#]|\S}
    return [regexp -all -inline $pattern $text]
}

proc ::nowra::ctrl::plain {name} {
    if {[string index $name 0] eq "\\"} {
        return [string range $name 1 end]
    }
    return $name
}

# One structural module: its port bits and its cell instances as
# name -> {type {pin net ...}}, nets with bus bits written as name[bit].
proc ::nowra::ctrl::parse_netlist {text} {
    set words [tokens $text]
    set count [llength $words]
    set index 0
    set module ""
    set port_bits {}
    set instances [dict create]
    set depth 0

    set next {{} {
        upvar 1 words words index index count count
        if {$index >= $count} {
            error "the netlist ends inside a statement"
        }
        set word [lindex $words $index]
        incr index
        return $word
    }}
    set expect {{wanted} {
        upvar 1 words words index index count count
        if {$index >= $count} {
            error "the netlist ends where '$wanted' is expected"
        }
        set word [lindex $words $index]
        if {$word ne $wanted} {
            error "'$wanted' expected, found '$word'"
        }
        incr index
    }}

    while {$index < $count} {
        set word [apply $next]
        if {$module eq ""} {
            if {$word ne "module"} {
                error "'$word' outside a module"
            }
            set module [plain [apply $next]]
            if {[lindex $words $index] eq "("} {
                while {[apply $next] ne ")"} {}
            }
            apply $expect ";"
            continue
        }
        switch -- $word {
            endmodule {
                if {$index < $count} {
                    error "the netlist holds more than one module"
                }
                break
            }
            input - output - inout - wire {
                set range {}
                if {[lindex $words $index] eq "\["} {
                    incr index
                    set high [apply $next]
                    apply $expect :
                    set low [apply $next]
                    apply $expect "\]"
                    if {![string is integer -strict $high] || ![string is integer -strict $low]} {
                        error "range \[$high:$low\] of a $word is not numeric"
                    }
                    set range [list $high $low]
                }
                while 1 {
                    set name [plain [apply $next]]
                    if {$word ne "wire"} {
                        if {$range eq ""} {
                            lappend port_bits $name
                        } else {
                            lassign $range high low
                            set step [expr {$high >= $low ? -1 : 1}]
                            for {set bit $high} {1} {incr bit $step} {
                                lappend port_bits "$name\[$bit\]"
                                if {$bit == $low} break
                            }
                        }
                    }
                    set separator [apply $next]
                    if {$separator eq ";"} break
                    if {$separator ne ","} {
                        error "'$separator' in the declaration of $name"
                    }
                }
            }
            assign {
                error "the netlist holds an assign statement, which this script does not map"
            }
            default {
                if {![regexp {^\\?[A-Za-z_]} $word]} {
                    error "'$word' where a cell type is expected"
                }
                set type [plain $word]
                set name [plain [apply $next]]
                if {[dict exists $instances $name]} {
                    error "instance $name appears twice"
                }
                apply $expect "("
                set pins {}
                if {[lindex $words $index] ne ")"} {
                    while 1 {
                        apply $expect .
                        set pin [plain [apply $next]]
                        apply $expect "("
                        set net ""
                        set token [apply $next]
                        if {$token ne ")"} {
                            if {$token eq "\{"} {
                                error "$name.$pin is a concatenation"
                            }
                            set net [plain $token]
                            if {[lindex $words $index] eq "\["} {
                                incr index
                                set bit [apply $next]
                                apply $expect "\]"
                                if {![string is integer -strict $bit]} {
                                    error "$name.$pin selects '$bit'"
                                }
                                append net "\[$bit\]"
                            }
                            apply $expect ")"
                        }
                        if {[dict exists $pins $pin]} {
                            error "$name connects $pin twice"
                        }
                        dict set pins $pin $net
                        set separator [apply $next]
                        if {$separator eq ")"} break
                        if {$separator ne ","} {
                            error "'$separator' after $name.$pin"
                        }
                    }
                } else {
                    incr index
                }
                apply $expect ";"
                dict set instances $name [list $type $pins]
            }
        }
    }
    if {$module eq ""} {
        error "the netlist holds no module"
    }
    if {$word ne "endmodule"} {
        error "module $module has no endmodule"
    }
    return [dict create module $module ports $port_bits instances $instances]
}

# SPICE names: a bus bit code[3] becomes code3, anything else not a word character an
# underscore. ngspice folds case, so two Verilog names must not meet under either.
proc ::nowra::ctrl::spice_name {name} {
    if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\[([0-9]+)\]$} $name -> base bit]} {
        return $base$bit
    }
    if {$name in {1'b0 1'h0 'b0}} {
        return vss
    }
    if {$name in {1'b1 1'h1 'b1}} {
        return vdd
    }
    return [regsub -all {[^A-Za-z0-9_]} $name _]
}

# Cells in three groups: written, dropped (with the reason) and refused.
proc ::nowra::ctrl::sort_cells {instances kit} {
    variable physical
    set kept [dict create]
    set dropped [dict create]
    dict for {name cell} $instances {
        set type [lindex $cell 0]
        if {[dict exists $kit $type]} {
            dict set kept $name $cell
        } elseif {[regexp $physical $type]} {
            dict set dropped $name "$type is physical-only and has no subcircuit in the kit's SPICE"
        } else {
            error "$name is a $type, which is neither a physical-only cell nor a subcircuit of the kit's SPICE"
        }
    }
    return [list $kept $dropped]
}

# Nets of each kept instance in the kit's pin order, power pins to the rails.
proc ::nowra::ctrl::connect {kept kit port_bits} {
    variable ports
    variable power
    variable open_outputs

    set wanted [lsort [lrange $ports 2 end]]
    set found [lsort [lmap bit $port_bits {spice_name $bit}]]
    if {$found ne $wanted} {
        error "the netlist has ports '$found', the subcircuit needs '$wanted'"
    }

    set owner [dict create]
    foreach rail {vdd vss} {
        dict set owner $rail $rail
    }
    set lines {}
    dict for {name cell} $kept {
        lassign $cell type connections
        set pins [dict get $kit $type]
        dict for {pin net} $connections {
            if {$pin ni $pins} {
                error "$name ($type) connects $pin, which the kit's $type does not have"
            }
            if {[dict exists $power $pin]} {
                error "$name ($type) connects its power pin $pin in the netlist"
            }
        }
        set nets {}
        foreach pin $pins {
            if {[dict exists $power $pin]} {
                lappend nets [dict get $power $pin]
                continue
            }
            set net ""
            if {[dict exists $connections $pin]} {
                set net [dict get $connections $pin]
            }
            if {$net eq ""} {
                if {$pin ni $open_outputs} {
                    error "$name ($type) leaves its input $pin open"
                }
                set net "open_${name}_$pin"
            }
            set spice [spice_name $net]
            set key [string tolower $spice]
            if {[dict exists $owner $key] && [dict get $owner $key] ne $net
                && !($spice in {vdd vss} && [regexp {^[0-9]*'} $net])} {
                error "nets '[dict get $owner $key]' and '$net' both become $spice"
            }
            dict set owner $key $net
            lappend nets $spice
        }
        set instance X[spice_name $name]
        set key [string tolower $instance]
        if {[dict exists $owner instance:$key]} {
            error "instances '[dict get $owner instance:$key]' and '$name' both become $instance"
        }
        dict set owner instance:$key $name
        lappend lines [list $instance $nets $type $name]
    }
    return $lines
}

proc ::nowra::ctrl::spice_text {lines source dropped} {
    variable ports
    set text "* nowra_ctrl as routed, [llength $lines] cells from [file tail $source]\n"
    if {[dict size $dropped] > 0} {
        append text "* dropped: [join [lsort -unique [dict values $dropped]] {; }]\n"
    }
    append text ".subckt nowra_ctrl $ports\n"
    foreach line $lines {
        lassign $line instance nets type
        append text "$instance $nets $type\n"
    }
    append text ".ends nowra_ctrl\n"
    return $text
}

# The written text read back: every instance line against the kit's pin order and
# the netlist's own connections, and every kept cell present exactly once.
proc ::nowra::ctrl::check_spice {text lines kit} {
    variable ports
    set expected [dict create]
    foreach line $lines {
        lassign $line instance nets type
        dict set expected [string tolower $instance] [list $type $nets]
    }
    set header ""
    set seen [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {$words eq "" || [string index $line 0] eq "*"} continue
        switch -regexp -- [string tolower [lindex $words 0]] {
            {^\.subckt$} {
                set header [lrange $words 1 end]
            }
            {^\.ends$} {}
            {^x} {
                set key [string tolower [lindex $words 0]]
                set type [lindex $words end]
                set nets [lrange $words 1 end-1]
                if {![dict exists $kit $type]} {
                    error "[lindex $words 0]: $type is not a kit cell"
                }
                set pins [dict get $kit $type]
                if {[llength $nets] != [llength $pins]} {
                    error "[lindex $words 0] has [llength $nets] nets, $type has [llength $pins] pins"
                }
                if {![dict exists $expected $key] || [dict get $expected $key] ne [list $type $nets]} {
                    error "[lindex $words 0] does not match its cell of the netlist under the kit's pin order: $line"
                }
                if {[dict exists $seen $key]} {
                    error "[lindex $words 0] is written twice"
                }
                dict set seen $key 1
            }
            default {
                error "a line that is not a cell instance: $line"
            }
        }
    }
    if {$header ne [list nowra_ctrl {*}$ports]} {
        error "the subcircuit starts '.subckt $header', expected '.subckt nowra_ctrl $ports'"
    }
    set missing [lmap key [dict keys $expected] {
        if {[dict exists $seen $key]} continue
        set key
    }]
    if {[llength $missing] > 0} {
        error "[join $missing {, }] missing from the subcircuit"
    }
    return [dict size $seen]
}

proc ::nowra::ctrl::convert {verilog_text kit_text source} {
    set kit [kit_pins $kit_text]
    set netlist [parse_netlist $verilog_text]
    if {[dict get $netlist module] ne "nowra_ctrl"} {
        error "the netlist's module is [dict get $netlist module], not nowra_ctrl"
    }
    lassign [sort_cells [dict get $netlist instances] $kit] kept dropped
    if {[dict size $kept] == 0} {
        error "the netlist holds no cell of the kit"
    }
    set lines [connect $kept $kit [dict get $netlist ports]]
    set text [spice_text $lines $source $dropped]
    check_spice $text $lines $kit
    return [list $text [llength $lines] [dict size $dropped]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh spice/nowra_ctrl.tcl FINAL.v OUT.spice"
        exit 2
    }
    lassign $::argv source target
    set kit_spice [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {[catch {
        lassign [::nowra::ctrl::convert [::nowra::ctrl::read_text $source] \
            [::nowra::ctrl::read_text $kit_spice] $source] text cells dropped
    } message]} {
        puts stderr "nowra_ctrl.tcl: $message"
        exit 1
    }
    file delete -force $target
    set channel [open $target.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $target.tmp $target
    puts "nowra_ctrl: $cells cells written, $dropped dropped, pin order checked against $kit_spice"
}
