# ============================================================================
# caps_int1.tcl           First-integrator capacitor array
# ============================================================================

# ----------------------------------------------------------------------------
# Unit plan and geometry
# ----------------------------------------------------------------------------

# Rows from the top, columns from the left, as in the schematic's unit plan.
# A name is a capacitor whose plates are NAME_t and NAME_b; "-" is a dummy.
set caps_plan {
    {-     ch2ap ch1p  ch1n  ch2an -    }
    {ch2bp cip   cip   ch1p  cin   ch2bn}
    {-     ch2ap csp   csn   ch2bn -    }
    {-     ch2bp csn   csp   ch2an -    }
    {ch2bn cin   ch1n  cin   cip   ch2bp}
    {-     ch2an ch1n  ch1p  ch2ap -    }
}
set caps_bus_order {csp csn cip cin ch1p ch1n ch2ap ch2an ch2bp ch2bn}

# Nets of each column's tracks, from the left of a column drawn as generated.
# The last top track lies nearest the plate edge beside the bottom-plate
# contact and couples most to its own bottom plate, so Cs takes it where a
# column holds Cs and CI elsewhere.  Columns 4 to 6 list the p/n mirror of
# columns 3 to 1, because neighbouring tracks couple along the whole column
# and an unmirrored order gave the two summing nodes unequal loads.
set caps_slots {
    1 {vss   ch2bp ch2bn}
    2 {ch2ap cip   ch2bp ch2an cin  }
    3 {ch1p  cip   ch1n  csn   csp}
    4 {ch1n  cin   ch1p  csp   csn}
    5 {ch2an cin   ch2bn ch2ap cip  }
    6 {vss   ch2bn ch2bp}
}

set unit_side     15.66
set unit_end      3.6
set unit_width    [expr {$unit_side + 0.4 + $unit_end + 0.26}]
set unit_height   [expr {$unit_side + 0.4}]
set unit_cap_x    [expr {-$unit_width / 2.0 + 0.2 + $unit_side / 2.0}]
set strip_gap     0.6
set plate_gap     1.4
set row_gap       1.4
set row_pitch     [expr {$unit_height + $row_gap}]
set shield_width  4.0

# Plate tracks lie over the capacitor, bottom-plate tracks under the strip of
# plate between the capacitor and its contact, where via2 is allowed.
set top_slots     {-6.4 -3.2 0.0 3.2 6.4}
set bottom_slots  {6.4 7.0 7.6 8.2 8.8}
set top_track     1.6
set bottom_track  0.4

# Columns alternate in orientation, so contacts face contacts and
# capacitors face capacitors, and no top plate lies beside a contact.
proc caps_column_x {column} {
    global unit_width strip_gap plate_gap
    set x 0.0
    for {set c 1} {$c < $column} {incr c} {
        set gap [expr {$c % 2 ? $strip_gap : $plate_gap}]
        set x [expr {$x + $unit_width + $gap}]
    }
    return $x
}

proc caps_row_y {row} {
    global row_pitch
    return [expr {(3.5 - $row) * $row_pitch}]
}

# +1 for a column drawn as generated, -1 for a mirrored one
proc caps_sense {column} {
    return [expr {$column % 2 ? 1 : -1}]
}

proc caps_column_nets {column} {
    global caps_slots
    return [dict get $caps_slots $column]
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

proc draw_caps_int1 {} {
    global caps_plan caps_bus_order unit_side unit_end unit_width unit_height
    global unit_cap_x top_slots bottom_slots top_track bottom_track row_gap shield_width

    begin_cell caps_int1
    device_cell caps_int1_unit sky130_fd_pr__cap_mim_m3_1 \
        [list w $unit_side l $unit_side nx 1 ny 1 end_spacing $unit_end]

    set array_left   [expr {[caps_column_x 1] - $unit_width / 2.0}]
    set array_right  [expr {[caps_column_x 6] + $unit_width / 2.0}]
    set array_top    [expr {[caps_row_y 1] + $unit_height / 2.0}]
    set array_bottom [expr {[caps_row_y 6] - $unit_height / 2.0}]
    set shield_in    [list [expr {$array_left - $row_gap}] [expr {$array_bottom - $row_gap}] \
                          [expr {$array_right + $row_gap}] [expr {$array_top + $row_gap}]]
    set shield_out   [list [expr {$array_left - $row_gap - $shield_width}] \
                          [expr {$array_bottom - $row_gap - $shield_width}] \
                          [expr {$array_right + $row_gap + $shield_width}] \
                          [expr {$array_top + $row_gap + $shield_width}]]
    lassign $shield_out outer_left outer_bottom outer_right outer_top
    set top_bus_y    [expr {$outer_top - 0.395 + 0.4 + 0.3 + 0.4 + 0.7}]
    set bottom_bus_y [expr {$outer_bottom - 0.4 - 0.3 - 0.3 - 0.3}]
    set left         [expr {$outer_left - 2.0}]
    set right        [expr {$outer_right + 1.0}]

    # units
    for {set row 1} {$row <= 6} {incr row} {
        for {set column 1} {$column <= 6} {incr column} {
            set orientation [expr {[caps_sense $column] > 0 ? "" : "h"}]
            place caps_int1_unit [caps_column_x $column] [caps_row_y $row] $orientation
        }
    }

    # vss ring that gives the outer units the neighbours of the inner ones
    ring metal3 $shield_in $shield_out 0.0
    ring metal4 $shield_in $shield_out 0.395
    foreach {x y} [list [expr {$outer_left + 1.0}] [expr {$outer_bottom + 1.0}] \
                       [expr {$outer_right - 1.0}] [expr {$outer_top - 1.0}]] {
        via3 $x $y
    }

    # Top-plate buses on metal4 above the array, bottom-plate buses on metal3
    # below.  A vss line runs between every two buses and a comb at the left
    # joins the lines to the ring, so each bus sees the same load to vss.
    set comb [expr {$left - 1.5}]
    set top_buses {}
    set y $top_bus_y
    set shield [expr {$y - 0.7 - 0.4 - 0.15}]
    rect metal4 [expr {$comb - 0.2}] [expr {$shield - 0.15}] $right [expr {$shield + 0.15}]
    foreach name $caps_bus_order {
        dict set top_buses $name $y
        rect metal4 $left [expr {$y - 0.7}] $right [expr {$y + 0.7}]
        label_at ${name}_t metal4 [expr {$left + 0.7}] $y
        set shield [expr {$y + 0.7 + 0.4 + 0.15}]
        rect metal4 [expr {$comb - 0.2}] [expr {$shield - 0.15}] $right [expr {$shield + 0.15}]
        set y [expr {$shield + 0.15 + 0.4 + 0.7}]
    }
    rect metal4 [expr {$comb - 0.2}] [expr {$outer_top - 2.0}] [expr {$comb + 0.2}] [expr {$shield + 0.15}]
    rect metal4 [expr {$comb - 0.2}] [expr {$outer_top - 2.0}] [expr {$outer_left + 1.0}] [expr {$outer_top - 1.0}]

    set bottom_buses {}
    set y $bottom_bus_y
    set shield [expr {$y + 0.3 + 0.3 + 0.15}]
    rect metal3 [expr {$comb - 0.2}] [expr {$shield - 0.15}] $right [expr {$shield + 0.15}]
    foreach name [concat $caps_bus_order vss] {
        dict set bottom_buses $name $y
        set port [expr {$name eq "vss" ? "vss" : "${name}_b"}]
        set start [expr {$name eq "vss" ? $comb - 0.2 : $left}]
        rect metal3 $start [expr {$y - 0.3}] $right [expr {$y + 0.3}]
        label_at $port metal3 [expr {$left + 0.3}] $y
        if {$name eq "vss"} {break}
        set shield [expr {$y - 0.3 - 0.3 - 0.15}]
        rect metal3 [expr {$comb - 0.2}] [expr {$shield - 0.15}] $right [expr {$shield + 0.15}]
        set y [expr {$shield - 0.15 - 0.3 - 0.3}]
    }
    rect metal3 [expr {$comb - 0.2}] $y [expr {$comb + 0.2}] [expr {$outer_bottom + 2.0}]
    rect metal3 [expr {$comb - 0.2}] [expr {$outer_bottom + 1.0}] [expr {$outer_left + 1.0}] \
        [expr {$outer_bottom + 2.0}]

    # substrate tap under the vss bus, so the array's substrate is vss
    set y [dict get $bottom_buses vss]
    rect psubdiff $left [expr {$y - 0.3}] $right [expr {$y + 0.3}]
    rect psc      [expr {$left + 0.2}] [expr {$y - 0.085}] [expr {$right - 0.2}] [expr {$y + 0.085}]
    rect locali   [expr {$left + 0.1}] [expr {$y - 0.17}] [expr {$right - 0.1}] [expr {$y + 0.17}]
    rect mcon     [expr {$left + 0.2}] [expr {$y - 0.085}] [expr {$right - 0.2}] [expr {$y + 0.085}]
    rect metal1   [expr {$left + 0.1}] [expr {$y - 0.16}] [expr {$right - 0.1}] [expr {$y + 0.16}]
    for {set x [expr {$left + 2.0}]} {$x < $right - 1.0} {set x [expr {$x + 10.0}]} {
        via1 $x $y
        via2 $x $y
    }

    # tracks and connections, column by column
    for {set column 1} {$column <= 6} {incr column} {
        set x0    [caps_column_x $column]
        set sense [caps_sense $column]
        set nets  [caps_column_nets $column]
        # vss metal4 over the plate strip beside each capacitor, so top tracks
        # near the plate edge do not reach their own bottom plate
        set shield_a [expr {$x0 + $sense * ($unit_cap_x + $unit_side / 2.0 + 0.3)}]
        set shield_b [expr {$x0 + $sense * ($unit_width / 2.0 - 0.96)}]
        rect metal4 $shield_a [expr {$array_bottom - $row_gap - 1.0}] \
            $shield_b [expr {$array_top + $row_gap + 1.0}]
        set slot  0
        set bottom_x {}
        set top_x {}
        foreach name $nets {
            set xb [expr {$x0 + $sense * [lindex $bottom_slots $slot]}]
            set yb [dict get $bottom_buses $name]
            rect metal2 [expr {$xb - $bottom_track / 2.0}] [expr {$yb - 0.3}] \
                [expr {$xb + $bottom_track / 2.0}] $outer_top
            via2 $xb $yb
            dict set bottom_x $name $xb
            if {$name ne "vss"} {
                set xt [expr {$x0 + $sense * ($unit_cap_x + [lindex $top_slots $slot])}]
                set yt [dict get $top_buses $name]
                rect metal5 [expr {$xt - $top_track / 2.0}] $outer_bottom \
                    [expr {$xt + $top_track / 2.0}] [expr {$yt + 0.71}]
                via4 $xt $yt
                dict set top_x $name $xt
            }
            incr slot
        }
        for {set row 1} {$row <= 6} {incr row} {
            set y [caps_row_y $row]
            set name [lindex [lindex $caps_plan [expr {$row - 1}]] [expr {$column - 1}]]
            if {$name eq "-"} {
                # dummy, top plate strapped to its contact
                set plate_edge [expr {$x0 + $sense * ($unit_cap_x + $unit_side / 2.0 - 0.5)}]
                set contact    [expr {$x0 + $sense * ($unit_width / 2.0 - 0.3)}]
                rect metal4 $plate_edge [expr {$y - 2.0}] $contact [expr {$y + 2.0}]
                via2 [dict get $bottom_x vss] $y
                continue
            }
            via2 [dict get $bottom_x $name] $y
            via4 [dict get $top_x $name] $y
        }
    }

    select top cell
}
