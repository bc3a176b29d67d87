# ============================================================================
# draw.tcl                Draws the integrator core and writes GDS
# ============================================================================

set layout_dir [file dirname [info script]]
source [file join $layout_dir helpers.tcl]
source [file join $layout_dir caps_int1.tcl]
source [file join $layout_dir bootstrap_switch.tcl]
source [file join $layout_dir ota1.tcl]
source [file join $layout_dir cmfb.tcl]

set out_dir build/layout
file delete -force $out_dir
file mkdir $out_dir
cd $out_dir

set blocks {caps_int1 bootstrap_switch ota1 cmfb}
if {[info exists ::env(LAYOUT_BLOCKS)]} {
    set blocks $::env(LAYOUT_BLOCKS)
}

# Magic carries on after a failed command, so any error ends the run here.
if {[catch {
    foreach block $blocks {
        draw_$block
        load $block
        gds write $block.gds
    }
} problem]} {
    puts stderr "layout: $problem"
    exit 1
}
quit -noprompt
