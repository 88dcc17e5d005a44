# SIZES
# Same values as xschem/make_tank.py.
set varactor_width 20.0      ;# MVP, MVN
set varactor_length 0.5
set varactor_fingers 10
set centring_side 3.55      ;# CFP, CFN
set unit_side 1.9            ;# one bank unit, CP0 to CN3
set switch_unit_width 2.5    ;# MS width for each unit
set switch_unit_fingers 2
set switch_length 0.15
set pullup_width 0.42        ;# MU
set pullup_length 0.15
set resistor_width 0.35      ;# RU
set resistor_length 160.0
set inverter_n_width 0.42    ;# MIN, MDN
set inverter_p_width 0.84    ;# MIP, MDP
set inverter_length 0.15
set rail_resistor_length 160.0 ;# RRT
set rail_sink_width 0.42     ;# MRS1 to MRS4, in series
set rail_sink_length 16.0
set rail_sink_count 4
set rail_capacitor_side 16.0 ;# CR

# DRAWING CHOICES
set resistor_fingers 7       ;# odd, so the ends of the snake are at its top and bottom
set rail_resistor_fingers 11 ;# short enough to stand beside the drivers
set axis_gap 1.0             ;# from the axis to the unit arrays
set tank_wire 2.0            ;# tank bus, spines and links to CF
set line_width 0.4           ;# control and supply lines on met3
set line_pitch 0.9
set channel_pitch 0.6        ;# vertical control lines on met2 between the halves
set ring_width 0.5           ;# substrate ring

# Active bank units, rows top down; d is a dummy tied to the tank node. A ring of dummies
# surrounds them: on the tank node above, on the switch node below, on VSS at the sides.
set bank_plan {
    {3 3 2 d}
    {3 3 2 1}
    {3 3 2 1}
    {3 3 2 0}
}

set root [file normalize [file join [file dirname [info script]] ..]]
set output [file join $root build layout kaglo_tank.gds]

# HELPERS
source [file join $root layout drawing.tcl]

proc patch {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Pads sized for each cut's enclosure and each metal's minimum area; li is a tap ring's own width.
set pad_size {li 0.17 m1 0.32 m2 0.37 m3 0.5 m4 0.5}
set cut_size {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
set stack_order {li mcon m1 via1 m2 via2 m3 via3 m4}

proc stack {x y from to} {
    global pad_size cut_size stack_order
    set first [lsearch $stack_order $from]
    set last [lsearch $stack_order $to]
    for {set i $first} {$i <= $last} {incr i} {
        set layer [lindex $stack_order $i]
        if {[dict exists $pad_size $layer]} {
            set size [dict get $pad_size $layer]
        } else {
            set size [dict get $cut_size $layer]
        }
        patch $layer $x $y $size $size
    }
}

proc place {cell x y {orientation ""}} {
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent [snap_grid $x]um [snap_grid $y]um
    } else {
        getcell $cell $orientation child 0 0 parent [snap_grid $x]um [snap_grid $y]um
    }
}

# Draws one device with the kit's generator in a cell of its own and gives its bounding box in um.
proc device {name generator parameters} {
    load $name -silent
    box values 0 0 0 0
    set generator sky130_fd_pr__$generator
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
    select top cell
    set saved [units]
    units microns
    set bounds [box values]
    units {*}$saved
    select clear
    return $bounds
}

proc half_width {bounds} {return [expr {[lindex $bounds 2]}]}
proc half_height {bounds} {return [expr {[lindex $bounds 3]}]}

# Source and drain column centres of a generated MOSFET, left to right.
proc mos_columns {length fingers} {
    set gate [expr {$length / 2.0}]
    if {$fingers > 1 && $gate < 0.0925} {set gate 0.0925}
    set pitch [expr {2.0 * (ceil($gate * 200.0 - 1e-6) / 200.0 + 0.145)}]
    set columns {}
    for {set j 0} {$j <= $fingers} {incr j} {
        lappend columns [expr {($j - $fingers / 2.0) * $pitch}]
    }
    return $columns
}

# Gate contact rows sit this far from the device centre (nfet 0.275, pfet 0.32 beyond the diffusion).
proc gate_row {width kind} {
    return [expr {$width / 2.0 + ($kind eq "pfet" ? 0.32 : 0.275)}]
}

# Tap ring centre lines of a generated device: its well edge less 0.18 um of surround and half the tap.
proc ring_offset {bounds} {
    return [list [expr {[lindex $bounds 2] - 0.265}] [expr {[lindex $bounds 3] - 0.265}]]
}

# Horizontal met3 line at a named height.
proc line {name x1 x2} {
    global line_y line_width
    rect m3 $x1 [expr {$line_y($name) - $line_width / 2.0}] $x2 [expr {$line_y($name) + $line_width / 2.0}]
}

# Tap, contacts and met1 of the substrate ring, on one band.
proc ring_band {x1 y1 x2 y2} {
    global ring_width
    set inset_contact [expr {($ring_width - 0.17) / 2.0}]
    set inset_metal [expr {($ring_width - 0.35) / 2.0}]
    set inset_li [expr {($ring_width - 0.33) / 2.0}]
    rect psd $x1 $y1 $x2 $y2
    rect li [expr {$x1 + $inset_li}] [expr {$y1 + $inset_li}] [expr {$x2 - $inset_li}] [expr {$y2 - $inset_li}]
    rect psc [expr {$x1 + $inset_contact}] [expr {$y1 + $inset_contact}] [expr {$x2 - $inset_contact}] \
        [expr {$y2 - $inset_contact}]
    rect mcon [expr {$x1 + $inset_contact}] [expr {$y1 + $inset_contact}] [expr {$x2 - $inset_contact}] \
        [expr {$y2 - $inset_contact}]
    rect m1 [expr {$x1 + $inset_metal}] [expr {$y1 + $inset_metal}] [expr {$x2 - $inset_metal}] \
        [expr {$y2 - $inset_metal}]
}

proc label_port {name layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
}

# Magic carries on after an error in a script, so the drawing runs under catch and exits 1 on a failure.
proc build {} {
    uplevel #0 {
# DEVICES
set varactor_finger [expr {$varactor_width / $varactor_fingers}]
set varactor_box [device kaglo_tank_varactor nfet_01v8 [list w $varactor_finger l $varactor_length \
    nf $varactor_fingers]]
set unit_box [device kaglo_tank_unit cap_mim_m3_1 [list w $unit_side l $unit_side]]
set centring_box [device kaglo_tank_centring cap_mim_m3_1 [list w $centring_side l $centring_side]]

set switch_finger [expr {$switch_unit_width / $switch_unit_fingers}]
if {$switch_finger < 0.9} {error "switch fingers of $switch_finger um leave no room for two met2 straps"}
for {set bit 0} {$bit < 4} {incr bit} {
    set fingers($bit) [expr {$switch_unit_fingers * (1 << $bit)}]
    set switch_box($bit) [device kaglo_tank_switch$bit nfet_01v8 [list w $switch_finger \
        l $switch_length nf $fingers($bit)]]
}
set pullup_box [device kaglo_tank_pullup nfet_01v8 [list w $pullup_width l $pullup_length nf 1]]

# Magic extracts a snake as its fingers times l, less 4.29 um, plus 0.13 um for each finger; l is set so that
# the extracted length equals the schematic's.
proc snake_height {length fingers} {
    return [expr {2.0 * [snap_grid [expr {($length + 4.29 - 0.13 * $fingers) / $fingers / 2.0}]]}]
}
set resistor_type res_high_po_[string map {. p} [format %.2f $resistor_width]]
set resistor_box [device kaglo_tank_resistor $resistor_type [list w $resistor_width \
    l [snake_height $resistor_length $resistor_fingers] nx $resistor_fingers snake 1 guard 0]]

set inverter_n_box [device kaglo_tank_inverter_n nfet_01v8 [list w $inverter_n_width \
    l $inverter_length nf 1]]
set inverter_p_box [device kaglo_tank_inverter_p pfet_01v8 [list w $inverter_p_width \
    l $inverter_length nf 1]]
set rail_resistor_box [device kaglo_tank_rail_resistor $resistor_type [list w $resistor_width \
    l [snake_height $rail_resistor_length $rail_resistor_fingers] nx $rail_resistor_fingers snake 1 guard 0]]
set rail_sink_box [device kaglo_tank_rail_sink nfet_01v8 [list w $rail_sink_width l $rail_sink_length nf 1]]
set rail_capacitor_box [device kaglo_tank_rail_capacitor cap_mim_m3_1 [list w $rail_capacitor_side \
    l $rail_capacitor_side]]

# HALF CELL
# Drawn for the TANKP side, left of the axis at x = 0, and placed mirrored for TANKN.
# Its top edge, y = 0, faces the core and the tank coil.
load kaglo_tank_half -silent

# VTUNE LINE
set vtune_bottom -0.9
set vtune_top -0.5

# ARRAY GEOMETRY
set unit_half_w [half_width $unit_box]
set unit_half_h [half_height $unit_box]
set pitch_x [expr {2.0 * $unit_half_w + 1.2}]
set pitch_y [expr {2.0 * $unit_half_h + 1.2}]
set plate_left [expr {-$unit_half_w + 0.4}]
set plate_right [expr {-$unit_half_w + $unit_side}]
set plate_half [expr {$unit_side / 2.0 - 0.2}]
set contact_left [expr {$unit_half_w - 0.5}]
set contact_right [expr {$unit_half_w - 0.02}]
set contact_half [expr {$unit_side / 2.0 + 0.14}]
set side_left [expr {$unit_half_w + 0.32}]
set side_right [expr {$unit_half_w + 0.82}]
set columns [expr {[llength [lindex $bank_plan 0]] + 2}]
set rows [expr {[llength $bank_plan] + 2}]
set array_right [expr {-$axis_gap}]
set array_left [expr {$array_right - $columns * $pitch_x + 1.2}]
set array_middle [expr {($array_left + $array_right) / 2.0}]
for {set c 0} {$c < $columns} {incr c} {
    set unit_x($c) [expr {$array_left + $unit_half_w + $c * $pitch_x}]
}

# VARACTOR AND CENTRING CAPACITOR ROW
set varactor_half_h [half_height $varactor_box]
# The centring capacitors stand on their sides, with the bottom plate contact above or below.
set centring_half_w [half_height $centring_box]
set centring_half_h [half_width $centring_box]
set row_half [expr {max($varactor_half_h, $centring_half_h)}]
set row_y [expr {$vtune_bottom - 0.6 - $row_half}]
set varactor_x $array_middle
set bus_top [expr {$row_y - $row_half - 0.6}]
set bus_bottom [expr {$bus_top - $tank_wire}]
for {set r 0} {$r < $rows} {incr r} {
    set unit_y($r) [expr {$bus_bottom - 0.3 - $unit_half_h - $r * $pitch_y}]
}
set array_bottom [expr {$unit_y([expr {$rows - 1}]) - $unit_half_h}]

# CFP left of the axis and CFN right of it, 1.4 um apart (capm.11).
set centring_x [expr {-ceil(($centring_side + 1.6) * 100.0 - 1e-6) / 200.0}]
set link_end $centring_x

# VARACTOR
if {$varactor_x + [half_width $varactor_box] > $centring_x - $centring_half_w - 0.5} {
    error "varactor overlaps the centring capacitor; widen the unit array or fold the varactor"
}
place kaglo_tank_varactor $varactor_x $row_y
set varactor_columns [mos_columns $varactor_length $varactor_fingers]
set first [expr {$varactor_x + [lindex $varactor_columns 0]}]
set last [expr {$varactor_x + [lindex $varactor_columns end]}]
set finger_half [expr {$varactor_finger / 2.0}]
foreach column $varactor_columns {
    rect m1 [expr {$varactor_x + $column - 0.145}] [expr {$row_y - $finger_half}] \
        [expr {$varactor_x + $column + 0.145}] [expr {$row_y + $finger_half}]
    rect via1 [expr {$varactor_x + $column - 0.13}] [expr {$row_y - $finger_half + 0.03}] \
        [expr {$varactor_x + $column + 0.13}] [expr {$row_y + $finger_half - 0.03}]
}
rect m2 [expr {$first - 0.16}] [expr {$row_y - $finger_half}] [expr {$last + 0.16}] \
    [expr {$row_y + $finger_half}]
set gate_y [expr {$row_y + [gate_row $varactor_finger nfet]}]
foreach y [list $gate_y [expr {2.0 * $row_y - $gate_y}]] {
    rect m1 [expr {$first + 0.2}] [expr {$y - 0.115}] [expr {$last - 0.2}] [expr {$y + 0.115}]
}
set gate_x [expr {$varactor_x + ([lindex $varactor_columns 0] + [lindex $varactor_columns 1]) / 2.0}]
rect m1 [expr {$gate_x - 0.16}] [expr {$gate_y - 0.115}] [expr {$gate_x + 0.16}] [expr {$gate_y + 0.205}]
rect via1 [expr {$gate_x - 0.13}] [expr {$gate_y - 0.085}] [expr {$gate_x + 0.13}] [expr {$gate_y + 0.175}]
rect m2 [expr {$gate_x - 0.16}] [expr {$gate_y - 0.115}] [expr {$gate_x + 0.16}] $vtune_top

# Varactor ring to the cell's substrate ring.
set ring [ring_offset $varactor_box]
set ring_y [expr {$row_y + [lindex $ring 1]}]
rect mcon [expr {$varactor_x - [lindex $ring 0] + 0.3}] [expr {$ring_y - 0.085}] \
    [expr {$varactor_x + [lindex $ring 0] - 0.3}] [expr {$ring_y + 0.085}]
rect m1 [expr {$varactor_x - [lindex $ring 0] + 0.24}] [expr {$ring_y - 0.145}] \
    [expr {$varactor_x + [lindex $ring 0] - 0.24}] [expr {$ring_y + 0.145}]
rect m1 [expr {$varactor_x - [lindex $ring 0] + 0.24}] $ring_y [expr {$varactor_x - [lindex $ring 0] + 1.24}] 0.5

# Tank spine from the bus to the top edge, with cuts down to the varactor strap.
set spine_left [expr {$varactor_x - $tank_wire / 2.0}]
set spine_right [expr {$varactor_x + $tank_wire / 2.0}]
rect m4 $spine_left $bus_bottom $spine_right 0
rect via2 [expr {$spine_left + 0.2}] [expr {$row_y - $finger_half + 0.2}] [expr {$spine_right - 0.2}] \
    [expr {$row_y + $finger_half - 0.2}]
rect m3 [expr {$spine_left + 0.1}] [expr {$row_y - $finger_half + 0.1}] [expr {$spine_right - 0.1}] \
    [expr {$row_y + $finger_half - 0.1}]
rect via3 [expr {$spine_left + 0.2}] [expr {$row_y - $finger_half + 0.2}] [expr {$spine_right - 0.2}] \
    [expr {$row_y + $finger_half - 0.2}]

# Link from the spine to the top plate of CFP; the mirrored link reaches CFN.
rect m4 $spine_left [expr {$row_y - 0.75}] $link_end [expr {$row_y + 0.75}]

# TANK BUS
rect m4 $array_left $bus_bottom $array_right $bus_top

# UNIT ARRAY
# Columns hold one bit each, so each contact column is one wire; a column's second bit leaves
# by a side wire in the gap to the next column.
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set unit_net($r,$c) tank
        if {$r > 0 && $r < $rows - 1 && $c > 0 && $c < $columns - 1} {
            set bit [lindex $bank_plan [expr {$r - 1}] [expr {$c - 1}]]
            if {$bit ne "d"} {set unit_net($r,$c) $bit}
        }
        place kaglo_tank_unit $unit_x($c) $unit_y($r)
    }
}
for {set c 1} {$c < $columns - 1} {incr c} {
    set unit_net([expr {$rows - 1}],$c) $unit_net([expr {$rows - 2}],$c)
}

set tracks {}
set edge_wires {}
for {set c 0} {$c < $columns} {incr c} {
    set x $unit_x($c)
    set bottom_row [expr {$rows - 1}]
    set edge [expr {$c == 0 || $c == $columns - 1}]

    # Edge columns are dummies on VSS, wired down to the VSS bus after the switches are placed.
    if {$edge} {
        lappend edge_wires [expr {$x + $plate_left}] [expr {$unit_y(0) + $plate_half}] [expr {$x + $plate_right}] \
            [expr {$x + $contact_left}] [expr {$unit_y(0) + $contact_half}] [expr {$x + $contact_right}]
        continue
    }

    # Top plates: tank down to the last active row; the bottom dummy joins its contact wire.
    rect m4 [expr {$x + $plate_left}] [expr {$unit_y([expr {$bottom_row - 1}]) - $plate_half}] \
        [expr {$x + $plate_right}] $bus_top
    set bar_top [expr {$array_bottom - 0.3}]
    rect m4 [expr {$x + $plate_left}] [expr {$unit_y($bottom_row) + $plate_half}] \
        [expr {$x + $plate_right}] [expr {$bar_top - 0.5}]
    rect m4 [expr {$x + $plate_left}] [expr {$bar_top - 0.5}] [expr {$x + $contact_right}] $bar_top

    # Contact wires: runs of one net, top down.
    set runs {}
    set start 0
    for {set r 1} {$r <= $rows} {incr r} {
        if {$r == $rows || $unit_net($r,$c) ne $unit_net($start,$c)} {
            lappend runs [list $unit_net($start,$c) $start [expr {$r - 1}]]
            set start $r
        }
    }
    set count [llength $runs]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $runs $k] name from to
        set top [expr {$unit_y($from) + $contact_half}]
        set bottom [expr {$unit_y($to) - $contact_half}]
        if {$name eq "tank"} {
            if {$k != 0} {error "bank plan: dummy below an active unit in column $c"}
            rect m4 [expr {$x + $contact_left}] $bottom [expr {$x + $contact_right}] $bus_top
        } elseif {$k == $count - 1} {
            rect m4 [expr {$x + $contact_left}] $top [expr {$x + $contact_right}] $bottom
            lappend tracks [list $name [expr {$x + ($contact_left + $contact_right) / 2.0}]]
        } elseif {$k == $count - 2} {
            rect m4 [expr {$x + $contact_left}] $top [expr {$x + $contact_right}] $bottom
            rect m4 [expr {$x + $contact_right}] $top [expr {$x + $side_left}] $bottom
            rect m4 [expr {$x + $side_left}] $top [expr {$x + $side_right}] $array_bottom
            lappend tracks [list $name [expr {$x + ($side_left + $side_right) / 2.0}]]
        } else {
            error "bank plan: more than two bits in column $c"
        }
    }
}

# CHANNEL
# Horizontal met3 tracks, one for each bit, kept 1.34 um from the unit capacitors (capm.11).
set channel_top [expr {$unit_y([expr {$rows - 1}]) - $unit_side / 2.0 - 1.4}]
for {set bit 3} {$bit >= 0} {incr bit -1} {
    set track_y($bit) [expr {$channel_top - (3 - $bit) * $line_pitch - $line_width / 2.0}]
    set track_ends($bit) {}
}
foreach track $tracks {
    lassign $track bit x
    rect m4 [expr {$x - 0.24}] [expr {$array_bottom + 0.3}] [expr {$x + 0.24}] [expr {$track_y($bit) - 0.25}]
    patch via3 $x $track_y($bit) 0.32 0.32
    patch m3 $x $track_y($bit) 0.5 $line_width
    lappend track_ends($bit) $x
}

# SWITCH LANES
# Lanes from the axis outwards: bit 0 next to the channel lines, bit 3 outside.
set channel_half [expr {3.5 * $channel_pitch + 0.15}]
set resistor_half_w [half_width $resistor_box]
set resistor_half_h [half_height $resistor_box]
set lane_right [expr {-$channel_half - 0.6}]
set switch_half_h 0
for {set bit 0} {$bit < 4} {incr bit} {
    set switch_half_h [expr {max($switch_half_h, [half_height $switch_box($bit)])}]
}
set switch_y [expr {$track_y(0) - $line_width / 2.0 - 0.6 - $switch_half_h}]
for {set bit 0} {$bit < 4} {incr bit} {
    set switch_w [expr {2.0 * [half_width $switch_box($bit)]}]
    set lane_width [expr {max($switch_w + 0.7, 2.0 * $resistor_half_w + 1.7)}]
    set line_x($bit) [expr {$lane_right - 0.3}]
    set switch_x($bit) [expr {$lane_right - 0.7 - $switch_w / 2.0}]
    set lane_left($bit) [expr {$lane_right - $lane_width}]
    set lane_right [expr {$lane_left($bit) - 0.5}]
}
set half_left [expr {min($array_left, $lane_left(3)) - 0.5}]
rect m2 $half_left $vtune_bottom 0 $vtune_top

# SWITCHES
set gate_line_top [expr {$switch_y - $switch_half_h - 0.6}]
for {set bit 0} {$bit < 4} {incr bit} {
    set gate_line_y($bit) [expr {$gate_line_top - $bit * $line_pitch - $line_width / 2.0}]
}
set strap_half [expr {$switch_finger / 2.0}]
set upper_bottom [expr {$switch_y + $strap_half - 0.33 - 0.03}]
set upper_top [expr {$switch_y + $strap_half}]
set lower_bottom [expr {$switch_y - $strap_half}]
set lower_top [expr {$switch_y - $strap_half + 0.33 + 0.03}]
for {set bit 0} {$bit < 4} {incr bit} {
    set x $switch_x($bit)
    place kaglo_tank_switch$bit $x $switch_y
    set cols [mos_columns $switch_length $fingers($bit)]
    set count [llength $cols]

    # Odd columns drain to X, even columns source to VSS.
    for {set j 0} {$j < $count} {incr j} {
        set cx [expr {$x + [lindex $cols $j]}]
        if {$j % 2} {
            set low [expr {$upper_bottom + 0.035}]
            set high [expr {$upper_top - 0.03}]
        } else {
            set low [expr {$lower_bottom + 0.03}]
            set high [expr {$lower_top - 0.035}]
        }
        rect m1 [expr {$cx - 0.145}] [expr {$low - 0.03}] [expr {$cx + 0.145}] [expr {$high + 0.03}]
        rect via1 [expr {$cx - 0.13}] $low [expr {$cx + 0.13}] $high
    }
    set first [expr {$x + [lindex $cols 0]}]
    set last [expr {$x + [lindex $cols end]}]
    rect m2 [expr {$x + [lindex $cols 1] - 0.16}] $upper_bottom [expr {$x + [lindex $cols end-1] + 0.16}] $upper_top
    set ring [ring_offset $switch_box($bit)]
    set ring_x [expr {$x + [lindex $ring 0]}]
    rect m2 [expr {$first - 0.16}] $lower_bottom [expr {$ring_x + 0.16}] $lower_top
    for {set j 1} {$j < $count} {incr j 2} {
        patch via2 [expr {$x + [lindex $cols $j]}] [expr {($lower_bottom + $lower_top) / 2.0}] 0.28 0.28
    }
    set lower_y [expr {($lower_bottom + $lower_top) / 2.0}]
    patch mcon $ring_x $lower_y 0.17 0.17
    patch m1 $ring_x $lower_y 0.32 0.32
    patch via1 $ring_x $lower_y 0.26 0.26

    # Gate rows joined outside the first column, and dropped to the GATE line.
    set row [gate_row $switch_finger nfet]
    set link_x [expr {$first - 0.6}]
    foreach side {1 -1} {
        set y [expr {$switch_y + $side * $row}]
        rect m1 [expr {$link_x - 0.115}] [expr {$y - 0.115}] [expr {$last - 0.2}] [expr {$y + 0.115}]
    }
    rect m1 [expr {$link_x - 0.115}] [expr {$switch_y - $row}] [expr {$link_x + 0.115}] [expr {$switch_y + $row}]
    set drop_y [expr {$switch_y - $row}]
    patch m1 $link_x $drop_y 0.32 0.32
    patch via1 $link_x $drop_y 0.26 0.26
    rect m2 [expr {$link_x - 0.16}] [expr {$drop_y + 0.16}] [expr {$link_x + 0.16}] \
        [expr {$gate_line_y($bit) - 0.2}]
    stack $link_x $gate_line_y($bit) m2 m3
    rect m3 [expr {$link_x - 0.2}] [expr {$gate_line_y($bit) - $line_width / 2.0}] 0 \
        [expr {$gate_line_y($bit) + $line_width / 2.0}]

    # Drain riser to the track.
    rect m2 [expr {$x - 0.2}] $upper_bottom [expr {$x + 0.2}] [expr {$track_y($bit) + 0.2}]
    stack $x $track_y($bit) m2 m3
    lappend track_ends($bit) $x $line_x($bit)
}

# VSS bus over the switch sources, from the ring to the axis.
set vss_bus_bottom [expr {$switch_y - $switch_half_h}]
rect m3 [expr {$half_left - 0.5}] $vss_bus_bottom 0 $lower_top
set vss_bus_y [expr {($vss_bus_bottom + $lower_top) / 2.0}]
foreach {left top right} $edge_wires {
    rect m4 $left $top $right [expr {$vss_bus_y - 0.25}]
    patch via3 [expr {($left + $right) / 2.0}] $vss_bus_y 0.32 0.32
}

# TRACKS
for {set bit 0} {$bit < 4} {incr bit} {
    set ends [lsort -real $track_ends($bit)]
    rect m3 [expr {[lindex $ends 0] - 0.25}] [expr {$track_y($bit) - $line_width / 2.0}] \
        [expr {[lindex $ends end] + 0.25}] [expr {$track_y($bit) + $line_width / 2.0}]
}

# RESISTORS AND PULL-UPS
set resistor_y [expr {$gate_line_y(3) - $line_width / 2.0 - 0.8 - $resistor_half_h}]
set pullup_half_h [half_height $pullup_box]
set pullup_y [expr {$resistor_y - $resistor_half_h - 0.8 - $pullup_half_h}]
set pullup_ring [ring_offset $pullup_box]
set lines_top [expr {$pullup_y - $pullup_half_h - 0.6}]
foreach {name index} {VDDRF 0 VSS 1 BANKB0 2 BANKB1 3 BANKB2 4 BANKB3 5} {
    set line_y($name) [expr {$lines_top - $index * $line_pitch - $line_width / 2.0}]
}
for {set bit 0} {$bit < 4} {incr bit} {
    set top_x $line_x($bit)
    set x [expr {$top_x + 0.175 - $resistor_half_w}]
    place kaglo_tank_resistor $x $resistor_y
    set top_y [expr {$resistor_y + $resistor_half_h - 1.08}]
    set bottom_x [expr {$x - $resistor_half_w + 0.175}]
    set bottom_y [expr {$resistor_y - $resistor_half_h + 1.08}]
    foreach {ex ey} [list $top_x $top_y $bottom_x $bottom_y] {
        rect mcon [expr {$ex - 0.085}] [expr {$ey - 0.8}] [expr {$ex + 0.085}] [expr {$ey + 0.8}]
        rect m1 [expr {$ex - 0.145}] [expr {$ey - 0.86}] [expr {$ex + 0.145}] [expr {$ey + 0.86}]
        rect via1 [expr {$ex - 0.13}] [expr {$ey - 0.5}] [expr {$ex + 0.13}] [expr {$ey + 0.5}]
    }

    # X wire from the track down to the top of the resistor.
    rect m2 [expr {$top_x - 0.16}] [expr {$top_y - 0.53}] [expr {$top_x + 0.16}] $track_y($bit)
    stack $top_x $track_y($bit) m2 m3

    # Pull-up: source up to the resistor, drain down to VDDRF, gate out right to BANKB.
    set mx [expr {$bottom_x - 0.22}]
    place kaglo_tank_pullup $mx $pullup_y
    set cols [mos_columns $pullup_length 1]
    set drain_x [expr {$mx + [lindex $cols 0]}]
    set source_x [expr {$mx + [lindex $cols 1]}]
    foreach cx [list $drain_x $source_x] {
        patch m1 $cx $pullup_y 0.29 $pullup_width
        patch via1 $cx $pullup_y 0.26 [expr {$pullup_width - 0.06}]
    }
    rect m2 [expr {$source_x - 0.13}] [expr {$pullup_y - 0.21}] [expr {$source_x + 0.13}] [expr {$bottom_y + 0.53}]
    rect m2 [expr {$drain_x - 0.13}] [expr {$pullup_y + 0.21}] [expr {$drain_x + 0.13}] [expr {$line_y(VDDRF) - 0.2}]
    stack $drain_x $line_y(VDDRF) m2 m3
    set gy [expr {$pullup_y + [gate_row $pullup_width nfet]}]
    set gx [expr {$mx + [lindex $pullup_ring 0] + 0.45}]
    rect m1 [expr {$mx - 0.145}] [expr {$gy - 0.115}] $gx [expr {$gy + 0.115}]
    patch m1 $gx $gy 0.32 0.32
    patch via1 $gx $gy 0.26 0.26
    set spare_y [expr {$pullup_y - [gate_row $pullup_width nfet]}]
    rect m1 [expr {$mx - 0.145}] [expr {$spare_y - 0.115}] [expr {$mx + 0.5}] [expr {$spare_y + 0.115}]
    rect m2 [expr {$gx - 0.16}] [expr {$gy + 0.16}] [expr {$gx + 0.16}] [expr {$line_y(BANKB$bit) - 0.2}]
    stack $gx $line_y(BANKB$bit) m2 m3
    line BANKB$bit [expr {$gx - 0.2}] 0

    # Pull-up ring to VSS.
    set tie_x [expr {$mx + 0.5}]
    set tie_y [expr {$pullup_y - [lindex $pullup_ring 1]}]
    stack $tie_x $tie_y li m2
    rect m2 [expr {$tie_x - 0.16}] $tie_y [expr {$tie_x + 0.16}] [expr {$line_y(VSS) - 0.2}]
    stack $tie_x $line_y(VSS) m2 m3
}
line VDDRF [expr {$half_left - 0.5}] 0
line VSS [expr {$half_left - 0.5}] 0
set half_bottom [expr {$line_y(BANKB3) - $line_width / 2.0}]

# TOP CELL
load kaglo_tank -silent
place kaglo_tank_half 0 0
place kaglo_tank_half 0 0 h
set cell_left [expr {$half_left - 1.5}]
set cell_right [expr {-$cell_left}]
set cell_top 0.8

# CENTRING CAPACITORS
# CFN is CFP turned half a turn about the axis, so that each bottom plate contact strip (below CFP,
# above CFN) runs straight into the other top plate. A mirrored pair would need a crossing at the axis.
place kaglo_tank_centring $centring_x $row_y 90
place kaglo_tank_centring [expr {-$centring_x}] $row_y 270
set strip_outer [expr {$centring_half_h - 0.02}]
set strip_inner [expr {$centring_half_h - 0.8}]
rect m4 $centring_x [expr {$row_y + $strip_inner}] [expr {-$centring_x}] [expr {$row_y + $strip_outer}]
rect m4 $centring_x [expr {$row_y - $strip_outer}] [expr {-$centring_x}] [expr {$row_y - $strip_inner}]

# CONTROL LINES BETWEEN THE HALVES
# Vertical met2, from the drivers up to the lines that cross the axis in both halves.
set channel_nets {BANKB1 GATE1 BANKB0 GATE0 GATE2 BANKB2 GATE3 BANKB3}
for {set k 0} {$k < 8} {incr k} {
    set channel_x([lindex $channel_nets $k]) [expr {($k - 3.5) * $channel_pitch}]
}

# DRIVERS
# Below the halves, so that a change here moves nothing above. Each bit has an input inverter
# (BANK to BANKB, on VDD) and a gate driver (BANKB to GATE, on RAIL); the gate driver sits between
# its input inverter and the channel, so that the BANKB jog passes over its input.
set inverter_n_half_h [half_height $inverter_n_box]
set inverter_p_half_h [half_height $inverter_p_box]
set inverter_n_ring [ring_offset $inverter_n_box]
set inverter_p_ring [ring_offset $inverter_p_box]
set drivers_top [expr {$half_bottom - 0.8}]
for {set level 0} {$level < 4} {incr level} {
    set jog_y($level) [expr {$drivers_top - $line_width / 2.0 - $level * $line_pitch}]
}
set vdd_y [expr {$jog_y(3) - $line_pitch}]
set rail_y [expr {$vdd_y - $line_pitch}]
set inverter_p_y [expr {$rail_y - $line_width / 2.0 - 0.6 - $inverter_p_half_h}]
set inverter_n_y [expr {$inverter_p_y - $inverter_p_half_h - 0.5 - $inverter_n_half_h}]
set vss_y [expr {$inverter_n_y - $inverter_n_half_h - 0.6 - $line_width / 2.0}]
set device_half_w 0
foreach box [list $inverter_n_box $inverter_p_box] {
    set device_half_w [expr {max($device_half_w, [half_width $box])}]
}
set device_step [expr {2.0 * $device_half_w + 1.6}]
set inner_x [expr {$channel_half + 0.8 + $device_half_w}]
set drivers_right [expr {$inner_x + 3 * $device_step + $device_half_w}]

# RAIL CAPACITOR
# Right of the drivers and 1.4 um under the halves' lowest line (capm.11), bottom plate contact outwards.
set capacitor_half_w [half_width $rail_capacitor_box]
set capacitor_half_h [half_height $rail_capacitor_box]
set capacitor_x [expr {$cell_right - $ring_width - 0.4 - $capacitor_half_w}]
set capacitor_y [expr {$half_bottom - 1.2 - $capacitor_half_h}]
set capacitor_plate_left [expr {$capacitor_x - $capacitor_half_w + 0.2}]
if {$capacitor_plate_left - 1.4 < $drivers_right} {
    error "rail capacitor overlaps the drivers; widen the cell or move the capacitor"
}
if {$rail_y < $capacitor_y - $capacitor_half_h + 1.0} {
    error "RAIL line misses the rail capacitor's top plate"
}
# The rail sink runs in a row of its own under the drivers and the capacitor, across the whole cell.
set sink_half_w [half_width $rail_sink_box]
set sink_half_h [half_height $rail_sink_box]
set sink_y [expr {min($vss_y - $line_width / 2.0, $capacitor_y - $capacitor_half_h) - 0.6 - $sink_half_h}]
set sink_pitch [expr {2.0 * $sink_half_w + 0.2}]
if {$rail_sink_count * $sink_pitch > 2.0 * (-$cell_left - $ring_width - 0.6)} {
    error "rail sink row is wider than the cell"
}
set cell_bottom [expr {$sink_y - $sink_half_h - 0.6 - $ring_width}]

# Input inverters and gate drivers: bit, side, BANKB level, GATE level. GATE0 and GATE2 are
# neighbours in the channel, so they turn in at different levels.
set cols [mos_columns $inverter_length 1]
foreach {bit side bankb_level gate_level} {0 -1 0 1 1 -1 2 3 2 1 1 0 3 1 3 2} {
    set slot [expr {2 * ($bit % 2)}]
    set driver_x(gate) [expr {$side * ($inner_x + $slot * $device_step)}]
    set driver_x(input) [expr {$side * ($inner_x + ($slot + 1) * $device_step)}]
    foreach role {input gate} {
        set x $driver_x($role)
        place kaglo_tank_inverter_n $x $inverter_n_y
        place kaglo_tank_inverter_p $x $inverter_p_y
        set drain_x [expr {$x + [lindex $cols 0]}]
        set source_x [expr {$x + [lindex $cols 1]}]
        foreach {y width} [list $inverter_n_y $inverter_n_width $inverter_p_y $inverter_p_width] {
            foreach cx [list $drain_x $source_x] {
                patch m1 $cx $y 0.29 $width
                patch via1 $cx $y 0.26 [expr {$width - 0.06}]
            }
        }

        # Gates joined between the two devices; the spare contacts get enough met1 area.
        set n_gate [expr {$inverter_n_y + [gate_row $inverter_n_width nfet]}]
        set p_gate [expr {$inverter_p_y - [gate_row $inverter_p_width pfet]}]
        rect m1 [expr {$x - 0.145}] [expr {$n_gate - 0.115}] [expr {$x + 0.145}] [expr {$p_gate + 0.115}]
        set n_spare [expr {$inverter_n_y - [gate_row $inverter_n_width nfet]}]
        set p_spare [expr {$inverter_p_y + [gate_row $inverter_p_width pfet]}]
        rect m1 [expr {$x - 0.5}] [expr {$n_spare - 0.115}] [expr {$x + 0.145}] [expr {$n_spare + 0.115}]
        rect m1 [expr {$x - 0.5}] [expr {$p_spare - 0.115}] [expr {$x + 0.145}] [expr {$p_spare + 0.115}]
        set middle [expr {($n_gate + $p_gate) / 2.0}]
        set input_x($role) [expr {$x + 0.9}]
        rect m1 $x [expr {$middle - 0.115}] $input_x($role) [expr {$middle + 0.115}]
        stack $input_x($role) $middle m1 m2
        set output_x($role) $drain_x

        # Output riser, n source and n ring to VSS.
        set level [expr {$role eq "input" ? $bankb_level : $gate_level}]
        rect m2 [expr {$drain_x - 0.13}] [expr {$inverter_n_y - $inverter_n_width / 2.0}] \
            [expr {$drain_x + 0.13}] $jog_y($level)
        stack $drain_x $jog_y($level) m2 m3
        rect m2 [expr {$source_x - 0.13}] [expr {$inverter_n_y + $inverter_n_width / 2.0}] \
            [expr {$source_x + 0.13}] $vss_y
        stack [expr {$source_x + 0.12}] $vss_y m2 m3
        set tie_x [expr {$x + [lindex $inverter_n_ring 0]}]
        rect m1 $source_x [expr {$inverter_n_y - 0.115}] $tie_x [expr {$inverter_n_y + 0.115}]
        stack $tie_x $inverter_n_y li m1

        # p source to VDD or RAIL; the n-well stays on VDD.
        set supply_y [expr {$role eq "input" ? $vdd_y : $rail_y}]
        rect m2 [expr {$source_x - 0.13}] [expr {$inverter_p_y - $inverter_p_width / 2.0}] \
            [expr {$source_x + 0.13}] $supply_y
        stack [expr {$source_x + 0.12}] $supply_y m2 m3
        if {$role eq "input"} {
            set tie_x [expr {$x + [lindex $inverter_p_ring 0]}]
            rect m1 $source_x [expr {$inverter_p_y - 0.115}] $tie_x [expr {$inverter_p_y + 0.115}]
            stack $tie_x $inverter_p_y li m1
        } else {
            set tie_x [expr {$x - [lindex $inverter_p_ring 0]}]
            stack $tie_x $inverter_p_y li m2
            rect m2 [expr {$tie_x - 0.16}] $inverter_p_y [expr {$tie_x + 0.16}] $vdd_y
            stack $tie_x $vdd_y m2 m3
        }
    }

    # BANK up from the bottom edge; BANKB jog over the gate driver's input; GATE jog.
    rect m2 [expr {$input_x(input) - 0.16}] $cell_bottom [expr {$input_x(input) + 0.16}] $middle
    set bank_x($bit) $input_x(input)
    rect m2 [expr {$input_x(gate) - 0.16}] $middle [expr {$input_x(gate) + 0.16}] $jog_y($bankb_level)
    stack $input_x(gate) $jog_y($bankb_level) m2 m3
    foreach {net from level} [list BANKB$bit $output_x(input) $bankb_level GATE$bit $output_x(gate) $gate_level] {
        set to $channel_x($net)
        stack $to $jog_y($level) m2 m3
        rect m3 $from [expr {$jog_y($level) - $line_width / 2.0}] $to [expr {$jog_y($level) + $line_width / 2.0}]
        rect m2 [expr {$to - 0.15}] $jog_y($level) [expr {$to + 0.15}] \
            [expr {$net eq "GATE$bit" ? $gate_line_y($bit) : $line_y($net)}]
    }
    stack $channel_x(GATE$bit) $gate_line_y($bit) m2 m3
    stack $channel_x(BANKB$bit) $line_y(BANKB$bit) m2 m3
}

# RAIL RESISTOR
# Left of the drivers: top end to VDD, bottom end down to RAIL and the sink.
set rail_resistor_half_w [half_width $rail_resistor_box]
set rail_resistor_half_h [half_height $rail_resistor_box]
set rail_resistor_x [expr {$cell_left + $ring_width + 2.2 + $rail_resistor_half_w}]
set rail_resistor_y [expr {$drivers_top - 0.6 - $rail_resistor_half_h}]
if {$rail_resistor_x + $rail_resistor_half_w + 0.8 > -$drivers_right} {
    error "rail resistor overlaps the drivers"
}
if {$rail_resistor_y - $rail_resistor_half_h < $sink_y + $sink_half_h + 0.6} {
    error "rail resistor overlaps the sink row"
}
place kaglo_tank_rail_resistor $rail_resistor_x $rail_resistor_y
set top_x [expr {$rail_resistor_x + $rail_resistor_half_w - 0.175}]
set top_y [expr {$rail_resistor_y + $rail_resistor_half_h - 1.08}]
set rail_x [expr {$rail_resistor_x - $rail_resistor_half_w + 0.175}]
set bottom_y [expr {$rail_resistor_y - $rail_resistor_half_h + 1.08}]
foreach {ex ey} [list $top_x $top_y $rail_x $bottom_y] {
    rect mcon [expr {$ex - 0.085}] [expr {$ey - 0.8}] [expr {$ex + 0.085}] [expr {$ey + 0.8}]
    rect m1 [expr {$ex - 0.145}] [expr {$ey - 0.86}] [expr {$ex + 0.145}] [expr {$ey + 0.86}]
    rect via1 [expr {$ex - 0.13}] [expr {$ey - 0.5}] [expr {$ex + 0.13}] [expr {$ey + 0.5}]
}
rect m2 [expr {$top_x - 0.16}] $vdd_y [expr {$top_x + 0.16}] [expr {$top_y + 0.53}]
stack $top_x $vdd_y m2 m3
rect m2 [expr {$rail_x - 0.16}] $sink_y [expr {$rail_x + 0.16}] $rail_y
stack $rail_x $rail_y m2 m3

# RAIL SINK
# Four long nfets in series from RAIL to VSS, their gate strips joined by one met1 line up to VDD.
set sink_left [expr {-($rail_sink_count - 1) / 2.0 * $sink_pitch}]
set sink_ring [ring_offset $rail_sink_box]
set contact_x [expr {$sink_half_w - 0.835}]
set sink_gate_y [expr {$sink_y + $rail_sink_width / 2.0 + 0.275}]
set gate_x [expr {$cell_left + $ring_width + 0.9}]
for {set index 0} {$index < $rail_sink_count} {incr index} {
    set x [expr {$sink_left + $index * $sink_pitch}]
    place kaglo_tank_rail_sink $x $sink_y
    # Ring down to the cell's ring.
    set tie_y [expr {$sink_y - [lindex $sink_ring 1]}]
    rect li [expr {$x - 0.5}] [expr {$cell_bottom + 0.1}] [expr {$x + 0.5}] $tie_y
    if {$index > 0} {
        rect m1 [expr {$x - $sink_pitch + $contact_x}] [expr {$sink_y - 0.115}] [expr {$x - $contact_x}] \
            [expr {$sink_y + 0.115}]
    }
}
set first_drain [expr {$sink_left - $contact_x}]
rect m1 [expr {$first_drain - 0.1}] [expr {$sink_y - 0.115}] [expr {$rail_x + 0.1}] [expr {$sink_y + 0.115}]
stack $rail_x $sink_y m1 m2
set last_source [expr {$sink_left + ($rail_sink_count - 1) * $sink_pitch + $contact_x}]
set ring_x [expr {$cell_left + $ring_width / 2.0}]
rect m1 [expr {$last_source - 0.1}] [expr {$sink_y - 0.115}] [expr {-$ring_x}] [expr {$sink_y + 0.115}]
rect m1 $gate_x [expr {$sink_gate_y - 0.115}] [expr {$last_source - 0.2}] [expr {$sink_gate_y + 0.115}]
stack $gate_x $sink_gate_y m1 m2
rect m2 [expr {$gate_x - 0.16}] $sink_gate_y [expr {$gate_x + 0.16}] $vdd_y
stack $gate_x $vdd_y m2 m3

# CR: top plate to RAIL by met4, bottom plate contact to the right side of the ring.
place kaglo_tank_rail_capacitor $capacitor_x $capacitor_y
set rail_end [expr {$capacitor_plate_left - 1.4 - 0.25}]
stack $rail_end $rail_y m3 m4
rect m4 [expr {$rail_end - 0.25}] [expr {$rail_y - 0.25}] $capacitor_x [expr {$rail_y + 0.25}]
rect m4 [expr {$capacitor_x + $capacitor_half_w - 0.5}] [expr {$capacitor_y - 0.25}] [expr {-$ring_x}] \
    [expr {$capacitor_y + 0.25}]
stack [expr {-$ring_x}] $capacitor_y m1 m4

# Driver lines: VDD from the left edge, RAIL from the rail resistor to CR, VSS from the left side of the ring.
rect m3 $cell_left [expr {$vdd_y - $line_width / 2.0}] $drivers_right [expr {$vdd_y + $line_width / 2.0}]
rect m3 [expr {$rail_x - 0.25}] [expr {$rail_y - $line_width / 2.0}] $rail_end [expr {$rail_y + $line_width / 2.0}]
rect m3 $ring_x [expr {$vss_y - $line_width / 2.0}] $drivers_right [expr {$vss_y + $line_width / 2.0}]

# SUBSTRATE RING
ring_band $cell_left [expr {$cell_top - $ring_width}] $cell_right $cell_top
ring_band $cell_left $cell_bottom $cell_right [expr {$cell_bottom + $ring_width}]
ring_band $cell_left $cell_bottom [expr {$cell_left + $ring_width}] $cell_top
ring_band [expr {$cell_right - $ring_width}] $cell_bottom $cell_right $cell_top

# SUPPLY AND EDGE LINES
foreach side {-1 1} {
    set edge [expr {$side * $cell_left}]
    set inner [expr {$side * ($half_left - 0.5)}]
    rect m2 [expr {$side * $half_left}] $vtune_bottom $edge $vtune_top
    line VDDRF $inner $edge
    foreach y [list $vss_bus_y $line_y(VSS)] {
        rect m3 $inner [expr {$y - $line_width / 2.0}] [expr {$side * $ring_x}] [expr {$y + $line_width / 2.0}]
        stack [expr {$side * $ring_x}] $y m1 m3
    }
    rect m4 [expr {$side * $spine_left}] 0 [expr {$side * $spine_right}] $cell_top
}
stack $ring_x $vss_y m1 m3

# PORTS
label_port TANKP m4 $spine_left [expr {$cell_top - $ring_width}] $spine_right $cell_top
label_port TANKN m4 [expr {-$spine_right}] [expr {$cell_top - $ring_width}] [expr {-$spine_left}] $cell_top
label_port VTUNE m2 $cell_left $vtune_bottom [expr {$cell_left + $ring_width}] $vtune_top
for {set bit 0} {$bit < 4} {incr bit} {
    set x $bank_x($bit)
    label_port BANK$bit m2 [expr {$x - 0.16}] $cell_bottom [expr {$x + 0.16}] [expr {$cell_bottom + $ring_width}]
}
label_port VDDRF m3 $cell_left [expr {$line_y(VDDRF) - $line_width / 2.0}] [expr {$cell_left + $ring_width}] \
    [expr {$line_y(VDDRF) + $line_width / 2.0}]
label_port VDD m3 $cell_left [expr {$vdd_y - $line_width / 2.0}] [expr {$cell_left + $ring_width}] \
    [expr {$vdd_y + $line_width / 2.0}]
set ring_metal_y [expr {$cell_bottom + $ring_width / 2.0}]
label_port VSS m1 -1.0 [expr {$ring_metal_y - 0.175}] 1.0 [expr {$ring_metal_y + 0.175}]

# OUTPUT
file mkdir [file dirname $output]
gds write $output
}
}

if {[catch build message]} {
    puts stderr "kaglo_tank: $message"
    exit 1
}
quit -noprompt
