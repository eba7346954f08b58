# Draws xschem/nowra_bank.sch: tclsh xschem/gen_bank.tcl > xschem/nowra_bank.sch

# plates, switch width and fingers per bit
set units {3 8 2 4 1 2 0 1}
set switch_width {3 56 2 28 1 14 0 7}
set switch_fingers {3 8 2 4 1 2 0 1}

# rails, buses and rows (y grows downwards)
set y_vdd -700
set y_out -550
set y_upper -425
set y_plate -300
set y_well -260
set y_switch -200
set y_vg -100
set y_input -225
set y_lower 100
set y_vss 250

set column_pitch 650
set buffer_pitch 520
set port_x -4800

set lines {}
set side_sign 1

proc emit {line} {
    lappend ::lines $line
}

# x offsets inside a column are mirrored on side n
proc mx {origin offset} {
    expr {$origin + $::side_sign * $offset}
}

proc mflip {flip} {
    expr {$::side_sign > 0 ? $flip : 1 - $flip}
}

proc wire {x1 y1 x2 y2 net} {
    emit "N $x1 $y1 $x2 $y2 \{lab=$net\}"
}

proc text {content x y size} {
    emit "T \{$content\} $x $y 0 0 $size $size \{\}"
}

# left-aligned text placed beside a column, moved to the other side of its anchor on side n
proc note {content origin offset y {size 0.25}} {
    set width 0
    foreach line [split $content \n] {
        set width [expr {max($width, [string length $line])}]
    }
    set width [expr {round($width * 28 * $size)}]
    set x [mx $origin $offset]
    if {$::side_sign < 0} {
        set x [expr {$x - $width}]
    }
    text $content $x $y $size
}

set label_count 0
proc label {x y net flip} {
    emit "C \{devices/lab_pin.sym\} $x $y 0 $flip \{name=l[incr ::label_count] sig_type=std_logic lab=$net\}"
}

proc wire_label {x y net} {
    emit "C \{devices/lab_wire.sym\} $x $y 0 0 \{name=l[incr ::label_count] sig_type=std_logic lab=$net\}"
}

set port_count 0
proc port {x y net flip} {
    emit "C \{devices/iopin.sym\} $x $y 0 $flip \{name=p[incr ::port_count] lab=$net sim_pinnumber=$::port_count\}"
}

proc mos {model name x y rotation flip width length fingers} {
    emit "C \{sky130_fd_pr/$model.sym\} $x $y $rotation $flip \{name=$name
W=$width
L=$length
nf=$fingers
mult=1
ad=\"'int((nf+1)/2) * W/nf * 0.29'\"
pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"
as=\"'int((nf+2)/2) * W/nf * 0.29'\"
ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"
nrd=\"'0.29 / W'\"
nrs=\"'0.29 / W'\"
sa=0
sb=0
sd=0
model=$model
spiceprefix=\"\"\}"
}

proc mim {name x y rotation flip plates} {
    emit "C \{sky130_fd_pr/cap_mim_m3_1.sym\} $x $y $rotation $flip \{name=$name
model=cap_mim_m3_1
W=20.47
L=20.47
MF=$plates
spiceprefix=\"\"\}"
}

proc poly {name x y rotation flip width length} {
    emit "C \{sky130_fd_pr/res_high_po.sym\} $x $y $rotation $flip \{name=$name
W=$width
L=$length
model=res_high_po
spiceprefix=\"\"
mult=1\}"
}

proc wire_load {name x y value} {
    emit "C \{devices/capa.sym\} $x $y 0 [mflip 0] \{name=$name m=1 value=$value\}"
}

# Gate stub with its label, pointing away from the drain column
proc gate {x y net} {
    set end [mx $x -30]
    wire $x $y $end $y $net
    label $end $y $net [mflip 0]
}

# Body stub with a supply label, used where a wire to the rail would cross a bus.
# The stub reaches past the symbol's own nf text.
proc body_label {x y net} {
    set end [mx $x 80]
    wire $x $y $end $y $net
    label $end $y $net [mflip 1]
}

# Switch Ms from plate to virtual ground in its own well, with the well
# pulled to the virtual ground by Mwa while on and to vss by Mwb while off
proc isolated_switch {x plate vg well on off names width fingers} {
    global y_plate y_well y_switch y_vg y_lower y_vss
    lassign $names switch well_on well_off

    set column [mx $x 180]
    mos nfet_01v8_lvt $switch [mx $x 160] $y_switch 0 [mflip 0] $width 0.15 $fingers
    wire $column [expr {$y_switch - 30}] $column $y_plate $plate
    wire $column [expr {$y_switch + 30}] $column $y_vg $vg
    gate [mx $x 140] $y_switch $on
    wire $column $y_switch [mx $x 200] $y_switch $well
    wire [mx $x 200] $y_switch [mx $x 200] $y_well $well

    set column [mx $x 380]
    mos nfet_01v8_lvt $well_on [mx $x 360] $y_switch 0 [mflip 0] 0.42 0.15 1
    wire $column [expr {$y_switch - 30}] $column $y_well $well
    wire $column [expr {$y_switch + 30}] $column $y_vg $vg
    gate [mx $x 340] $y_switch $on
    wire $column $y_switch [mx $x 400] $y_switch $well
    wire [mx $x 400] $y_switch [mx $x 400] $y_well $well
    wire [mx $x 200] $y_well [mx $x 440] $y_well $well
    wire_label [mx $x 290] $y_well $well

    # the well crosses the virtual-ground bus to its pull-down
    set column [mx $x 440]
    mos nfet_01v8 $well_off [mx $x 420] $y_lower 0 [mflip 0] 0.42 0.15 1
    wire $column $y_well $column [expr {$y_lower - 30}] $well
    wire $column [expr {$y_lower + 30}] $column $y_vss vss
    gate [mx $x 400] $y_lower $off
    wire $column $y_lower [mx $x 460] $y_lower vss
    wire [mx $x 460] $y_lower [mx $x 460] $y_vss vss
}

proc bit_column {side k x} {
    global units switch_width switch_fingers y_out y_upper y_plate
    set plate t$side$k
    set output out$side
    set count [dict get $units $k]

    mim XC$side$k $x $y_upper 2 [mflip 0] $count
    wire $x $y_out $x [expr {$y_upper - 30}] $output
    wire $x [expr {$y_upper + 30}] $x $y_plate $plate

    set column [mx $x 180]
    mos pfet_01v8_lvt XMtp$side$k [mx $x 160] $y_upper 0 [mflip 0] 0.42 0.35 1
    wire $column $y_out $column [expr {$y_upper - 30}] $output
    wire $column [expr {$y_upper + 30}] $column $y_plate $plate
    gate [mx $x 140] $y_upper b$k
    body_label $column $y_upper vdd

    set column [mx $x 420]
    mos nfet_01v8 XMtn$side$k [mx $x 400] $y_upper 2 [mflip 1] 0.42 0.15 1
    wire $column $y_out $column [expr {$y_upper - 30}] $output
    wire $column [expr {$y_upper + 30}] $column $y_plate $plate
    gate [mx $x 380] $y_upper bb$k
    body_label $column $y_upper vss

    wire $x $y_plate [mx $x 540] $y_plate $plate
    wire_label [mx $x 90] $y_plate $plate

    isolated_switch $x $plate vg$side w$side$k b$k bb$k [list XMs$side$k XMwa$side$k XMwb$side$k] \
        [dict get $switch_width $k] [dict get $switch_fingers $k]

    set load_x [mx $x 540]
    wire_load Cwt$side$k $load_x [expr {$y_plate + 60}] 10f
    wire $load_x $y_plate $load_x [expr {$y_plate + 30}] $plate
    wire $load_x [expr {$y_plate + 90}] $load_x [expr {$y_plate + 110}] vss
    label $load_x [expr {$y_plate + 110}] vss 1
}

proc reset_column {side x} {
    global y_out y_upper y_plate
    set node r$side
    poly XRr$side $x $y_upper 2 [mflip 0] 2.85 8
    wire $x $y_out $x [expr {$y_upper - 30}] out$side
    wire $x [expr {$y_upper + 30}] $x $y_plate $node
    body_label [mx $x 20] $y_upper vss
    wire $x $y_plate [mx $x 180] $y_plate $node
    wire_label [mx $x 90] $y_plate $node
    isolated_switch $x $node vg$side wr$side rs rb [list XMr$side XMwar$side XMwbr$side] 6 1
}

proc fixed_column {side x name load} {
    global y_out y_vg y_vss
    mim $name $x -325 2 [mflip 0] 18
    wire $x $y_out $x -355 out$side
    wire $x -295 $x $y_vg vg$side

    set load_x [mx $x 100]
    wire_load $load $load_x 60 40f
    wire $load_x $y_vg $load_x 30 vg$side
    wire $load_x 90 $load_x $y_vss vss
}

# Inverter with its PMOS at the top rail and its NMOS at the bottom rail
proc inverter {x input output names} {
    global y_vdd y_vss y_input
    lassign $names nmos pmos
    set top [expr {$y_vdd + 80}]
    set bottom [expr {$y_vss - 80}]

    mos pfet_01v8 $pmos $x $top 0 0 2 0.15 1
    wire [expr {$x + 20}] $y_vdd [expr {$x + 20}] [expr {$top - 30}] vdd
    wire [expr {$x + 20}] $top [expr {$x + 40}] $top vdd
    wire [expr {$x + 40}] $top [expr {$x + 40}] $y_vdd vdd

    mos nfet_01v8 $nmos $x $bottom 0 0 1 0.15 1
    wire [expr {$x + 20}] $y_vss [expr {$x + 20}] [expr {$bottom + 30}] vss
    wire [expr {$x + 20}] $bottom [expr {$x + 40}] $bottom vss
    wire [expr {$x + 40}] $bottom [expr {$x + 40}] $y_vss vss

    wire [expr {$x - 20}] $top [expr {$x - 20}] $y_input $input
    wire [expr {$x - 20}] $y_input [expr {$x - 20}] $bottom $input
    wire [expr {$x + 20}] [expr {$top + 30}] [expr {$x + 20}] $y_input $output
    wire [expr {$x + 20}] $y_input [expr {$x + 20}] [expr {$bottom - 30}] $output
}

# Header, ports on the outer edges, rails
emit "v \{xschem version=3.4.7 file_version=1.2"
emit "* drawn by xschem/gen_bank.tcl, edit that script instead"
emit "\}"
foreach section {G K V S E} {
    emit "$section \{\}"
}
text "nowra_bank: switched MIM bank, reset switch and code inverters" $port_x -900 0.6
text "drawn by xschem/gen_bank.tcl, edit that script instead" $port_x -820 0.3

set edge [expr {-$port_x}]
port $port_x $y_vg vgp 1
port $edge $y_vg vgn 0
port $port_x $y_out outp 1
port $edge $y_out outn 0
set first_buffer [expr {-$buffer_pitch * 2}]

# Code and reset buffers in the middle, ports numbered in .subckt order
set index 0
foreach input {code3 code2 code1 code0 reset} {
    set x [expr {$first_buffer + $index * $buffer_pitch}]
    if {$input eq "reset"} {
        set middle rb
        set output rs
        set first_names {XMirn XMirp}
        set second_names {XMjrn XMjrp}
    } else {
        set k [string index $input end]
        set middle bb$k
        set output b$k
        set first_names [list XMi${k}n XMi${k}p]
        set second_names [list XMj${k}n XMj${k}p]
    }
    port [expr {$x - 140}] $y_input $input 1
    wire [expr {$x - 140}] $y_input [expr {$x - 60}] $y_input $input
    inverter [expr {$x - 40}] $input $middle $first_names
    wire [expr {$x - 20}] $y_input [expr {$x + 100}] $y_input $middle
    wire_label [expr {$x + 40}] $y_input $middle
    inverter [expr {$x + 120}] $middle $output $second_names
    wire [expr {$x + 140}] $y_input [expr {$x + 200}] $y_input $output
    label [expr {$x + 200}] $y_input $output 1
    incr index
}
port $port_x $y_vdd vdd 1
port $port_x $y_vss vss 1
wire $port_x $y_vdd $edge $y_vdd vdd
wire $port_x $y_vss $edge $y_vss vss

text "code and reset buffers: the NMOS drive gates and
well ties only, and each PMOS is twice its NMOS
for the weak PMOS at ss" [expr {$first_buffer - 150}] [expr {$y_vss + 60}] 0.3

# Sides: p to the left, n mirrored to the right
foreach side {p n} sign {1 -1} name {Cw1 Cw2} {
    set side_sign $sign
    set x [expr {$sign * ($port_x + 170)}]
    fixed_column $side $x XC${side}f $name
    if {$side eq "p"} {
        note "18 unit plates,\n15.3 pF, so a = 1/18" $x 20 -450
        note "wire load" $x 130 100
    } else {
        note "matches side p" $x 20 -450
    }

    set x [mx $x 300]
    foreach k {3 2 1 0} {
        bit_column $side $k $x
        set plural [expr {[dict get $units $k] > 1 ? "s" : ""}]
        if {$side eq "p"} {
            note "bit $k: [dict get $units $k] unit plate$plural of 0.85 pF" $x -20 -650 0.3
        } else {
            note "bit $k" $x -20 -650 0.3
        }
        set x [mx $x $column_pitch]
    }
    reset_column $side $x
    note "reset" $x -20 -650 0.3
    wire [expr {$sign * $port_x}] $y_vg [mx $x 380] $y_vg vg$side
    wire [expr {$sign * $port_x}] $y_out $x $y_out out$side

    if {$side eq "p"} {
        set bit3 [mx $x -[expr {$column_pitch * 4}]]
        note "XMtp covers the upper part of the swing,\nXMtn is the weak tie of the idle plate to the output" \
            $bit3 -20 -610
        note "XMs: isolated well, on-resistance scaled to the\nplates, about 100 ohm at ss and -20 C (bit 3)\nXMwa: well to the virtual ground while on\nXMwb: well to vss while off, so no junction\nforward-biases at full swing" \
            $bit3 -20 -60
        note "XRr: about 1 kohm keeps the loop\nstable with reset closed\nXMr: isolated well, small next to the 1 kohm\nXMwar, XMwbr: well to the virtual ground\nwhile closed and to vss while open" \
            $x -20 -60
    }
}

puts [join $lines \n]
