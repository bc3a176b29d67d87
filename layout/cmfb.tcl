# ============================================================================
# cmfb.tcl                Switched-capacitor common-mode feedback
# ============================================================================

# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

# Columns from the centre outwards on the n side, as drawn.  The p side is
# the mirror image.  A refresh column holds four switches under its
# capacitor, with its plates and the phases that charge it and share it,
# a sense column only the capacitor.
set cmfb_columns {
    sense   {}
    refresh {rbn ph2 ph1}
    refresh {ran ph1 ph2}
}

# Switch of a refresh column: plate (b or t), the net across the switch,
# phase slot.  Every plate terminal is on the switch's a side.
set cmfb_switches {
    b vcm   charge
    t vbn   charge
    b out   share
    t cmfb  share
}

set cmfb_lanes_below {vss ph2 ph1}
set cmfb_lanes_above {
    ph1b ph2b vdd vcm vbn cmfb {outp outn} {rapb rbpb rbnb ranb} {rapt rbpt rbnt rant}
}

# A column is wider than its four switches, so that each MIM capacitor keeps
# 1.34 um from the bottom plate of the next.
set cmfb_lane_pitch   0.6
set cmfb_switch_pitch 2.4
set cmfb_column_width 10.4
set cmfb_first_switch 1.6
set cmfb_cap_side     7.0
set cmfb_cap_gap      1.6
set cmfb_riser_offset 0.4

# Offsets in a column of the capacitor cell, of the stack from its bottom
# plate and of the stack from its top plate.  Both stacks lie clear of the
# switch risers that pass their tracks.
set cmfb_cap_x    5.2
set cmfb_bottom_x 9.37
set cmfb_top_x    4.8

# ----------------------------------------------------------------------------
# Switch cell
# ----------------------------------------------------------------------------

# Transmission gate as in tgate_small: nfet below with its gate pad at the
# bottom, pfet above with its gate pad at the top, a on the left and b on
# the right, each taken up from the gap between the guard rings by a via
# stack.  Returns the pins relative to the nfet's centre.
proc cmfb_switch_cell {} {
    global cmfb_riser_offset
    begin_cell cmfb_switch
    set n [mos_cell cmfb_switch_n sky130_fd_pr__nfet_01v8_lvt 1 0.15 bottom {viagl 100}]
    set p [mos_cell cmfb_switch_p sky130_fd_pr__pfet_01v8_lvt 2 0.35 top {viagl 100}]
    set gap_low [dict get $n ring_y2]
    set p_y [expr {$gap_low + 1.2 - [dict get $p ring_y1]}]
    place cmfb_switch_n 0.0 0.0
    place cmfb_switch_p 0.0 $p_y
    set mid_y [on_grid [expr {$gap_low + 0.6}]]

    foreach side {-1 1} {
        set inner [expr {$side * 0.105}]
        set outer [expr {$side * 0.435}]
        rect metal1 $inner [expr {[dict get $n strip_y2] - 0.1}] $outer \
            [expr {$p_y + [dict get $p strip_y1] + 0.1}]
        set x [expr {$side * $cmfb_riser_offset}]
        via1 $x $mid_y
        via2 $x $mid_y
    }
    select top cell
    return [dict create \
        mid_y    $mid_y \
        n_gate_y [dict get $n gate_y] \
        p_gate_y [expr {$p_y + [dict get $p gate_y]}] \
        n_tie_x  [expr {-[dict get $n ring_x]}] \
        p_tie_x  [expr {-[dict get $p ring_x]}] \
        p_y      $p_y \
        bottom   [dict get $n ring_y1] \
        top      [expr {$p_y + [dict get $p ring_y2]}] \
        well_y1  [expr {$p_y + [dict get $p ring_y1] - 0.18}] \
        well_y2  [expr {$p_y + [dict get $p ring_y2] + 0.18}]]
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

# Stack from a capacitor plate's metal4 line down to a track.
proc cmfb_plate_stack {channel net x y_plate} {
    set y [track $channel $net]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] $y_plate
    via3 $x $y
    via2 $x $y
    centred metal3 $x $y 0.5 0.5
    reach $channel $net $x
}

proc draw_cmfb {} {
    global cmfb_columns cmfb_switches cmfb_lanes_below cmfb_lanes_above cmfb_lane_pitch
    global cmfb_switch_pitch cmfb_column_width cmfb_first_switch cmfb_cap_side cmfb_cap_gap
    global cmfb_riser_offset cmfb_cap_x cmfb_bottom_x cmfb_top_x

    set switch [cmfb_switch_cell]
    begin_cell cmfb
    set capacitor [capacitor_cell cmfb_cap sky130_fd_pr__cap_mim_m3_1 $cmfb_cap_side $cmfb_cap_side]

    # tracks below and above the switch row, capacitors on top
    channel below 0.0 $cmfb_lane_pitch $cmfb_lanes_below
    set top_below [expr {([llength $cmfb_lanes_below] - 1) * $cmfb_lane_pitch}]
    set row_y [expr {$top_below + $cmfb_lane_pitch - [dict get $switch bottom]}]
    set y [expr {$row_y + [dict get $switch top] + $cmfb_lane_pitch}]
    channel above $y $cmfb_lane_pitch $cmfb_lanes_above
    set top_above [expr {$y + ([llength $cmfb_lanes_above] - 1) * $cmfb_lane_pitch}]
    set cap_y [expr {$top_above + $cmfb_cap_gap + [dict get $capacitor half_height]}]
    set plate_y [expr {$cap_y - [dict get $capacitor half_height] + 1.0}]

    set phases {ph1 ph1b ph2 ph2b}
    foreach side {-1 1} {
        set mirror [expr {$side < 0 ? "h" : ""}]
        set column 0
        foreach {kind plan} $cmfb_columns {
            set left [expr {$column * $cmfb_column_width}]
            incr column
            lassign $plan name charge share
            set out [expr {$side < 0 ? "outp" : "outn"}]
            if {$side < 0} {
                set name [string map {n p} $name]
            }

            # capacitor with its two plate stacks
            place cmfb_cap [expr {$side * ($left + $cmfb_cap_x)}] $cap_y $mirror
            if {$kind eq "sense"} {
                cmfb_plate_stack above $out [expr {$side * ($left + $cmfb_bottom_x)}] $plate_y
                cmfb_plate_stack above cmfb [expr {$side * ($left + $cmfb_top_x)}] $plate_y
                continue
            }
            cmfb_plate_stack above ${name}b [expr {$side * ($left + $cmfb_bottom_x)}] $plate_y
            cmfb_plate_stack above ${name}t [expr {$side * ($left + $cmfb_top_x)}] $plate_y

            # switches, each gate to its phase and each guard ring to its supply
            set index 0
            foreach {plate across slot} $cmfb_switches {
                set x [expr {$side * ($left + $cmfb_first_switch + $index * $cmfb_switch_pitch)}]
                incr index
                place cmfb_switch $x $row_y $mirror
                set phase [set $slot]
                set plate $name$plate
                set across [expr {$across eq "out" ? $out : $across}]
                drop below $phase $x [expr {$row_y + [dict get $switch n_gate_y]}]
                drop above ${phase}b $x [expr {$row_y + [dict get $switch p_gate_y]}]
                drop below vss [expr {$x + $side * [dict get $switch n_tie_x]}] $row_y
                drop above vdd [expr {$x + $side * [dict get $switch p_tie_x]}] \
                    [expr {$row_y + [dict get $switch p_y]}]
                set mid [expr {$row_y + [dict get $switch mid_y]}]
                foreach {net riser_x} [list $plate [expr {$x - $side * $cmfb_riser_offset}] \
                                           $across [expr {$x + $side * $cmfb_riser_offset}]] {
                    set y [track above $net]
                    via2 $riser_x $y
                    rect metal3 [expr {$riser_x - 0.15}] $mid [expr {$riser_x + 0.15}] $y
                    reach above $net $riser_x
                }
            }
        }
    }

    # one well under the pfets of each side
    set span [expr {[llength $cmfb_columns] / 2 * $cmfb_column_width}]
    foreach side {-1 1} {
        rect nwell [expr {$side * $cmfb_column_width}] [expr {$row_y + [dict get $switch well_y1]}] \
            [expr {$side * $span}] [expr {$row_y + [dict get $switch well_y2]}]
    }

    draw_tracks

    foreach {name net} {
        below vss  below ph1  below ph2  above ph1b  above ph2b  above vdd
        above vcm  above vbn  above cmfb  above outp  above outn
    } {
        label_track $name $net
    }

    select top cell
}
