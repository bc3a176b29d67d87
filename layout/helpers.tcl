# ============================================================================
# helpers.tcl             Shapes, vias and device cells in microns
# ============================================================================

proc on_grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect_box {x1 y1 x2 y2} {
    set xa [on_grid [expr {min($x1, $x2)}]]
    set xb [on_grid [expr {max($x1, $x2)}]]
    set ya [on_grid [expr {min($y1, $y2)}]]
    set yb [on_grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
}

proc rect {layer x1 y1 x2 y2} {
    rect_box $x1 $y1 $x2 $y2
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc label_at {net layer x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    box values ${x}um ${y}um ${x}um ${y}um
    label $net FreeSans 0.3um 0 0 0 c $layer
    port make
}

# ----------------------------------------------------------------------------
# Vias
# ----------------------------------------------------------------------------

# Each via is the contact type at its minimum size, with the metals grown by
# the one-direction overlap that the contact type does not carry.
proc via1 {x y} {
    centred metal1 $x $y 0.26 0.32
    centred metal2 $x $y 0.32 0.26
    centred via1   $x $y 0.26 0.26
}

proc via2 {x y} {
    centred metal2 $x $y 0.28 0.38
    centred metal3 $x $y 0.34 0.34
    centred via2   $x $y 0.28 0.28
}

proc via3 {x y} {
    centred metal3 $x $y 0.32 0.38
    centred metal4 $x $y 0.34 0.34
    centred via3   $x $y 0.32 0.32
}

proc via4 {x y} {
    centred metal5 $x $y 1.42 1.42
    centred via4   $x $y 1.18 1.18
}

# ----------------------------------------------------------------------------
# Kit device cells
# ----------------------------------------------------------------------------

proc begin_cell {cell} {
    global block_cell track_y track_reach
    set block_cell $cell
    set track_y {}
    set track_reach {}
    load $cell -force
}

# Draws one kit device into its own cell, centred on the origin, and returns
# to the block.  The generators always draw at the origin of the edit cell.
proc device_cell {cell device parameters} {
    global block_cell
    load $cell -force
    box values 0 0 0 0
    set defaults [sky130::${device}_defaults]
    sky130::${device}_draw [dict merge $defaults $parameters]
    load $block_cell
}

# Extent {x1 y1 x2 y2} of a layer in the edit cell, within a window in microns
proc layer_extent {layer x1 y1 x2 y2} {
    set scale [cif scale out]
    rect_box $x1 $y1 $x2 $y2
    select clear
    select area $layer
    set extent {}
    foreach value [select bbox] {
        lappend extent [expr {$value * $scale}]
    }
    select clear
    return $extent
}

# A MOSFET cell with its gate contact on one side ("top" or "bottom"), and
# the pin geometry that routing needs, relative to the cell origin:
# gate_y, the gate pad centre; drain_x and source_x, the diffusion strips;
# strip_y1 and strip_y2, their extent; ring_y1, ring_y2 and ring_x, the
# guard ring's extent and side centre.
proc mos_cell {cell device w l gate_side parameters} {
    global block_cell
    set top [expr {$gate_side eq "top"}]
    device_cell $cell $device [dict merge \
        [list w $w l $l nf 1 m 1 guard 1 topc $top botc [expr {!$top}]] $parameters]
    load $cell
    set strip_x [expr {$l / 2.0 + 0.145}]
    if {$top} {
        set pad [layer_extent metal1 -0.05 0.0 0.05 20.0]
    } else {
        set pad [layer_extent metal1 -0.05 -20.0 0.05 0.0]
    }
    set strip [layer_extent metal1 [expr {$strip_x - 0.01}] -20.0 [expr {$strip_x + 0.01}] 20.0]
    set ring  [layer_extent psd,psc,nsd,nsc -0.01 -20.0 0.01 20.0]
    set side  [layer_extent psd,psc,nsd,nsc 0.0 -0.01 20.0 0.01]
    load $block_cell
    return [dict create \
        gate_y   [expr {([lindex $pad 1] + [lindex $pad 3]) / 2.0}] \
        drain_x  [expr {-$strip_x}] \
        source_x $strip_x \
        strip_y1 [lindex $strip 1] \
        strip_y2 [lindex $strip 3] \
        ring_y1  [lindex $ring 1] \
        ring_y2  [lindex $ring 3] \
        ring_x   [expr {[lindex $side 2] - 0.085}]]
}

# A MIM capacitor cell, with cap_x, the capacitor's centre relative to the
# cell origin, and the half width and height of its bottom plate.
proc capacitor_cell {cell device w l} {
    global block_cell
    device_cell $cell $device [list w $w l $l nx 1 ny 1]
    load $cell
    set plate [layer_extent metal3 -50.0 -50.0 50.0 50.0]
    set cap   [layer_extent mimcap -50.0 -50.0 50.0 50.0]
    load $block_cell
    return [dict create \
        cap_x       [expr {([lindex $cap 0] + [lindex $cap 2]) / 2.0}] \
        half_width  [expr {([lindex $plate 2] - [lindex $plate 0]) / 2.0}] \
        half_height [expr {([lindex $plate 3] - [lindex $plate 1]) / 2.0}]]
}

proc place {cell x y {orientation ""}} {
    set x [on_grid $x]
    set y [on_grid $y]
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orientation child 0 0 parent ${x}um ${y}um
    }
}

# Ring between an inner and an outer box, each {left bottom right top}, with
# its edges pulled in by inset.
proc ring {layer inner outer inset} {
    lassign $inner il ib ir it
    lassign $outer ol ob or ot
    set il [expr {$il - $inset}]
    set ib [expr {$ib - $inset}]
    set ir [expr {$ir + $inset}]
    set it [expr {$it + $inset}]
    set ol [expr {$ol + $inset}]
    set ob [expr {$ob + $inset}]
    set or [expr {$or - $inset}]
    set ot [expr {$ot - $inset}]
    rect $layer $ol $ob $or $ib
    rect $layer $ol $it $or $ot
    rect $layer $ol $ib $il $it
    rect $layer $ir $ib $or $it
}

# A row of nf fingers in one kit cell, with its guard ring, and the geometry
# that routing needs relative to the cell origin: pitch, the strip pitch;
# gate_y, the gate pads' centre; strip_y1 and strip_y2, the extent of the
# diffusion strips; ring_y1, ring_y2 and ring_x as for mos_cell.  Strip k
# lies at (k - nf/2) pitch and finger k between strips k and k + 1, each
# finger with its own gate pad.
proc mos_row {cell device w l nf gate_side parameters} {
    global block_cell
    set top [expr {$gate_side eq "top"}]
    device_cell $cell $device [dict merge \
        [list w $w l $l nf $nf m 1 guard 1 topc $top botc [expr {!$top}]] $parameters]
    load $cell
    set pitch [expr {$l + 0.29}]
    set first [expr {-$nf / 2.0 * $pitch}]
    set finger [expr {$first + $pitch / 2.0}]
    if {$top} {
        set pad [layer_extent metal1 [expr {$finger - 0.05}] 0.0 [expr {$finger + 0.05}] 40.0]
    } else {
        set pad [layer_extent metal1 [expr {$finger - 0.05}] -40.0 [expr {$finger + 0.05}] 0.0]
    }
    set strip [layer_extent metal1 [expr {$first - 0.01}] -40.0 [expr {$first + 0.01}] 40.0]
    set ring  [layer_extent psd,psc,nsd,nsc -0.01 -40.0 0.01 40.0]
    set side  [layer_extent psd,psc,nsd,nsc 0.0 -0.01 200.0 0.01]
    load $block_cell
    return [dict create \
        nf       $nf \
        pitch    $pitch \
        gate_y   [expr {([lindex $pad 1] + [lindex $pad 3]) / 2.0}] \
        strip_y1 [lindex $strip 1] \
        strip_y2 [lindex $strip 3] \
        ring_y1  [lindex $ring 1] \
        ring_y2  [lindex $ring 3] \
        ring_x   [expr {[lindex $side 2] - 0.085}]]
}

# Pins are put on the grid, so that vias centred on them keep their size.
proc strip_x {row x k} {
    return [on_grid [expr {$x + ($k - [dict get $row nf] / 2.0) * [dict get $row pitch]}]]
}

proc finger_x {row x k} {
    return [on_grid [expr {$x + ($k + 0.5 - [dict get $row nf] / 2.0) * [dict get $row pitch]}]]
}

# ----------------------------------------------------------------------------
# Channels of horizontal metal2 tracks
# ----------------------------------------------------------------------------

# Tracks are metal2 lanes in a channel.  Nets that share a lane must not
# overlap along it.  Each track spans the connections made to it, which
# draw_tracks paints once the block is placed.
proc channel {name y step lanes} {
    global track_y track_reach
    foreach lane $lanes {
        foreach net $lane {
            dict set track_y $name $net $y
            dict set track_reach $name $net {}
        }
        set y [expr {$y + $step}]
    }
}

proc track {name net} {
    global track_y
    return [dict get $track_y $name $net]
}

proc reach {name net x} {
    global track_reach
    dict set track_reach $name $net [concat [dict get $track_reach $name $net] $x]
}

# metal1 line from a pin at y to its track, joined by via1
proc drop {name net x y} {
    set yt [track $name $net]
    rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $yt
    via1 $x $yt
    reach $name $net $x
}

# metal3 line joining a net's tracks in several channels at x
proc riser {net x names} {
    set ys {}
    foreach name $names {
        set y [track $name $net]
        via2 $x $y
        reach $name $net $x
        lappend ys $y
    }
    rect metal3 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$ys] \
        [expr {$x + 0.15}] [tcl::mathfunc::max {*}$ys]
}

proc track_span {name net} {
    global track_reach
    set xs [dict get $track_reach $name $net]
    return [list [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]]
}

# port label on a track, midway across its widest gap between connections
proc label_track {name net} {
    global track_reach
    set xs [lsort -real [dict get $track_reach $name $net]]
    set at [lindex $xs 0]
    set widest 0.0
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a > $widest} {
            set widest [expr {$b - $a}]
            set at [expr {($a + $b) / 2.0}]
        }
    }
    label_at $net metal2 $at [track $name $net]
}

proc draw_tracks {} {
    global track_y track_reach
    dict for {name nets} $track_y {
        set spans {}
        dict for {net y} $nets {
            set xs [dict get $track_reach $name $net]
            if {[llength $xs] == 0} {continue}
            lassign [track_span $name $net] start end
            dict lappend spans $y $net $start $end
            rect metal2 $start [expr {$y - 0.15}] $end [expr {$y + 0.15}]
        }
        dict for {y list} $spans {
            foreach {net a b} $list {
                foreach {other c d} $list {
                    if {$net ne $other && $a < $d + 0.3 && $c < $b + 0.3} {
                        error "tracks $net and $other overlap in channel $name"
                    }
                }
            }
        }
    }
}
