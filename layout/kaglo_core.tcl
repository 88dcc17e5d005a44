# SIZES
# Same values as xschem/kaglo_core.sch.
set pair_width 17.6          ;# W of M1 and of M2, um
set pair_length 0.15
set pair_fingers 4
set mim_width 16.0           ;# C1, C2
set mim_length 16.0
set resistor_width 0.35      ;# R1, R2
set resistor_length 20.0

# DRAWING CHOICES
set unit_fingers 2           ;# fingers in each interdigitated unit, even
set dummy_fingers 2          ;# fingers in the dummy at each end of the row
set unit_gap 1.0             ;# diffusion gap between units, which face each other with sources of opposite sides
set tank_wire 2.0            ;# TANKP, TANKN, SRCP and SRCN buses and risers
set gate_wire 1.0            ;# GP and GN buses and risers
set bias_wire 0.5
set ring_metal 0.6           ;# met1 width of the substrate ring
set bus_gap 1.0              ;# between the near and far bus of a pair, to cut their coupling
set via_span 1.2             ;# length of the cut column on each drain and source contact

set root [file normalize [file join [file dirname [info script]] ..]]
set output [file join $root build layout kaglo_core.gds]

# HELPERS
source [file join $root layout drawing.tcl]

# Cuts centred at (x, y) with the kit's own enclosures; the smallest size holds one cut.
proc via {type x y {width 0} {height 0}} {
    set size [dict get {via1 0.26 via2 0.28 via3 0.32} $type]
    set width [expr {max($width, $size) / 2.0}]
    set height [expr {max($height, $size) / 2.0}]
    area [expr {$x - $width}] [expr {$y - $height}] [expr {$x + $width}] [expr {$y + $height}]
    sky130::${type}_draw
}

# Cuts over the overlap of two wires that already extend past this area.
proc via_area {type x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $type
}

proc device {name generator parameters} {
    cellname create $name
    pushstack $name
    set values [dict merge [sky130::${generator}_defaults] $parameters]
    sky130::${generator}_draw $values
    popstack
    load $name
    select top cell
    set bounds [box values]
    load kaglo_core
    return [lmap value $bounds {magic::i2u $value}]
}

proc place {cell x y {orientation ""}} {
    set x [snap_grid $x]
    set y [snap_grid $y]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um {*}$orientation
    select clear
}

proc pin {name layer index x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

proc draw {} {
    global pair_width pair_length pair_fingers mim_width mim_length resistor_width resistor_length
    global unit_fingers dummy_fingers unit_gap tank_wire gate_wire bias_wire ring_metal bus_gap via_span output

    # CHECKS
    if {$unit_fingers % 2 != 0 || $pair_fingers % $unit_fingers != 0} {
        error "pair_fingers ($pair_fingers) must be a multiple of the even unit_fingers ($unit_fingers)"
    }
    set units [expr {$pair_fingers / $unit_fingers}]
    # An odd count of units of each device leaves the drawn row unmatched to the schematic (seen with six fingers).
    if {$units < 2 || $units % 2 != 0} {
        error "the row needs an even number of units of each device, not $units"
    }
    set finger_width [expr {double($pair_width) / $pair_fingers}]
    set via_height 0.33      ;# drain cuts start this far above the row's centre line, source cuts as far below
    set via_span [expr {max(0.26, min($via_span, $finger_width / 2.0 - $via_height - 0.07))}]
    if {$finger_width / 2.0 < $via_height + 0.13} {
        error "finger width $finger_width um leaves no room for the drain and source cuts"
    }
    set via_center [expr {$via_height - 0.13 + $via_span / 2.0}]

    cellname create kaglo_core
    load kaglo_core

    # DEVICES
    # Every finger takes a gate contact at both ends. Below 0.26 um (min_allc of nfet_01v8) the kit would
    # alternate them, so the finger pitch is stretched to that of a 0.26 um gate, where both fit.
    set contacts [list min_allc 0 min_effl [expr {max($pair_length, 0.26)}] topc 1 botc 1]
    set unit_bounds [device kaglo_core_pair_unit sky130_fd_pr__nfet_01v8 [list \
        w $finger_width l $pair_length nf $unit_fingers guard 0 {*}$contacts]]
    set dummy_bounds [device kaglo_core_pair_dummy sky130_fd_pr__nfet_01v8 [list \
        w $finger_width l $pair_length nf $dummy_fingers guard 0 {*}$contacts]]
    set mim_bounds [device kaglo_core_mim sky130_fd_pr__cap_mim_m3_1 [list \
        w $mim_width l $mim_length]]
    # The kit draws res_high_po in fixed widths, named like 0p35.
    set resistor_generator sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $resistor_width]]
    if {[info commands sky130::${resistor_generator}_draw] eq ""} {
        error "the kit has no res_high_po of width $resistor_width um"
    }
    set resistor_bounds [device kaglo_core_resistor $resistor_generator [list \
        w $resistor_width l $resistor_length guard 0]]

    # Contact pitch, read back from the unit: the diffusion ends one contact half and one surround past the last contact.
    set contact_edge [expr {[dict get $sky130::ruleset contact_size] / 2.0 + [dict get $sky130::ruleset diff_surround]}]
    set unit_half [lindex $unit_bounds 2]
    set dummy_half [lindex $dummy_bounds 2]
    set pitch [expr {2.0 * ($unit_half - $contact_edge) / $unit_fingers}]
    set pad_y [expr {$finger_width / 2.0 + [dict get $sky130::ruleset gate_to_polycont]}]

    # Units and dummies share one diffusion gap, so every unit sees the same neighbours.
    set unit_step [snap_grid [expr {2.0 * $unit_half + $unit_gap}]]
    set riser_half 0.25
    set diffusion_gap [expr {$unit_step - 2.0 * $unit_half}]
    set row_half [expr {($units * 2 - 1) * $unit_step / 2.0 + $unit_half}]
    set dummy_x [expr {$row_half + $diffusion_gap + $dummy_half}]
    set dummy_outer [expr {$dummy_x + $dummy_half}]

    # Columns beyond the dummies: substrate tap, gate riser, then tank and source risers.
    set tap_x [expr {$dummy_outer + 0.5}]
    set gate_column [expr {$tap_x + 0.3 + $gate_wire / 2.0}]
    set tank_column [expr {$gate_column + $gate_wire / 2.0 + 0.6 + $tank_wire / 2.0}]

    # Levels above the row; the source side is their mirror image below.
    set near_gate [expr {$pad_y + 0.115 + 0.5 + $gate_wire / 2.0}]
    set far_gate [expr {$near_gate + $gate_wire + $bus_gap}]
    set near_tank [expr {$far_gate + $gate_wire / 2.0 + 0.6 + $tank_wire / 2.0}]
    set far_tank [expr {$near_tank + $tank_wire + $bus_gap}]
    set resistor_half_width [expr {max(abs([lindex $resistor_bounds 0]), abs([lindex $resistor_bounds 2])) + 0.46}]
    set resistor_half_length [expr {max(abs([lindex $resistor_bounds 1]), abs([lindex $resistor_bounds 3])) + 0.2}]
    set terminal [expr {$resistor_half_length - 1.25}]
    set mim_half_width [lindex $mim_bounds 2]
    set mim_half_height [lindex $mim_bounds 3]
    set plate_inset 0.395    ;# from the bottom plate's edge to the top plate's

    # Each coupling capacitor stands beside the row, just outside its tank riser, with its top plate level with the far
    # tank bus, which runs straight into it. Its gate resistor stands outside it, and VBIAS runs under the source buses.
    set tank_outer [expr {$tank_column + $tank_wire / 2.0}]
    set mim_inner [expr {$tank_outer + 1.0}]
    set mim_x [expr {$mim_inner + $mim_half_width}]
    set mim_y [expr {$far_tank + $tank_wire / 2.0 + $plate_inset - $mim_half_height}]
    set mim_bottom [expr {$mim_y - $mim_half_height}]
    set mim_top [expr {$mim_y + $mim_half_height}]
    set resistor_x [expr {$mim_x + $mim_half_width + 1.0 + $resistor_half_width}]
    set resistor_gate [expr {$mim_top - $gate_wire / 2.0 - 0.2}]
    set resistor_y [expr {$resistor_gate - $terminal}]
    set resistor_bias [expr {$resistor_y - $terminal}]
    set gate_strap [expr {max(0.0, $mim_bottom + $gate_wire / 2.0 + 0.2)}]
    set bias_y [expr {-($far_tank + $tank_wire / 2.0 + 0.6 + $bias_wire / 2.0)}]
    set ring_x [expr {$resistor_x + $resistor_half_width + 1.0}]
    set ring_top [expr {max($far_tank + $tank_wire / 2.0, $mim_top, $resistor_y + $resistor_half_length) + 1.0}]
    set ring_bottom [expr {min(-($far_tank + $tank_wire / 2.0 + 0.5), $bias_y - $bias_wire / 2.0, \
        $resistor_y - $resistor_half_length, $mim_bottom) - 1.0}]
    set edge_top [expr {$ring_top + $ring_metal / 2.0}]
    set edge_bottom [expr {$ring_bottom - $ring_metal / 2.0}]

    # PAIR ROW
    # Units alternate M1, M2 from the left; M2 units are mirrored, so the row is its own mirror image with the sides swapped.
    for {set i 0} {$i < 2 * $units} {incr i} {
        set x [expr {($i - ($units * 2 - 1) / 2.0) * $unit_step}]
        set side [expr {$i % 2}]
        place kaglo_core_pair_unit $x 0 [expr {$side ? "h" : ""}]

        # Drain and source straps on met2 over a column of cuts on each contact, one riser each at the unit's centre
        for {set k 0} {$k <= $unit_fingers} {incr k} {
            set cx [expr {$x + ($k - $unit_fingers / 2.0) * $pitch}]
            via via1 $cx [expr {$k % 2 ? $via_center : -$via_center}] 0 $via_span
        }
        set drain_end [expr {max(($unit_fingers / 2.0 - 1.0) * $pitch + 0.13, 0.34)}]
        set source_end [expr {$unit_fingers / 2.0 * $pitch + 0.13}]
        set strap_end [expr {$via_height - 0.08 + $via_span}]
        rect m2 [expr {$x - $drain_end}] [expr {$via_height - 0.18}] [expr {$x + $drain_end}] $strap_end
        rect m2 [expr {$x - $source_end}] -$strap_end [expr {$x + $source_end}] [expr {-$via_height + 0.18}]
        set drain_bus [expr {$side == ($x > 0) ? $far_tank : $near_tank}]
        set source_bus [expr {-$drain_bus}]
        via via2 $x $via_center 0.68 [expr {$via_span - 0.02}]
        via via2 $x -$via_center 0.68 [expr {$via_span - 0.02}]
        via via2 $x $via_height 0.68
        via via2 $x -$via_height 0.68
        rect m3 [expr {$x - $riser_half}] [expr {$via_height - 0.165}] [expr {$x + $riser_half}] [expr {$drain_bus + 0.36}]
        rect m3 [expr {$x - $riser_half}] [expr {-$via_height + 0.165}] [expr {$x + $riser_half}] [expr {$source_bus - 0.36}]
        via via3 $x $drain_bus 0 0.72
        via via3 $x $source_bus 0 0.72

        # Each finger's gate pads reach its device's buses above and below; M1 takes the near bus on top, M2 the near bus below
        set top_bus [expr {$side ? $far_gate : $near_gate}]
        set bottom_bus [expr {-($side ? $near_gate : $far_gate)}]
        for {set j 0} {$j < $unit_fingers} {incr j} {
            set gx [expr {$x + ($j - ($unit_fingers - 1) / 2.0) * $pitch}]
            rect m1 [expr {$gx - 0.145}] $pad_y [expr {$gx + 0.145}] $top_bus
            via via1 $gx $top_bus
            rect m1 [expr {$gx - 0.145}] -$pad_y [expr {$gx + 0.145}] $bottom_bus
            via via1 $gx $bottom_bus
        }
    }

    # DUMMIES
    # All four terminals on VSS, so LVS drops them.
    foreach sign {-1 1} {
        set x [expr {$sign * $dummy_x}]
        place kaglo_core_pair_dummy $x 0
        set cover [expr {$dummy_half - $contact_edge + 0.115}]
        rect m1 [expr {$x - $cover}] [expr {-$pad_y - 0.115}] [expr {$x + $cover}] [expr {$pad_y + 0.115}]
        rect m1 $x -0.5 [expr {$sign * $ring_x}] 0.5

        # The ring is too far from the row's centre for the latch-up rule, so a tap stands beside each dummy
        set tap [expr {$sign * $tap_x}]
        area [expr {$tap - 0.085}] -$pad_y [expr {$tap + 0.085}] $pad_y
        sky130::subconn_draw
        via_area mcon [expr {$tap - 0.085}] -0.4 [expr {$tap + 0.085}] 0.4
    }

    # GATE BUSES AND RISERS
    # M1 (GP) rises on the right and M2 (GN) on the left, then turns out to the coupling capacitor of the opposite side.
    set gate_outer [expr {$gate_column + $gate_wire / 2.0}]
    set gate_top [expr {max($far_gate, $gate_strap) + $gate_wire / 2.0}]
    foreach {sign near far} [list 1 $near_gate -$far_gate -1 $far_gate -$near_gate] {
        set outer [expr {$sign * $gate_outer}]
        set inner [expr {-$sign * $row_half}]
        foreach y [list $near $far] {
            rect m2 $inner [expr {$y - $gate_wire / 2.0}] $outer [expr {$y + $gate_wire / 2.0}]
            via_area via2 [expr {$outer - $sign * ($gate_wire - 0.1)}] [expr {$y - $gate_wire / 2.0 + 0.1}] \
                [expr {$outer - $sign * 0.1}] [expr {$y + $gate_wire / 2.0 - 0.1}]
        }
        rect m3 [expr {$sign * ($gate_column - $gate_wire / 2.0)}] [expr {-$far_gate - $gate_wire / 2.0}] $outer $gate_top
        rect m3 $outer [expr {$gate_strap - $gate_wire / 2.0}] [expr {$sign * ($mim_inner + 1.0)}] [expr {$gate_strap + $gate_wire / 2.0}]
    }

    # TANK AND SOURCE BUSES AND RISERS
    # Each pair of buses swaps levels at the axis: the P net is far on the left and near on the right, the N net the opposite,
    # so both leave from the far level. The P bus steps down on met4 just right of the axis and the N bus bridges it on met5.
    set tank_inner [expr {$tank_column - $tank_wire / 2.0}]
    set step_left [expr {$unit_step / 2.0 - 0.5}]
    set step_right [expr {$unit_step / 2.0 + 0.5}]
    set half [expr {$tank_wire / 2.0}]
    set pad_left [expr {$step_left - 0.8}]
    set pad_right [expr {$step_right + 0.8}]
    foreach {level edge} [list 1 $edge_top -1 $edge_bottom] {
        set near [expr {$level * $near_tank}]
        set far [expr {$level * $far_tank}]
        rect m4 -$tank_outer [expr {$far - $half}] $step_right [expr {$far + $half}]
        rect m4 $step_left [expr {$near - $level * $half}] $step_right [expr {$far + $level * $half}]
        rect m4 $step_left [expr {$near - $half}] $row_half [expr {$near + $half}]
        rect m4 -$tank_outer $far -$tank_inner $edge
        rect m4 -$row_half [expr {$near - $half}] $pad_left [expr {$near + $half}]
        rect m4 $pad_right [expr {$far - $half}] $tank_outer [expr {$far + $half}]
        rect m4 $tank_inner $far $tank_outer $edge

        # Bridge pads reach into the gap between the levels, so met5 crosses little more than the step
        set inner_top [expr {$far - $level * ($half + 0.3)}]
        set outer_bottom [expr {$near + $level * ($half + 0.3)}]
        rect m4 [expr {$pad_left - 1.3}] $near $pad_left $inner_top
        rect m4 $pad_right $outer_bottom [expr {$pad_right + 1.3}] $far
        set left_via [list [expr {$pad_left - 0.65}] [expr {$inner_top - $level * 0.59}]]
        set right_via [list [expr {$pad_right + 0.65}] [expr {$outer_bottom + $level * 0.59}]]
        foreach point [list $left_via $right_via] {
            lassign $point x y
            area [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
            sky130::via4_draw
        }
        rect m5 [expr {[lindex $left_via 0] - 0.71}] [expr {[lindex $left_via 1] - $level * 0.71}] \
            [expr {[lindex $right_via 0] + 0.71}] [expr {[lindex $right_via 1] + $level * 0.71}]
    }

    # COUPLING CAPACITORS
    # C2 (TANKP to GN) on the left and C1 (TANKN to GP) on the right, mirrored so that the bottom plate's met4 contact
    # faces out and the far tank bus can run into the top plate from the row's side.
    foreach {sign orientation} {-1 h 1 ""} {
        place kaglo_core_mim [expr {$sign * $mim_x}] $mim_y $orientation
        rect m4 [expr {$sign * $tank_inner}] [expr {$far_tank - $tank_wire / 2.0}] \
            [expr {$sign * ($mim_inner + $plate_inset + 1.0)}] [expr {$far_tank + $tank_wire / 2.0}]
    }

    # GATE RESISTORS
    # R2 (GN) on the left and R1 (GP) on the right; the upper end joins the bottom plate on met3, the lower end VBIAS.
    foreach sign {-1 1} {
        set x [expr {$sign * $resistor_x}]
        place kaglo_core_resistor $x $resistor_y
        via via1 $x $resistor_gate
        via via2 $x $resistor_gate
        rect m3 [expr {$sign * ($mim_x + $mim_half_width - 1.0)}] [expr {$resistor_gate - $gate_wire / 2.0}] \
            [expr {$x + $sign * 0.2}] [expr {$resistor_gate + $gate_wire / 2.0}]
        rect m1 [expr {$x - 0.125}] $bias_y [expr {$x + 0.125}] $resistor_bias
        via via1 $x $bias_y
    }

    # BIAS
    rect m2 -$resistor_x [expr {$bias_y - $bias_wire / 2.0}] $resistor_x [expr {$bias_y + $bias_wire / 2.0}]
    rect m2 [expr {-$bias_wire / 2.0}] $edge_bottom [expr {$bias_wire / 2.0}] $bias_y

    # SUBSTRATE RING
    area -$ring_x $ring_bottom $ring_x $ring_top
    sky130::subconn_guard_draw
    set half [expr {$ring_metal / 2.0}]
    foreach {x1 y1 x2 y2} [list -$ring_x $ring_bottom $ring_x $ring_bottom -$ring_x $ring_top $ring_x $ring_top \
                               -$ring_x $ring_bottom -$ring_x $ring_top $ring_x $ring_bottom $ring_x $ring_top] {
        rect m1 [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        if {$x1 == $x2} {
            via_area mcon [expr {$x1 - 0.085}] [expr {$y1 + 0.4}] [expr {$x2 + 0.085}] [expr {$y2 - 0.4}]
        } else {
            via_area mcon [expr {$x1 + 0.4}] [expr {$y1 - 0.085}] [expr {$x2 - 0.4}] [expr {$y2 + 0.085}]
        }
    }

    # PORTS
    set label_depth 1.0
    pin TANKP m4 1 -$tank_outer [expr {$edge_top - $label_depth}] -$tank_inner $edge_top
    pin TANKN m4 2 $tank_inner [expr {$edge_top - $label_depth}] $tank_outer $edge_top
    pin SRCP m4 3 -$tank_outer $edge_bottom -$tank_inner [expr {$edge_bottom + $label_depth}]
    pin SRCN m4 4 $tank_inner $edge_bottom $tank_outer [expr {$edge_bottom + $label_depth}]
    pin VBIAS m2 5 [expr {-$bias_wire / 2.0}] $edge_bottom [expr {$bias_wire / 2.0}] [expr {$edge_bottom + $label_depth}]
    pin VSS m1 6 [expr {-$ring_x - $half}] [expr {-$half}] [expr {-$ring_x + $half}] $half

    # OUTPUT
    file mkdir [file dirname $output]
    puts "kaglo_core: [format {%.2f x %.2f} [expr {2.0 * $ring_x + $ring_metal}] [expr {$edge_top - $edge_bottom}]] um"
    gds write $output
}

if {[catch draw message]} {
    puts stderr "kaglo_core.tcl: $message"
    exit 1
}
quit -noprompt
