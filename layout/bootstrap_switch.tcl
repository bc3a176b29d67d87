# ============================================================================
# bootstrap_switch.tcl    Bootstrapped NMOS sampling switch
# ============================================================================

# ----------------------------------------------------------------------------
# Devices and tracks
# ----------------------------------------------------------------------------

# name, width, drain, gate, source, as in the schematic
set boot_nfets {
    mof 1.0  mid  clkb vss
    moc 1.0  gate vdd  mid
    msw 4.0  in   gate out
    min 1.0  in   gate bot
    mpf 0.42 pg   gate bot
    mps 0.42 pg   clk  bot
    mbg 1.0  bot  clkb vss
}
set boot_pfets {
    mpu 0.42 pg   clk  vdd
    mtg 2.0  top  pg   gate
    mch 1.0  top  gate vdd
}

# Horizontal metal2 tracks, listed outwards from the rows they serve
set boot_bottom_tracks {gate mid pg bot in out vss}
set boot_middle_tracks {gate clk clkb vdd pg}
set boot_top_tracks    {gate pg vdd top}
set boot_risers        {gate pg vdd}
set boot_ports         {in out vss clk clkb vdd}

set boot_pitch      1.58
set boot_track      0.3
set boot_track_step 0.6
set boot_line       0.23

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

proc boot_line {x y1 y2} {
    global boot_line
    rect metal1 [expr {$x - $boot_line / 2.0}] $y1 [expr {$x + $boot_line / 2.0}] $y2
}

proc draw_bootstrap_switch {} {
    global boot_nfets boot_pfets boot_bottom_tracks boot_middle_tracks boot_top_tracks
    global boot_risers boot_ports boot_pitch boot_track boot_track_step

    begin_cell bootstrap_switch

    # device cells, the outer ones with metal on the guard-ring side they tie from
    set devices {}
    set index 0
    foreach {name w drain gate source} $boot_nfets {
        set extra {}
        if {$name eq "mof"} {set extra {viagl 100}}
        if {$name eq "mbg"} {set extra {viagr 100}}
        set pins [mos_cell bootstrap_switch_$name sky130_fd_pr__nfet_01v8 $w 0.15 top $extra]
        dict set devices $name [dict merge $pins [list x [expr {$index * $boot_pitch}] \
            y 0.0 drain $drain gate $gate source $source row n]]
        incr index
    }
    set index 0
    foreach {name w drain gate source} $boot_pfets {
        set extra {}
        if {$name eq "mpu"} {set extra {viagl 100}}
        if {$name eq "mch"} {set extra {viagr 100}}
        set pins [mos_cell bootstrap_switch_$name sky130_fd_pr__pfet_01v8 $w 0.15 bottom $extra]
        # mpu sits in its own well, tied to vdd rather than to the boosted top
        set x [expr {$boot_pitch / 2.0 + $index * $boot_pitch + ($name eq "mpu" ? 0.0 : 3.4 - $boot_pitch)}]
        dict set devices $name [dict merge $pins [list x $x drain $drain gate $gate \
            source $source row p]]
        incr index
    }
    set capacitor [capacitor_cell bootstrap_switch_cb sky130_fd_pr__cap_mim_m3_1 9.0 9.0]

    # rows and channels
    set n_top    -100.0
    set n_bottom  100.0
    set p_low     100.0
    dict for {name pins} $devices {
        if {[dict get $pins row] eq "n"} {
            set n_top    [expr {max($n_top, [dict get $pins ring_y2])}]
            set n_bottom [expr {min($n_bottom, [dict get $pins ring_y1])}]
        } else {
            set p_low [expr {min($p_low, [dict get $pins ring_y1])}]
        }
    }
    set tracks {}
    set y [expr {$n_bottom - 0.6}]
    foreach net $boot_bottom_tracks {
        dict set tracks bottom $net $y
        set y [expr {$y - $boot_track_step}]
    }
    set y [expr {$n_top + 0.6}]
    foreach net $boot_middle_tracks {
        dict set tracks middle $net $y
        set middle_last $y
        set y [expr {$y + $boot_track_step}]
    }
    set p_y [expr {$middle_last + 0.6 - $p_low}]
    set p_top -100.0
    dict for {name pins} $devices {
        if {[dict get $pins row] eq "p"} {
            dict set devices $name y $p_y
            set p_top [expr {max($p_top, $p_y + [dict get $pins ring_y2])}]
        }
    }
    set y [expr {$p_top + 0.6}]
    foreach net $boot_top_tracks {
        dict set tracks top $net $y
        set y [expr {$y + $boot_track_step}]
    }

    # devices and their lines to the tracks
    set right 0.0
    set reach {}
    dict for {name pins} $devices {
        set x [dict get $pins x]
        set y [dict get $pins y]
        place bootstrap_switch_$name $x $y
        set right [expr {max($right, $x + 0.8)}]
        set outward [expr {[dict get $pins row] eq "n" ? "bottom" : "top"}]
        foreach terminal {drain source} {
            set net   [dict get $pins $terminal]
            set track [dict get $tracks $outward $net]
            set line_x [expr {$x + [dict get $pins ${terminal}_x]}]
            set end [expr {$outward eq "bottom" ? $y + [dict get $pins strip_y2] : $y + [dict get $pins strip_y1]}]
            boot_line $line_x $track $end
            via1 $line_x $track
            dict lappend reach "$outward $net" $line_x
        }
        set net   [dict get $pins gate]
        set track [dict get $tracks middle $net]
        set gate_y [expr {$y + [dict get $pins gate_y]}]
        boot_line $x $track $gate_y
        via1 $x $track
        dict lappend reach "middle $net" $x
    }

    # guard rings: nmos to vss, the boosted pmos pair to top, mpu to vdd
    foreach {name side net} {mof -1 vss mbg 1 vss mpu -1 vdd mch 1 top} {
        set pins [dict get $devices $name]
        set x [expr {[dict get $pins x] + $side * [dict get $pins ring_x]}]
        set y [dict get $pins y]
        set outward [expr {[dict get $pins row] eq "n" ? "bottom" : "top"}]
        set track [dict get $tracks $outward $net]
        boot_line $x $track $y
        via1 $x $track
        dict lappend reach "$outward $net" $x
    }

    # boost capacitor to the right, top plate up to top, bottom plate down to bot
    set cap_x [expr {$right + 2.0 + [dict get $capacitor half_width]}]
    set top_track [dict get $tracks top top]
    set bot_track [dict get $tracks bottom bot]
    set cap_y [expr {$top_track - 1.8 - [dict get $capacitor half_height]}]
    place bootstrap_switch_cb $cap_x $cap_y
    set plate_x [expr {$cap_x + [dict get $capacitor cap_x]}]
    rect metal4 [expr {$plate_x - 0.5}] $cap_y [expr {$plate_x + 0.5}] [expr {$top_track + 0.3}]
    via3 $plate_x $top_track
    via2 $plate_x $top_track
    centred metal3 $plate_x $top_track 0.6 0.6
    rect metal3 [expr {$plate_x - 0.5}] $bot_track [expr {$plate_x + 0.5}] $cap_y
    via2 $plate_x $bot_track
    dict lappend reach "top top" $plate_x
    dict lappend reach "bottom bot" $plate_x

    # Nets in more than one channel rise on metal3 near the middle of their
    # connections, at least 0.8 apart, and each track spans its connections.
    set riser_x {}
    set previous -100.0
    foreach net $boot_risers {
        set xs {}
        dict for {key values} $reach {
            if {[lindex $key 1] eq $net} {lappend xs {*}$values}
        }
        set x [on_grid [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0 + 0.4}]]
        set x [expr {max($x, $previous + 0.8)}]
        dict set riser_x $net $x
        set previous $x
    }
    set labelled {}
    set spans {}
    dict for {channel nets} $tracks {
        dict for {net y} $nets {
            set xs [dict get $reach "$channel $net"]
            if {[dict exists $riser_x $net]} {
                lappend xs [dict get $riser_x $net]
                via2 [dict get $riser_x $net] $y
                dict lappend spans $net $y
            }
            set start [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set end   [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
            rect metal2 $start [expr {$y - $boot_track / 2.0}] $end [expr {$y + $boot_track / 2.0}]
            if {$net in $boot_ports && ![dict exists $labelled $net]} {
                label_at $net metal2 [expr {($start + $end) / 2.0}] $y
                dict set labelled $net 1
            }
        }
    }
    dict for {net ys} $spans {
        set x [dict get $riser_x $net]
        rect metal3 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$ys] \
            [expr {$x + 0.2}] [tcl::mathfunc::max {*}$ys]
    }

    select top cell
}
