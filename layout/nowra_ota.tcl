# nowra_ota, the drawn op-amp core: the kit's device generators, placed and wired row by row

set root [file normalize [file join [file dirname [info script]] ..]]

# Leaf cells: ports, then name, device, W, L, fingers (segments for a resistor) and nets as in the schematic
set leaves(nowra_stage1) {
    ports {vdd vss vgp vgn x1p x1n vbp vbpc vbn vbnc cm1}
    devices {
        M1  pfet_01v8_lvt 800  1   80 {tail vbp vdd vdd}
        M2  pfet_01v8_lvt 500  0.5 50 {fn vgp tail tail}
        M3  pfet_01v8_lvt 500  0.5 50 {fp vgn tail tail}
        M4  nfet_01v8     80   5.5 8  {fp vbn vss vss}
        M5  nfet_01v8     80   5.5 8  {fn vbn vss vss}
        M6  nfet_01v8_lvt 42.6 3   4  {fp cm1 vss vss}
        M7  nfet_01v8_lvt 42.6 3   4  {fn cm1 vss vss}
        M8  nfet_01v8_lvt 40   0.5 4  {x1p vbnc fp vss}
        M9  nfet_01v8_lvt 40   0.5 4  {x1n vbnc fn vss}
        M10 pfet_01v8_lvt 400  1   40 {pp vbp vdd vdd}
        M11 pfet_01v8_lvt 400  1   40 {pn vbp vdd vdd}
        M12 pfet_01v8_lvt 160  1   16 {x1p vbpc pp pp}
        M13 pfet_01v8_lvt 160  1   16 {x1n vbpc pn pn}
    }
}

set leaves(nowra_stage2) {
    ports {vdd vss x1p x1n outp outn cm2 vbp vsso_p vsso_n vddi_p vddi_n}
    devices {
        M1  nfet_01v8_lvt 60   1   12 {outp x1p vsso_p vss}
        M2  nfet_01v8_lvt 60   1   12 {outn x1n vsso_n vss}
        M3  nfet_01v8_lvt 30   1   6  {dp x1n vss vss}
        M4  nfet_01v8_lvt 30   1   6  {dn x1p vss vss}
        M5  pfet_01v8_lvt 108  1   27 {dp dp vdd vdd}
        M6  pfet_01v8_lvt 108  1   27 {dn dn vdd vdd}
        M7  pfet_01v8_lvt 204  1   51 {outp dp vdd vdd}
        M8  pfet_01v8_lvt 204  1   51 {outn dn vdd vdd}
        M9  pfet_01v8_lvt 8    0.5 2  {outp cm2 vddi_p vdd}
        M10 pfet_01v8_lvt 8    0.5 2  {outn cm2 vddi_n vdd}
        M11 pfet_01v8_lvt 50   1   5  {kb vbp vdd vdd}
        M12 nfet_01v8     4    1   1  {kb kb vss vss}
        M13 nfet_01v8     6    1   1  {outp kb vss vss}
        M14 nfet_01v8     6    1   1  {outn kb vss vss}
        C1a cap_mim_m3_1  23.5 23.5 1 {outp zp}
        C1b cap_mim_m3_1  23.5 23.5 1 {outp zp}
        C1c cap_mim_m3_1  23.5 23.5 1 {outp zp}
        C1d cap_mim_m3_1  23.5 23.5 1 {outp zp}
        C2a cap_mim_m3_1  23.5 23.5 1 {outn zn}
        C2b cap_mim_m3_1  23.5 23.5 1 {outn zn}
        C2c cap_mim_m3_1  23.5 23.5 1 {outn zn}
        C2d cap_mim_m3_1  23.5 23.5 1 {outn zn}
        R1  res_high_po_2p85 2.85 5 1 {zp x1p vss}
        R2  res_high_po_2p85 2.85 5 1 {zn x1n vss}
    }
}

set leaves(nowra_cmfb1) {
    ports {vdd vss s1p s1n vref1 cm1 vbp vbnc}
    devices {
        M1  pfet_01v8_lvt 200  1   20 {ta vbp vdd vdd}
        M2  pfet_01v8_lvt 200  1   20 {tb vbp vdd vdd}
        M3  pfet_01v8_lvt 160  1   16 {dx s1p ta ta}
        M4  pfet_01v8_lvt 160  1   16 {cm1 vref1 ta ta}
        M5  pfet_01v8_lvt 160  1   16 {dx s1n tb tb}
        M6  pfet_01v8_lvt 160  1   16 {cm1 vref1 tb tb}
        M7  nfet_01v8_lvt 22   3   2  {a7 cm1 vss vss}
        M7c nfet_01v8_lvt 20   0.5 2  {cm1 vbnc a7 vss}
        M8  nfet_01v8_lvt 22   3   2  {a8 dx vss vss}
        M8c nfet_01v8_lvt 20   0.5 2  {dx vbnc a8 vss}
    }
}

set leaves(nowra_cmfb2) {
    ports {vdd vss s2p s2n vcm cm2 vbp}
    devices {
        R1  res_high_po_0p69 0.69 420 10 {s2p sense vss}
        R2  res_high_po_0p69 0.69 420 10 {s2n sense vss}
        C1  cap_mim_m3_1  10   10  1 {s2p sense}
        C2  cap_mim_m3_1  10   10  1 {s2n sense}
        M1  pfet_01v8_lvt 50   1   5  {nb vbp vdd vdd}
        M2  nfet_01v8     4    1   1  {nb nb vss vss}
        M3  nfet_01v8     12   1   3  {tail nb vss vss}
        M8  nfet_01v8     8    1   2  {ptail nb vss vss}
        M9  nfet_01v8_lvt 40   1   4  {pa sense ptail vss}
        M10 nfet_01v8_lvt 40   1   4  {pb vcm ptail vss}
        R3  res_high_po_0p69 0.69 150 8 {vdd pa vss}
        R4  res_high_po_0p69 0.69 150 8 {vdd pb vss}
        M4  nfet_01v8_lvt 20   0.5 2  {da pb tail vss}
        M5  nfet_01v8_lvt 20   0.5 2  {cm2 pa tail vss}
        M6  pfet_01v8_lvt 8    0.5 2  {da da vdd vdd}
        M7  pfet_01v8_lvt 8    0.5 2  {cm2 cm2 vdd vdd}
    }
}

# Floorplan, bottom row first. A unit is INSTANCE.DEVICE, and a device drawn as n units gets nf/n
# fingers in each. INSTANCE.DEVICE:dummy is a unit of that size with every terminal on the body net.
set floorplan {
    {xstage1.M4 xstage1.M5 xstage1.M5 xstage1.M4 xstage1.M6 xstage1.M7 xstage1.M7 xstage1.M6
     xstage1.M8 xstage1.M9 xstage1.M9 xstage1.M8}
    {xcmfb1.M7 xcmfb1.M8 xcmfb1.M8 xcmfb1.M7 xcmfb1.M7c xcmfb1.M8c xcmfb1.M8c xcmfb1.M7c}
    {xstage1.M2:dummy xstage1.M2 xstage1.M3 xstage1.M2:dummy}
    {xstage1.M2:dummy xstage1.M3 xstage1.M2 xstage1.M2:dummy}
    {xstage1.M12 xstage1.M13 xstage1.M13 xstage1.M12 xstage1.M10 xstage1.M11 xstage1.M11 xstage1.M10
     xstage1.M1 xstage1.M1}
    {xcmfb1.M1 xcmfb1.M3 xcmfb1.M4 xcmfb1.M4 xcmfb1.M3 xcmfb1.M5 xcmfb1.M6 xcmfb1.M6 xcmfb1.M5 xcmfb1.M2}
    {xstage2.M1 xstage2.M2 xstage2.M2 xstage2.M1 xstage2.M3 xstage2.M4 xstage2.M4 xstage2.M3
     xstage2.M13 xstage2.M12 xstage2.M14}
    {xstage2.M7 xstage2.M8 xstage2.M8 xstage2.M7 xstage2.M5 xstage2.M6 xstage2.M6 xstage2.M5
     xstage2.M11 xstage2.M9 xstage2.M10 xstage2.M10 xstage2.M9 xcmfb2.M6 xcmfb2.M7 xcmfb2.M7 xcmfb2.M6
     xcmfb2.M1}
    {xcmfb2.M3 xcmfb2.M2 xcmfb2.M8 xcmfb2.R3 xcmfb2.M9 xcmfb2.M10 xcmfb2.M10 xcmfb2.M9 xcmfb2.R4
     xcmfb2.M4 xcmfb2.M5 xcmfb2.M5 xcmfb2.M4}
    {xstage2.R1 xstage2.R2 xcmfb2.R1 xcmfb2.R2}
    {xstage2.C1a xstage2.C2a xstage2.C2b xstage2.C1b xstage2.C1c xstage2.C2c xstage2.C2d xstage2.C1d
     xcmfb2.C1 xcmfb2.C2}
}

# Inner nets that benches probe, labelled like the ports
set probed {xstage1/tail xstage1/fp xstage1/fn xstage1/pp xstage1/pn cm1 xcmfb1/ta xcmfb1/tb xcmfb1/dx xcmfb1/a7 xcmfb1/a8 xcmfb2/tail xcmfb2/nb cm2}

# Wiring rules, um
set column_pitch 0.8
set riser_width 0.4
set track_pitch 0.8
set track_width 0.4
set wide_tracks {vdd 1.2 vss 1.2}
set slot_gap 2.0
set band_gap 1.5

# Geometry helpers
proc grid {um} {
    return [expr {int(round($um * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# The kit's via procedures refuse a box that rounding left one grid step short
proc centred {x y width height} {
    set left [grid [expr {$x - $width / 2.0}]]
    set bottom [grid [expr {$y - $height / 2.0}]]
    box values $left $bottom [expr {$left + [grid $width]}] [expr {$bottom + [grid $height]}]
}

# Via stacks up to metal3
proc up_from_li {x y} {
    centred $x $y 0.17 0.17
    sky130::mcon_draw
    up_from_m1 $x $y
}

proc up_from_m1 {x y} {
    centred $x $y 0.26 0.26
    sky130::via1_draw
    up_from_m2 $x $y
}

proc up_from_m2 {x y} {
    centred $x $y 0.28 0.28
    sky130::via2_draw
}

proc via3_at {x y} {
    centred $x $y 0.32 0.32
    sky130::via3_draw
}

# Netlist of the core and its leaves
proc read_core {path} {
    global core_ports instances
    set handle [open $path]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set core_ports [lrange $words 2 end]
        } elseif {[string index $first 0] eq "x"} {
            dict set instances [lindex $words 0] [list [lindex $words end] [lrange $words 1 end-1]]
        }
    }
}

# Top-level net of a leaf's net
proc top_net {instance net} {
    global instances leaves
    lassign [dict get $instances $instance] leaf connections
    set index [lsearch -exact [dict get $leaves($leaf) ports] $net]
    if {$index >= 0} {
        return [lindex $connections $index]
    }
    return $instance/$net
}

proc device_entry {instance name} {
    global instances leaves
    set leaf [lindex [dict get $instances $instance] 0]
    foreach {device model w l fingers nets} [dict get $leaves($leaf) devices] {
        if {$device eq $name} {
            return [list $model $w $l $fingers $nets]
        }
    }
    error "no device $name in $leaf"
}

proc fixed_box {instance} {
    set box [cellname property [instance list celldef $instance] FIXED_BBOX]
    return [lmap value $box {expr {$value / 200.0}}]
}

# Units of each device in the floorplan, which must hold every device
proc count_units {} {
    global floorplan units instances leaves
    foreach row $floorplan {
        foreach token $row {
            if {![string match *:dummy $token]} {
                dict incr units $token
            }
        }
    }
    dict for {instance placed} $instances {
        foreach {device model w l fingers nets} [dict get $leaves([lindex $placed 0]) devices] {
            if {![dict exists $units $instance.$device]} {
                error "$instance.$device is in no row of the floorplan"
            }
        }
    }
}

# Terminals of a placed unit: list of {net x y from}, where x is a column or a fixed point
proc place_mos {name model w l fingers nets x0 y0} {
    global column_pitch
    set finger_w [expr {double($w) / $fingers}]
    lassign $nets drain gate source body
    set columns {}
    foreach net [list $drain $gate $source $body] {
        if {$net ni $columns} {lappend columns $net}
    }

    box values [grid $x0] [grid $y0] [grid $x0] [grid $y0]
    magic::gencell sky130::sky130_fd_pr__$model $name w $finger_w l $l nf $fingers guard 1 viagt 100
    lassign [fixed_box $name] fx1 fy1 fx2 fy2
    set ring_w [expr {$fx2 - $fx1}]
    set ring_h [expr {$fy2 - $fy1}]
    set slot [expr {max($ring_w, [llength $columns] * $column_pitch + 0.2)}]
    set cx [expr {$x0 + $ring_w / 2.0}]
    set cy [expr {$y0 + $ring_h / 2.0}]
    set half [expr {$finger_w / 2.0}]
    set pitch [expr {$l + 0.29}]
    set bar_y [expr {$half - 0.3}]
    set left [expr {$x0 + 0.05}]
    set right [expr {$x0 + $slot - 0.05}]

    # Drains on even stripes, sources on odd ones
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$cx + ($k - $fingers / 2.0) * $pitch}]
        set y [expr {$k % 2 ? $cy - $bar_y : $cy + $bar_y}]
        centred $x $y 0.26 0.26
        sky130::via1_draw
    }
    rect metal2 $left [expr {$cy + $bar_y - 0.18}] $right [expr {$cy + $bar_y + 0.18}]
    rect metal2 $left [expr {$cy - $bar_y - 0.18}] $right [expr {$cy - $bar_y + 0.18}]

    # Gate bar over the top poly contacts, which sit 0.51 um below the ring's centre line in every
    # flavour; body on the ring's top side
    set ring_top [expr {$y0 + $ring_h}]
    set gate_y [expr {$ring_top - 0.51}]
    rect metal1 $left [expr {$gate_y - 0.13}] $right [expr {$gate_y + 0.13}]
    rect metal1 $x0 [expr {$ring_top - 0.115}] $right [expr {$ring_top + 0.115}]

    set terminals {}
    foreach net [list $drain $gate $source $body] from {m2 m1 m2 m1} \
        y [list [expr {$cy + $bar_y}] $gate_y [expr {$cy - $bar_y}] $ring_top] {
        set x [expr {$x0 + 0.45 + [lsearch -exact $columns $net] * $column_pitch}]
        lappend terminals [list $net $x $y $from]
    }

    # Gate and body on one column: fill the metal2 gap between their vias
    if {$gate eq $body} {
        set x [expr {$x0 + 0.45 + [lsearch -exact $columns $gate] * $column_pitch}]
        rect metal2 [expr {$x - 0.14}] $gate_y [expr {$x + 0.14}] $ring_top
    }
    return [list $slot $ring_h $terminals]
}

proc place_res {name model w l segments nets x0 y0} {
    global column_pitch
    lassign $nets first second body
    box values [grid $x0] [grid $y0] [grid $x0] [grid $y0]
    set options [list w $w l [expr {double($l) / $segments}] nx $segments guard 1 viagt 100]
    if {$segments > 1} {lappend options snake 1}
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$options
    lassign [fixed_box $name] fx1 fy1 fx2 fy2
    set ring_w [expr {$fx2 - $fx1}]
    set ring_h [expr {$fy2 - $fy1}]
    set cx [expr {$x0 + $ring_w / 2.0}]
    set cy [expr {$y0 + $ring_h / 2.0}]
    # Contact centres as the kit's generator draws them, measured from the guard ring's centre line
    set dx [expr {$ring_w / 2.0 - 0.565 - $w / 2.0}]
    set dy [expr {$ring_h / 2.0 - 1.645}]

    # Contacts: both ends of one segment, or the outer segments' ends of a snake
    if {$segments == 1} {
        set ends [list [expr {$cx - $w / 4.0}] [expr {$cy - $dy}] [expr {$cx + $w / 4.0}] [expr {$cy + $dy}]]
    } elseif {$segments % 2} {
        set ends [list [expr {$cx - $dx}] [expr {$cy - $dy}] [expr {$cx + $dx}] [expr {$cy + $dy}]]
    } else {
        set ends [list [expr {$cx - $dx}] [expr {$cy - $dy}] [expr {$cx + $dx}] [expr {$cy - $dy}]]
    }
    lassign $ends x1 y1 x2 y2
    set body_x [expr {max($x1, $x2) + $column_pitch}]
    set slot [expr {max($ring_w, $body_x - $x0 + 0.5)}]
    rect metal1 $x0 [expr {$y0 + $ring_h - 0.115}] [expr {$x0 + $slot - 0.05}] [expr {$y0 + $ring_h + 0.115}]

    # The kit's generator puts metal1 on the contacts of a straight resistor only
    set from [expr {$segments > 1 ? "li" : "m1"}]
    set terminals [list [list $first $x1 $y1 $from] [list $second $x2 $y2 $from] [list $body $body_x [expr {$y0 + $ring_h}] m1]]
    return [list $slot $ring_h $terminals]
}

proc place_cap {name model w l count nets x0 y0} {
    lassign $nets top bottom
    box values [grid $x0] [grid $y0] [grid $x0] [grid $y0]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l
    set plate_top [expr {$y0 + $l + 0.4}]

    # The top plate leaves on metal4 and drops to its riser 1.6 um past the bottom plate, since other
    # metal3 keeps 1.34 um from the MIM and 1.2 um from the bottom plate
    set top_x [expr {$x0 + 1.0}]
    set drop_y [expr {$plate_top + 1.8}]
    rect metal4 [expr {$top_x - 0.2}] [expr {$y0 + $l - 1.0}] [expr {$top_x + 0.2}] [expr {$drop_y + 0.2}]
    set terminals [list [list $top $top_x $drop_y m4] [list $bottom [expr {$x0 + 2.0}] [expr {$y0 + $l}] m3]]
    return [list [expr {$w + 1.9}] [expr {$l + 2.4}] $terminals]
}

# Placement, row by row. A first pass in a scratch cell measures each row, so that the second can
# centre it on the widest.
proc place_row {row x y} {
    global units slot_gap placed_units
    set height 0.0
    set terminals {}
    foreach token $row {
        lassign [split $token :] unit kind
        lassign [split $unit .] instance device
        lassign [device_entry $instance $device] model w l fingers nets
        set nets [lmap net $nets {top_net $instance $net}]
        set name [string map {. _} $unit]_[incr ::serial]
        if {[string match cap_* $model]} {
            lassign [place_cap $name $model $w $l $fingers $nets $x $y] slot tall placed
        } elseif {[string match res_* $model]} {
            lassign [place_res $name $model $w $l $fingers $nets $x $y] slot tall placed
        } else {
            # Fingers go out as evenly as the count allows, the first units taking any extra one
            set count [dict get $units $unit]
            set share [expr {$fingers / $count}]
            if {$kind eq "dummy"} {
                set nets [lrepeat 4 [lindex $nets 3]]
            } else {
                dict incr placed_units $unit
                if {[dict get $placed_units $unit] <= $fingers % $count} {
                    incr share
                }
            }
            if {$share == 0} {
                error "$unit has fewer fingers than units"
            }
            set w [expr {double($w) / $fingers * $share}]
            lassign [place_mos $name $model $w $l $share $nets $x $y] slot tall placed
        }
        lappend terminals {*}$placed
        set height [expr {max($height, $tall)}]
        set x [expr {$x + $slot + $slot_gap}]
    }
    return [list [expr {$x - $slot_gap}] $height $terminals]
}

proc place_rows {} {
    global floorplan band_gap rows placed_units
    load nowra_ota_sizes
    set widths {}
    set placed_units {}
    set y 0.0
    foreach row $floorplan {
        lappend widths [lindex [place_row $row 0.0 $y] 0]

        # Rows stay apart here, since Magic refuses an equal cell on the very spot of another
        set y [expr {$y + 200.0}]
    }
    set widest [tcl::mathfunc::max {*}$widths]

    load nowra_ota
    cellname delete nowra_ota_sizes
    set y 0.0
    set rows {}
    set placed_units {}
    foreach row $floorplan width $widths {
        set left [expr {($widest - $width) / 2.0}]
        lassign [place_row $row $left $y] - height terminals
        set band_y [expr {$y + $height + $band_gap}]
        lappend rows [list $y $band_y $terminals $left]
        set y [expr {$band_y + [band_height [row_nets $terminals]] + $band_gap}]
    }
}

proc row_nets {terminals} {
    return [lsort -unique [lmap terminal $terminals {lindex $terminal 0}]]
}

proc track_width {net} {
    global wide_tracks track_width
    if {[dict exists $wide_tracks $net]} {
        return [dict get $wide_tracks $net]
    }
    return $track_width
}

proc band_height {nets} {
    global track_pitch track_width
    set height 0.0
    foreach net $nets {
        set height [expr {$height + [track_width $net] + $track_pitch - $track_width}]
    }
    return $height
}

# Each unit brings every net it touches up to a metal3 riser, which ends on that net's metal4 track in
# the band above the row. A net used in several bands gets a metal3 spine on the left.
proc wire {} {
    global rows riser_width column_pitch tracks
    set bands {}
    set index -1
    foreach row $rows {
        lassign $row row_y band_y terminals
        incr index
        set y $band_y
        set places {}
        foreach net [row_nets $terminals] {
            set width [track_width $net]
            dict set places $net [expr {$y + $width / 2.0}]
            set y [expr {$y + $width + 0.4}]
        }

        # Via stacks, then one riser per column
        set columns {}
        foreach terminal $terminals {
            lassign $terminal net x y from
            switch $from {
                li {up_from_li $x $y}
                m1 {up_from_m1 $x $y}
                m2 {up_from_m2 $x $y}
                m4 {via3_at $x $y}
            }
            set key [list $net $x]
            if {![dict exists $columns $key] || [dict get $columns $key] > $y} {
                dict set columns $key $y
            }
        }
        set half [expr {$riser_width / 2.0}]
        set reach {}
        dict for {key low} $columns {
            lassign $key net x
            set track_y [dict get $places $net]
            rect metal3 [expr {$x - $half}] [expr {$low - 0.2}] [expr {$x + $half}] [expr {$track_y + 0.2}]
            via3_at $x $track_y
            dict lappend reach $net $x
        }
        dict for {net track_y} $places {
            dict lappend bands $net [list $track_y [dict get $reach $net] $index]
        }
    }

    # A spine passes 2 um left of every row that it reaches, clear of MIM plates, and steps further
    # left past any spine that it would meet
    set tracks {}
    set spines {}
    dict for {net found} $bands {
        set spine {}
        if {[llength $found] > 1} {
            set ys [lmap band $found {lindex $band 0}]
            set low [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
            set high [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
            set first [lindex $found 0 2]
            set last [lindex $found end 2]
            set x [tcl::mathfunc::min {*}[lmap row [lrange $rows $first $last] {lindex $row 3}]]
            set x [expr {$x - 2.0}]
            while {[lsearch -exact [lmap other $spines {
                lassign $other other_x other_low other_high
                expr {abs($other_x - $x) < $column_pitch && $other_low < $high + 0.4 && $low < $other_high + 0.4}
            }] 1] >= 0} {
                set x [expr {$x - $column_pitch}]
            }
            lappend spines [list $x $low $high]
            set spine $x
            rect metal3 [expr {$x - $riser_width / 2.0}] $low [expr {$x + $riser_width / 2.0}] $high
        }
        set half [expr {[track_width $net] / 2.0}]
        foreach band $found {
            lassign $band y xs
            lappend xs {*}$spine
            set left [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
            set right [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
            rect metal4 $left [expr {$y - $half}] $right [expr {$y + $half}]
            if {$spine ne ""} {
                via3_at $spine $y
            }
            if {![dict exists $tracks $net]} {
                dict set tracks $net [list $left $y $right $half]
            }
        }
    }
}

# Port and probe labels on the first track of each net
proc label_nets {} {
    global tracks core_ports probed
    foreach net [concat $core_ports $probed] {
        if {![dict exists $tracks $net]} {
            error "net $net has no track"
        }
        lassign [dict get $tracks $net] left y right half
        box values [grid $left] [grid [expr {$y - $half}]] [grid [expr {$left + 1.0}]] [grid [expr {$y + $half}]]
        label $net c metal4
    }
}

# A batch Magic waits on its console after an error, so leave at once
if {[catch {
    read_core $root/spice/nowra_ota.spice
    snap internal
    count_units
    place_rows
    wire
    label_nets
    select top cell
    writeall force
    gds write nowra_ota.gds
} message]} {
    puts stderr "nowra_ota.tcl: $message"
    puts stderr $errorInfo
    exit 1
}
quit -noprompt
