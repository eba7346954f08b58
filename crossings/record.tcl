#!/usr/bin/env tclsh
# Writes doc/crossings.md from the last make crossings run
package require Tcl 8.6
package require json
package require csv

namespace eval crossings {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config_file crossings/nowra_crossings.toml
    variable run [file join $root build crossings]
    variable record [file join $root doc crossings.md]

    # Rows and corners to keep in view whatever this run gives. Each earlier
    # figure came from `signoff sim crossings/nowra_crossings.toml loop_dm bank`
    # on the schematic of commit 5c8b1d7.
    variable known {
        {pm_differential ss_1v62_m20c_rclow
         "54.41 deg at code 15 (55.86 at code 0, 54.91 with reset closed), commit 5c8b1d7"}
        {bank_covers_high ss_1v62_m20c_rclow "250.75 ns, commit 5c8b1d7"}
    }
}

proc crossings::fail {message} {
    throw CROSSINGS $message
}

# TOML subset

# Enough TOML for the signoff configurations: tables, arrays of tables, strings,
# numbers, booleans, arrays and inline tables. Values are tagged with their type
# (str, int, float, bool, array, table) so that a string and a list stay apart.
# Anything else is refused with its line rather than misread.
namespace eval crossings::toml {
    variable text ""
    variable position 0
    variable source ""
}

proc crossings::toml::error {message} {
    variable text
    variable position
    variable source
    set line [expr {[regexp -all "\n" [string range $text 0 $position-1]] + 1}]
    crossings::fail "$source line $line: $message"
}

proc crossings::toml::peek {{count 1}} {
    variable text
    variable position
    return [string range $text $position [expr {$position + $count - 1}]]
}

proc crossings::toml::match {pattern} {
    variable text
    variable position
    if {[regexp -start $position "\\A(?:$pattern)" $text found]} {
        incr position [string length $found]
        return $found
    }
    return ""
}

proc crossings::toml::skip_blank {} {
    match {[ \t]*}
}

proc crossings::toml::skip_lines {} {
    match {(?:[ \t\r\n]|#[^\n]*)*}
}

proc crossings::toml::end_of_line {} {
    variable text
    variable position
    match {[ \t]*(?:#[^\n]*)?}
    if {$position < [string length $text] && [match {\r?\n}] eq ""} {
        error "unexpected '[peek 10]' after a value"
    }
}

proc crossings::toml::key {} {
    set name [match {[A-Za-z0-9_-]+}]
    if {$name eq ""} {
        if {[peek] eq "\""} {
            set name [lindex [basic_string] 1]
        } elseif {[peek] eq "'"} {
            set name [lindex [literal_string] 1]
        } else {
            error "expected a key at '[peek 10]'"
        }
    }
    skip_blank
    if {[peek] eq "."} {
        error "dotted keys are not supported"
    }
    return $name
}

proc crossings::toml::basic_string {} {
    variable position
    if {[peek 3] eq "\"\"\""} {
        error "multi-line strings are not supported"
    }
    incr position
    set body [match {(?:[^"\\\n]|\\.)*}]
    if {[peek] ne "\""} {
        error "unterminated string"
    }
    incr position
    if {[regexp {\\[^"\\btnfru]} $body]} {
        error "unsupported escape in \"$body\""
    }
    return [list str [subst -nocommands -novariables $body]]
}

proc crossings::toml::literal_string {} {
    variable position
    if {[peek 3] eq "'''"} {
        error "multi-line strings are not supported"
    }
    incr position
    set body [match {[^'\n]*}]
    if {[peek] ne "'"} {
        error "unterminated string"
    }
    incr position
    return [list str $body]
}

proc crossings::toml::value {} {
    variable position
    set first [peek]
    if {$first eq "\""} {
        return [basic_string]
    }
    if {$first eq "'"} {
        return [literal_string]
    }

    if {$first eq "\["} {
        incr position
        set items {}
        while 1 {
            skip_lines
            if {[peek] eq "\]"} {
                incr position
                return [list array $items]
            }
            lappend items [value]
            skip_lines
            if {[peek] eq ","} {
                incr position
            } elseif {[peek] ne "\]"} {
                error "expected ',' or '\]' in an array at '[peek 10]'"
            }
        }
    }

    if {$first eq "\{"} {
        incr position
        set table {}
        skip_blank
        if {[peek] eq "\}"} {
            incr position
            return [list table $table]
        }
        while 1 {
            skip_blank
            set name [key]
            if {[match {=}] eq ""} {
                error "expected '=' after $name"
            }
            skip_blank
            if {[dict exists $table $name]} {
                error "$name is given twice"
            }
            dict set table $name [value]
            skip_blank
            if {[match {\}}] ne ""} {
                return [list table $table]
            }
            if {[match {,}] eq ""} {
                error "expected ',' or '\}' in an inline table at '[peek 10]'"
            }
        }
    }

    foreach {word truth} {true 1 false 0} {
        if {[match "${word}(?!\[A-Za-z0-9_-\])"] ne ""} {
            return [list bool $truth]
        }
    }

    set number [match {[+-]?[0-9][0-9_]*(?:\.[0-9][0-9_]*)?(?:[eE][+-]?[0-9][0-9_]*)?}]
    if {$number ne "" && [regexp {\A(?:[ \t\r\n,\]\}#]|$)} [peek]]} {
        set digits [string map {_ ""} $number]
        if {[regexp {^[+-]?(0|[1-9][0-9]*)$} $digits]} {
            return [list int [expr {wide([string trimleft $digits +])}]]
        }
        if {[regexp {^[+-]?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][+-]?[0-9]+)?$} $digits]} {
            return [list float [expr {double([scan $digits %g])}]]
        }
        incr position -[string length $number]
    } elseif {$number ne ""} {
        incr position -[string length $number]
    }
    error "cannot read the value at '[peek 20]'"
}

# A parsed file as a table of tagged values
proc crossings::toml::parse {content name} {
    variable text $content
    variable position 0
    variable source $name
    set document {}
    set section {}

    while 1 {
        skip_lines
        if {$position >= [string length $text]} {
            break
        }

        if {[match {\[\[}] ne ""} {
            skip_blank
            set header [key]
            if {[match {\]\]}] eq ""} {
                error "expected '\]\]' after $header"
            }
            if {![dict exists $document $header]} {
                dict set document $header {aot {}}
            } elseif {[lindex [dict get $document $header] 0] ne "aot"} {
                error "$header is already a value, not an array of tables"
            }
            set items [lindex [dict get $document $header] 1]
            lappend items {}
            dict set document $header [list aot $items]
            set section [list aot $header]
        } elseif {[match {\[}] ne ""} {
            skip_blank
            set header [key]
            if {[match {\]}] eq ""} {
                error "expected '\]' after $header"
            }
            if {[dict exists $document $header]} {
                error "table $header is given twice"
            }
            dict set document $header {table {}}
            set section [list table $header]
        } else {
            set name [key]
            if {[match {=}] eq ""} {
                error "expected '=' after $name"
            }
            skip_blank
            set item [value]
            set document [insert $document $section $name $item]
        }
        end_of_line
    }

    # Arrays of tables become plain tagged arrays
    dict for {name item} $document {
        if {[lindex $item 0] eq "aot"} {
            set tables {}
            foreach table [lindex $item 1] {
                lappend tables [list table $table]
            }
            dict set document $name [list array $tables]
        }
    }
    return $document
}

proc crossings::toml::insert {document section name item} {
    lassign $section kind header
    if {$kind eq ""} {
        if {[dict exists $document $name]} {
            error "$name is given twice"
        }
        dict set document $name $item
        return $document
    }
    lassign [dict get $document $header] tag content
    if {$kind eq "aot"} {
        set table [lindex $content end]
    } else {
        set table $content
    }
    if {[dict exists $table $name]} {
        error "$name is given twice in $header"
    }
    dict set table $name $item
    if {$kind eq "aot"} {
        lset content end $table
    } else {
        set content $table
    }
    dict set document $header [list $tag $content]
    return $document
}

# A tagged value as plain Tcl: lists for arrays and dicts for tables
proc crossings::toml::plain {item} {
    lassign $item tag content
    switch -- $tag {
        array {
            return [lmap element $content {plain $element}]
        }
        table {
            return [dict map {name element} $content {plain $element}]
        }
        default {
            return $content
        }
    }
}

# Configuration

proc crossings::read_text {path label} {
    try {
        set handle [open $path r]
        set content [read $handle]
        close $handle
    } on error {message} {
        fail "cannot read $label: $message"
    }
    return $content
}

# The configuration with its includes, as a dict of corners, own_corners,
# benches and rows, each a list of dicts
proc crossings::load_config {relative {seen {}}} {
    variable root
    if {$relative in $seen} {
        fail "$relative includes itself"
    }
    set content [read_text [file join $root $relative] $relative]
    set data [toml::parse $content $relative]

    set merged {corners {} benches {} rows {}}
    set includes {}
    if {[dict exists $data include]} {
        lassign [dict get $data include] tag content
        switch -- $tag {
            str {set includes [list $content]}
            array {set includes [toml::plain [dict get $data include]]}
            default {fail "$relative: include must be a string or an array of strings"}
        }
    }
    foreach name $includes {
        set part [load_config $name [list {*}$seen $relative]]
        foreach key {corners benches rows} {
            dict lappend merged $key {*}[dict get $part $key]
        }
    }

    foreach {key table} {own_corners corner benches bench rows spec} {
        set own {}
        if {[dict exists $data $table]} {
            set item [dict get $data $table]
            if {[lindex $item 0] ne "array"
                    || [llength [lsearch -all -not -index 0 [lindex $item 1] table]] > 0} {
                fail "$relative: $table must be an array of tables"
            }
            set own [toml::plain $item]
        }
        if {$key eq "own_corners"} {
            dict set merged own_corners $own
            dict lappend merged corners {*}$own
        } else {
            dict lappend merged $key {*}$own
        }
    }
    return $merged
}

proc crossings::field {table name what} {
    if {![dict exists $table $name]} {
        fail "$what has no $name"
    }
    return [dict get $table $name]
}

proc crossings::truthy {value} {
    if {$value eq ""} {
        return 0
    }
    if {[string is double -strict $value]} {
        return [expr {$value != 0}]
    }
    return 1
}

# Run output

# A dict from {row corner} to the values in print order, and the netlist kinds seen
proc crossings::read_values {path} {
    set content [read_text $path $path]
    set lines [split [string map {"\r\n" "\n"} $content] "\n"]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }

    set header [csv::split [lindex $lines 0]]
    if {[llength $lines] == 0 || $header ne {row where value unit netlist}} {
        fail "$path: unexpected header [list $header]"
    }

    set values {}
    set netlists {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {![csv::iscomplete $line]} {
            fail "$path line $number: unbalanced quotes"
        }
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            fail "$path line $number: expected 5 fields, found [llength $fields]"
        }
        lassign $fields row where value unit netlist
        if {[regexp -nocase {^\s*[+-]?(inf|infinity|nan)\s*$} $value]} {
            fail "$path line $number: '$value' is not finite"
        }
        if {![regexp {^\s*[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?\s*$} $value]} {
            fail "$path line $number: '$value' is not a number"
        }
        set parsed [scan [string trim $value] %g]
        if {abs($parsed) == Inf} {
            fail "$path line $number: '$value' is not finite"
        }
        set corner [lindex [regexp -all -inline {\S+} $where] 0]
        dict lappend values [list $row $corner] $parsed
        if {$netlist ni $netlists} {
            lappend netlists $netlist
        }
    }
    return [list $values $netlists]
}

# What signoff printed for each bench and corner that is not a list of figures
proc crossings::read_messages {path benches corners} {
    set content [read_text $path $path]
    set messages {}
    foreach line [split [string map {"\r\n" "\n"} $content] "\n"] {
        if {![regexp {^(\S+) (\S+)(?: \S+=\S+)*: (.*)$} $line -> bench corner text]
                || $bench ni $benches || $corner ni $corners} {
            continue
        }
        set figures [expr {$text ne ""}]
        foreach item [split $text ,] {
            if {![regexp {^\w+=\S+$} [string trim $item]]} {
                set figures 0
            }
        }
        if {!$figures} {
            dict set messages [list $bench $corner] [string trim $text]
        }
    }
    return $messages
}

# Judging

proc crossings::number {value} {
    return [format %.5g $value]
}

proc crossings::unit_suffix {row} {
    if {[dict exists $row unit] && [dict get $row unit] ne ""} {
        return " [dict get $row unit]"
    }
    return ""
}

proc crossings::limit_text {row} {
    set unit [unit_suffix $row]
    set low [dict exists $row min]
    set high [dict exists $row max]
    if {$low && $high} {
        return "[number [dict get $row min]] to [number [dict get $row max]]$unit"
    }
    if {$low} {
        return "at least [number [dict get $row min]]$unit"
    }
    if {$high} {
        return "at most [number [dict get $row max]]$unit"
    }
    return none
}

# Distance inside the limits, negative outside. A negative figure misses a
# lone max as well.
proc crossings::margin {row value} {
    set low [dict exists $row min]
    set high [dict exists $row max]
    if {$high && !$low && $value < 0} {
        return -Inf
    }
    set room Inf
    if {$low} {
        set room [expr {min($room, $value - [dict get $row min])}]
    }
    if {$high} {
        set room [expr {min($room, [dict get $row max] - $value)}]
    }
    return $room
}

# The worst value printed at one corner, and the result
proc crossings::judge {row values} {
    if {![dict exists $row min] && ![dict exists $row max]} {
        set worst [lindex $values 0]
        foreach value $values {
            if {abs($value) > abs($worst)} {
                set worst $value
            }
        }
        return [list $worst reported]
    }
    set worst [lindex $values 0]
    set least [margin $row $worst]
    foreach value $values {
        set room [margin $row $value]
        if {$room < $least} {
            set worst $value
            set least $room
        }
    }
    set result [expr {$least >= 0 ? "met" : "missed"}]
    if {[dict exists $row stretch] && [truthy [dict get $row stretch]]} {
        append result " (stretch)"
    }
    return [list $worst $result]
}

proc crossings::figure_text {row values worst} {
    set text "[number $worst][unit_suffix $row]"
    if {[llength $values] > 1} {
        append text " (of [join [lmap value $values {number $value}] {, }])"
    }
    return $text
}

# Reasons for listed misses: one line each, ROW CORNER then the reason, # for comments
proc crossings::read_reasons {path} {
    set reasons {}
    if {![file exists $path]} {
        return $reasons
    }
    set channel [open $path r]
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)\s+(\S.*)$} $line -> row corner reason]} {
            close $channel
            fail "$path line $number: ROW CORNER REASON expected"
        }
        dict set reasons [list $row $corner] $reason
    }
    close $channel
    return $reasons
}

proc crossings::table {lines} {
    set out [list "| Row | Corner | Figure | Limit | Result |" "|---|---|---|---|---|"]
    foreach line $lines {
        lappend out "| [join $line { | }] |"
    }
    return $out
}

# The table lines of one row, a line for each corner of the run
proc crossings::lines_for {row corners values messages {typical 0}} {
    set figure [field $row figure "row [dict get $row name]"]
    set dot [string first . $figure]
    if {$dot < 0} {
        set bench $figure
        set name ""
    } else {
        set bench [string range $figure 0 $dot-1]
        set name [string range $figure $dot+1 end]
    }
    set lines {}
    foreach corner $corners {
        set key [list [dict get $row name] $corner]
        if {[dict exists $values $key]} {
            set found [dict get $values $key]
            lassign [judge $row $found] worst result
            if {$typical} {
                set result "not judged"
            }
            lappend lines [list [dict get $row name] $corner [figure_text $row $found $worst] \
                [limit_text $row] $result]
        } else {
            if {[dict exists $messages [list $bench $corner]]} {
                set reason [dict get $messages [list $bench $corner]]
            } else {
                set reason "$bench printed no $name"
            }
            lappend lines [list [dict get $row name] $corner none [limit_text $row] \
                "no figure: [string map {| /} $reason]"]
        }
    }
    return $lines
}

# The record

proc crossings::build {config run_folder info} {
    variable config_file
    variable known

    # The configuration can gain a bench while a run is going, so the run's own lists count.
    set benches [dict get $info benches]
    set corners [dict get $info corners]
    set own_corners {}
    foreach corner [dict get $config own_corners] {
        dict set own_corners [field $corner name "a corner"] $corner
    }
    foreach corner $corners {
        if {![dict exists $own_corners $corner]} {
            fail "the run's corner $corner is not in $config_file"
        }
    }
    set configured [lmap bench [dict get $config benches] {field $bench name "a bench"}]
    lassign [read_values [file join $run_folder run spec values.csv]] values netlists
    set messages [read_messages [file join $run_folder sim.log] $benches $corners]

    set judged {}
    set typical_only {}
    set left_out {}
    set no_bench {}
    set not_run {}
    foreach row [dict get $config rows] {
        set name [field $row name "a spec row"]
        set figure [field $row figure "row $name"]
        set bench [lindex [split $figure .] 0]
        if {$bench ni $configured} {
            lappend no_bench $row
        } elseif {$bench ni $benches} {
            lappend not_run $row
        } elseif {[dict exists $row samples] && [truthy [dict get $row samples]]} {
            lappend left_out $row
        } elseif {[dict exists $row corners] && [llength [dict get $row corners]] > 0} {
            lappend typical_only $row
        } else {
            lappend judged $row
        }
    }

    set every {}
    foreach row $judged {
        lappend every {*}[lines_for $row $corners $values $messages]
    }
    set misses {}
    set binding 0
    foreach line $every {
        set result [lindex $line 4]
        if {[string match missed* $result] || [string match "no figure*" $result]} {
            lappend misses $line
            if {[string first "(stretch)" $result] < 0} {
                incr binding
            }
        }
    }

    set out [list "# Crossing corners" "" \
        "Generated by crossings/record.tcl from the last `make crossings` run.\
         Edit the generator or rerun the target, never this file." ""]
    set specified [expr {[llength [dict get $config corners]] - [dict size $own_corners]}]
    lappend out "Sign-off holds every row at the $specified corners of the specification.\
        This run takes every bench of the sign-off configuration to [llength $corners] more\
        crossings of process, supply, temperature and resistor and capacitor spread, listed below,\
        on the nominal circuit (mismatch samples are left out).\
        It is run by hand, outside CI, and gates no sign-off, but a miss here still means that a part\
        at that corner misses the limit." ""

    set state "commit [dict get $info commit]"
    set changed {}
    if {[dict exists $info changed]} {
        set changed [dict get $info changed]
    }
    if {[llength $changed] > 0} {
        append state " (uncommitted changes in [join $changed {, }])"
    }
    # signoff's values.csv calls a mix of extracted and schematic cells "schematic", so the
    # netlists the run simulated are named from its own netlists folder
    set extracted {}
    set schematic {}
    foreach path [lsort [glob -nocomplain -directory [file join $run_folder run netlists] *.spice]] {
        set name [file tail $path]
        if {[regexp {^(.+)\.schematic\.spice$} $name -> cell]} {
            lappend schematic $cell
        } elseif {[regexp {^(.+)\.spice$} $name -> cell]} {
            lappend extracted $cell
        }
    }
    if {[llength $extracted] + [llength $schematic] == 0} {
        fail "no netlist in [file join $run_folder run netlists]"
    }
    set parts {}
    if {[llength $extracted]} {
        lappend parts "[join $extracted {, }] from its extracted layout"
    }
    if {[llength $schematic]} {
        lappend parts "[join $schematic {, }] from the schematic"
    }
    set minutes [format %.1f [expr {[dict get $info seconds] / 60.0}]]
    lappend out "This record is from $state, with [join $parts { and }].\
        [llength $benches] benches ran at [llength $corners] corners in $minutes minutes,\
        two simulations at a time." ""

    lappend out "| Corner | Process | Supply | Temperature | Resistors and capacitors |" \
        "|---|---|---|---|---|"
    foreach name $corners {
        set corner [dict get $own_corners $name]
        set res typical
        set cap typical
        if {[dict exists $corner res]} {set res [dict get $corner res]}
        if {[dict exists $corner cap]} {set cap [dict get $corner cap]}
        set spread $res
        if {$cap ne $res} {
            set spread "res $res, cap $cap"
        }
        set what "corner $name"
        lappend out "| $name | [field $corner process $what] | [field $corner vdd $what] V\
            | [field $corner temp $what] C | $spread |"
    }
    lappend out ""

    lappend out "## Misses" ""
    if {[llength $misses] > 0} {
        set stretch [expr {[llength $misses] - $binding}]
        set text "$binding binding results missed their limit or gave no figure"
        if {$stretch > 0} {
            append text ", and $stretch stretch ones."
        } else {
            append text "."
        }
        lappend out $text ""
        set reasons [read_reasons [file join $::crossings::root crossings reasons.txt]]
        lappend out "| Row | Corner | Figure | Limit | Result | Reason |" "|---|---|---|---|---|---|"
        foreach line $misses {
            set key [lrange $line 0 1]
            set reason "no reason listed in crossings/reasons.txt"
            if {[dict exists $reasons $key]} {
                set reason [dict get $reasons $key]
            }
            lappend out "| [join $line { | }] | $reason |"
        }
    } else {
        lappend out "Every row met its limit at every crossing corner."
    }
    lappend out ""

    lappend out "## Known cases" "" "These stay listed from run to run, so a repair shows here." "" \
        "| Row | Corner | This run | Earlier |" "|---|---|---|---|"
    set rows_by_name {}
    foreach row [dict get $config rows] {
        dict set rows_by_name [dict get $row name] $row
    }
    foreach case $known {
        lassign $case name corner earlier
        set now "no figure"
        if {[dict exists $rows_by_name $name] && [dict exists $values [list $name $corner]]} {
            set row [dict get $rows_by_name $name]
            set found [dict get $values [list $name $corner]]
            lassign [judge $row $found] worst result
            set now "[figure_text $row $found $worst], $result"
        }
        lappend out "| $name | $corner | $now | $earlier |"
    }
    lappend out ""

    lappend out "## Every row" "" \
        "A bench that prints a figure several times (loop_dm at code 0, code 15 and with reset closed,\
         integrate at code 6 and code 0) is judged on the worst, and every value is listed in print order." ""
    lappend out {*}[table $every]
    lappend out ""

    if {[llength $typical_only] > 0} {
        set held [lsort -unique [concat {*}[lmap row $typical_only {dict get $row corners}]]]
        lappend out "## Rows held at typical only" "" \
            "The specification holds these rows at [join $held {, }] alone, so their figures here\
             are for reading and are not judged." ""
        set lines {}
        foreach row $typical_only {
            lappend lines {*}[lines_for $row $corners $values $messages 1]
        }
        lappend out {*}[table $lines]
        lappend out ""
    }

    lappend out "## Left out" ""
    if {[llength $left_out] > 0} {
        lappend out "Rows taken over mismatch samples: [join [lmap row $left_out {dict get $row name}] {, }]."
    }
    if {[llength $not_run] > 0} {
        lappend out "" "Rows whose bench was added to the configuration after this run:\
            [join [lmap row $not_run {dict get $row name}] {, }]."
    }
    if {[llength $no_bench] > 0} {
        lappend out "" "Rows with no bench in the configuration yet:\
            [join [lmap row $no_bench {dict get $row name}] {, }]."
    }
    lappend out ""
    return [join $out "\n"]
}

proc crossings::main {{run_folder ""} {output ""}} {
    variable run
    variable record
    variable config_file
    if {$run_folder eq ""} {
        set run_folder $run
        set output $record
    }
    try {
        set info_path [file join $run_folder run.json]
        try {
            set handle [open $info_path r]
            set info [json::json2dict [read $handle]]
            close $handle
        } on error {message} {
            fail "cannot read $info_path: $message"
        }
        foreach key {commit seconds benches corners} {
            if {![dict exists $info $key]} {
                fail "$info_path has no $key"
            }
        }
        if {![string is double -strict [dict get $info seconds]]} {
            fail "$info_path: seconds is not a number"
        }
        set text [build [load_config $config_file] $run_folder $info]
    } trap CROSSINGS {message} {
        puts stderr "record.tcl: $message"
        return 1
    }
    set handle [open $output w]
    puts -nonewline $handle $text
    close $handle
    puts "wrote $output"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] ni {0 2}} {
        puts stderr "usage: record.tcl ?RUN_FOLDER RECORD?"
        exit 2
    }
    exit [crossings::main {*}[lmap argument $::argv {file normalize $argument}]]
}
