# ============================================================================
# ota1.tcl                First-integrator folded-cascode OTA
# ============================================================================

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# Each row is one kit cell of ten-micron fingers.  Strip nets are listed from
# the left, then the gate of each finger between them.  The left and right
# halves of every row are mirror images with the p and n nets exchanged.

# Tail fingers at the ends and two at the centre, loads and their cascodes
# between them
set ota1_pmos_strips {
    tail tail vdd tail vdd tail vdd tail vdd tail vdd srcp outp srcp vdd srcp outp srcp vdd
    tail
    vdd srcn outn srcn vdd srcn outn srcn vdd tail vdd tail vdd tail vdd tail vdd tail tail
}
set ota1_pmos_gates {
    tail vbp vbp vbp vbp vbp vbp vbp vbp vbp vbp vbpc vbpc vbp vbp vbpc vbpc vbp
    vbp vbp
    vbp vbpc vbpc vbp vbp vbpc vbpc vbp vbp vbp vbp vbp vbp vbp vbp vbp vbp tail
}

# Input pair in two rows, each drain shared by two fingers.  The rows are
# exchanged copies, which puts both devices on one centroid.
set ota1_pair_high_strips {
    tail tail foldn tail foldp tail foldn tail foldp tail foldn tail foldp
    tail foldn tail foldp tail foldn tail foldp tail foldn tail foldp tail tail
}
set ota1_pair_high_gates {
    tail inp inp inn inn inp inp inn inn inp inp inn inn
    inp inp inn inn inp inp inn inn inp inp inn inn tail
}
set ota1_pair_low_strips {
    tail tail foldp tail foldn tail foldp tail foldn tail foldp tail foldn
    tail foldp tail foldn tail foldp tail foldn tail foldp tail foldn tail tail
}
set ota1_pair_low_gates {
    tail inn inn inp inp inn inn inp inp inn inn inp inp
    inn inn inp inp inn inn inp inp inn inn inp inp tail
}

# NMOS cascodes, one cell a side
set ota1_cascode_p_strips {outp foldp outp foldp outp foldp outp foldp outp}
set ota1_cascode_n_strips {outn foldn outn foldn outn foldn outn foldn outn}
set ota1_cascode_gates    {vbnc vbnc vbnc vbnc vbnc vbnc vbnc vbnc}

# Folding sinks in two rows about their gate channel, the fixed ones (vbn)
# long below and the common-mode ones (cmfb) short above.  Drains of the two
# sides run p n n p along each row, so both sides share its centroid.  The
# fixed fingers stay 20 um wide, because a wider finger puts its middle more
# than 15 um from the ring's taps (LU.2).
set ota1_sink_low_strips {
    vss vss foldp vss foldn vss foldn vss foldp vss foldp vss foldn vss foldn vss foldp vss
    foldp vss foldn vss foldn vss foldp vss foldp vss foldn vss foldn vss foldp vss vss
}
set ota1_sink_low_gates {
    vss vbn vbn vbn vbn vbn vbn vbn vbn vbn vbn vbn vbn vbn vbn vbn vbn
    vbn vbn vbn vbn vbn vbn vbn vbn vbn vbn vbn vbn vbn vbn vbn vbn vss
}
set ota1_sink_strips {
    vss vss foldp vss foldn vss foldn vss foldp vss foldp vss foldn vss foldn vss foldp vss vss
}
set ota1_sink_gates {
    vss cmfb cmfb cmfb cmfb cmfb cmfb cmfb cmfb cmfb cmfb cmfb cmfb cmfb cmfb cmfb cmfb vss
}

# ----------------------------------------------------------------------------
# Channels, bottom to top, and risers
# ----------------------------------------------------------------------------

# In each channel the lanes of the row below come first and those of the
# row above last, so drops from the two rows never cross.
set ota1_channels {
    sink_low_drains {vss foldp foldn}
    sink_gates {vbn vss cmfb}
    sink_drains {vss foldp foldn vbnc}
    cascode_drains {foldp foldn {outp outn} tail inn inp}
    pair_drains {tail foldp foldn}
    pair_gates {inp inn tail vdd {srcp srcn} {outp outn}}
    pmos_gates {vbp vbpc tail}
}

# x and channels joined of each net's riser
set ota1_risers {
    tail  {  0.0 {cascode_drains pair_drains pair_gates pmos_gates}}
    foldp { -5.0 {sink_low_drains sink_drains cascode_drains pair_drains}}
    foldn {  5.0 {sink_low_drains sink_drains cascode_drains pair_drains}}
    inp   { -7.5 {cascode_drains pair_gates}}
    inn   {  7.5 {cascode_drains pair_gates}}
    outp  {-12.0 {cascode_drains pair_gates}}
    outn  { 12.0 {cascode_drains pair_gates}}
}

set ota1_lane_pitch   0.6
set ota1_cascode_x    12.6
set ota1_cap_side     44.0
set ota1_cap_gap      48.0

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

# Drops every strip and gate of a placed row to its channels.
proc ota1_connect {row x y strips gates drain_channel gate_channel} {
    set drain_end [expr {[dict get $row gate_y] > 0 ? "strip_y1" : "strip_y2"}]
    set k 0
    foreach net $strips {
        drop $drain_channel $net [strip_x $row $x $k] [expr {$y + [dict get $row $drain_end]}]
        incr k
    }
    set k 0
    foreach net $gates {
        drop $gate_channel $net [finger_x $row $x $k] [expr {$y + [dict get $row gate_y]}]
        incr k
    }
}

# Ties a row's guard ring from the given sides (-1 left, 1 right) to a track.
proc ota1_tie {row x y channel net sides} {
    foreach side $sides {
        drop $channel $net [on_grid [expr {$x + $side * [dict get $row ring_x]}]] $y
    }
}

proc draw_ota1 {} {
    global ota1_pmos_strips ota1_pmos_gates ota1_pair_high_strips ota1_pair_high_gates
    global ota1_pair_low_strips ota1_pair_low_gates ota1_cascode_p_strips ota1_cascode_n_strips
    global ota1_cascode_gates ota1_sink_strips ota1_sink_gates ota1_channels ota1_risers
    global ota1_sink_low_strips ota1_sink_low_gates
    global ota1_lane_pitch ota1_cascode_x ota1_cap_side ota1_cap_gap

    begin_cell ota1
    set ties {viagl 100 viagr 100}
    set sink_low  [mos_row ota1_sink_low  sky130_fd_pr__nfet_01v8     20 8 34 top    $ties]
    set sink      [mos_row ota1_sink      sky130_fd_pr__nfet_01v8     10 4 18 bottom $ties]
    set cascode   [mos_row ota1_cascode   sky130_fd_pr__nfet_01v8     10 2 8  bottom $ties]
    set pair_low  [mos_row ota1_pair_low  sky130_fd_pr__pfet_01v8_lvt 10 2 26 bottom $ties]
    set pair_high [mos_row ota1_pair_high sky130_fd_pr__pfet_01v8_lvt 10 2 26 top    $ties]
    set pmos      [mos_row ota1_pmos      sky130_fd_pr__pfet_01v8     10 2 38 top    $ties]
    set capacitor [capacitor_cell ota1_cc sky130_fd_pr__cap_mim_m3_1 $ota1_cap_side $ota1_cap_side]

    # Rows and channels alternate upwards.  The pair rows sit a half pitch
    # apart, so the drains of one fall between those of the other.
    set shift [on_grid [expr {[dict get $pair_low pitch] / 4.0}]]
    set rows [list sink_low $sink_low 0.0 sink $sink 0.0 cascode $cascode 0.0 pair_low $pair_low [expr {-$shift}] \
                  pair_high $pair_high $shift pmos $pmos 0.0]
    set y 0.0
    set row_y {}
    foreach {name lanes} $ota1_channels {rowname row x} [concat $rows {{} {} {}}] {
        channel $name $y $ota1_lane_pitch $lanes
        set top [expr {$y + ([llength $lanes] - 1) * $ota1_lane_pitch}]
        if {$rowname eq ""} {break}
        set center [expr {$top + $ota1_lane_pitch - [dict get $row ring_y1]}]
        dict set row_y $rowname $center
        set y [expr {$center + [dict get $row ring_y2] + $ota1_lane_pitch}]
    }
    set channel_top $top

    set sink_low_y  [dict get $row_y sink_low]
    set sink_y      [dict get $row_y sink]
    set cascode_y   [dict get $row_y cascode]
    set pair_low_y  [dict get $row_y pair_low]
    set pair_high_y [dict get $row_y pair_high]
    set pmos_y      [dict get $row_y pmos]
    set cascode_p_x [expr {-$ota1_cascode_x}]
    set cascode_n_x $ota1_cascode_x

    place ota1_sink_low  0.0          $sink_low_y
    place ota1_sink      0.0          $sink_y
    place ota1_cascode   $cascode_p_x $cascode_y
    place ota1_cascode   $cascode_n_x $cascode_y
    place ota1_pair_low  [expr {-$shift}] $pair_low_y
    place ota1_pair_high $shift       $pair_high_y
    place ota1_pmos      0.0          $pmos_y

    # drains and gates
    ota1_connect $sink_low 0.0 $sink_low_y $ota1_sink_low_strips $ota1_sink_low_gates \
        sink_low_drains sink_gates
    ota1_connect $sink 0.0 $sink_y $ota1_sink_strips $ota1_sink_gates sink_drains sink_gates
    ota1_connect $cascode $cascode_p_x $cascode_y $ota1_cascode_p_strips $ota1_cascode_gates \
        cascode_drains sink_drains
    ota1_connect $cascode $cascode_n_x $cascode_y $ota1_cascode_n_strips $ota1_cascode_gates \
        cascode_drains sink_drains
    ota1_connect $pair_low [expr {-$shift}] $pair_low_y $ota1_pair_low_strips $ota1_pair_low_gates \
        pair_drains cascode_drains
    ota1_connect $pair_high $shift $pair_high_y $ota1_pair_high_strips $ota1_pair_high_gates \
        pair_drains pair_gates
    ota1_connect $pmos 0.0 $pmos_y $ota1_pmos_strips $ota1_pmos_gates pair_gates pmos_gates

    # guard rings: NMOS to vss, the pair's well to tail, the PMOS well to vdd
    ota1_tie $sink_low 0.0 $sink_low_y sink_low_drains vss {-1 1}
    ota1_tie $sink_low 0.0 $sink_low_y sink_gates vss {-1 1}
    ota1_tie $sink 0.0 $sink_y sink_gates vss {-1 1}
    ota1_tie $sink 0.0 $sink_y sink_drains vss {-1 1}
    ota1_tie $cascode $cascode_p_x $cascode_y sink_drains vss -1
    ota1_tie $cascode $cascode_n_x $cascode_y sink_drains vss 1
    ota1_tie $pair_low [expr {-$shift}] $pair_low_y pair_drains tail {-1 1}
    ota1_tie $pair_high $shift $pair_high_y pair_drains tail {-1 1}
    ota1_tie $pmos 0.0 $pmos_y pair_gates vdd {-1 1}

    dict for {net riser} $ota1_risers {
        riser $net {*}$riser
    }

    # Output capacitors beside the upper rows, bottom plates down to the vss
    # track, top plates across on metal4 to the output risers.  The left one
    # is mirrored, so both keep their bottom-plate contacts outside.
    set half_width  [dict get $capacitor half_width]
    set half_height [dict get $capacitor half_height]
    set strap_y [on_grid [expr {([track cascode_drains outp] + [track pair_gates outp]) / 2.0}]]
    set cap_y [expr {max($strap_y, [track sink_drains vbnc] + 1.5 + $half_height)}]
    set vss_y [track sink_drains vss]
    foreach {net side} {outp -1 outn 1} {
        set x [expr {$side * ($ota1_cap_gap + $half_width)}]
        place ota1_cc $x $cap_y [expr {$side < 0 ? "h" : ""}]
        rect metal3 [expr {$x - 2.0}] [expr {$vss_y - 0.3}] [expr {$x + 2.0}] $cap_y
        foreach dx {-1.5 -0.5 0.5 1.5} {
            via2 [expr {$x + $dx}] $vss_y
        }
        reach sink_drains vss [expr {$x - 1.5}]
        reach sink_drains vss [expr {$x + 1.5}]
        set riser_x [lindex [dict get $ota1_risers $net] 0]
        set plate_edge [expr {$x - $side * ($half_width - 2.0)}]
        rect metal4 $plate_edge [expr {$strap_y - 1.0}] [expr {$riser_x - $side * 0.3}] \
            [expr {$strap_y + 1.0}]
        via3 $riser_x $strap_y
    }

    draw_tracks

    # ports
    foreach {name net} {
        sink_gates vbn  sink_gates cmfb  sink_drains vss  sink_drains vbnc
        pair_gates inp  pair_gates inn  pair_gates outp  pair_gates outn  pair_gates vdd
        pmos_gates vbp  pmos_gates vbpc
    } {
        label_track $name $net
    }

    select top cell
}
