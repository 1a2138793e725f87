# baogainstage macro layout

set cell_name baogainstage
source layout/draw.tcl
drc off

# Read the leaf layouts
# The routed control block is read as it is, so Magic keeps its layers and
# the flow's result stays the one that was signed off.
step "reading the core, the ladder and the control block"
gds readonly true
gds read build/flow/results/sky130hd/pga_ctrl/base/6_final.gds
gds readonly false
gds read build/layout/pga_core.gds
gds read build/layout/pga_ladder.gds
load baogainstage
box 0 0 0 0

# Block origins
# The core sits so that its fb riser lines up with the ladder's fb stub, and
# the ladder stands above a channel of met4 tracks.
set ctrl_x 4.0
set ctrl_y 1.0
set ladder_x 1.0
set ladder_y 79.0
set core_x [expr {$ladder_x + 118.62 - 51.5}]
set core_y 1.0
set core_width 133.3
set width 241.5
set height [expr {$ladder_y + 72.7 + 1.0}]
# Heights of the control block's gain and power-down pins, as flow/pins.tcl fixes them
set ctrl_inputs {g1 20.74 g0 24.82 pd 28.90}
proc core {x y} { list [expr {$::core_x + $x}] [expr {$::core_y + $y}] }
proc ctrl {x y} { list [expr {$::ctrl_x + $x}] [expr {$::ctrl_y + $y}] }
proc ladder {x} { expr {$::ladder_x + $x} }

step "placing the blocks"
getcell pga_ctrl 0 child 0 0 parent ${ctrl_x}um ${ctrl_y}um
getcell pga_core 0 child 0 0 parent ${core_x}um ${core_y}um
getcell pga_ladder 0 child 0 0 parent ${ladder_x}um ${ladder_y}um

# Supply straps
# vdd and vss run the macro's whole height on met4 in the lanes left and right
# of the ladder's cross-overs. An SoC grid drops its met5 vias onto them, so
# the macro draws no met5 above them.
step "supply straps"
set strap_width 2.0
set left_straps {vss 2.0 vdd 5.6}
set right_straps {vdd 234.9 vss 238.5}
set straps [concat $left_straps $right_straps]
foreach {net x} $straps {
    rect m4 [expr {$x - $strap_width / 2.0}] 0 [expr {$x + $strap_width / 2.0}] $height
}

# Join a rail to every strap of its net over the rail's height
proc tap_straps {net y1 y2} {
    foreach {strap x} $::straps {
        if {$strap ne $net} continue
        set half [expr {$::strap_width / 2.0 - 0.3}]
        stack [expr {$x - $half}] [expr {$y1 + 0.25}] [expr {$x + $half}] [expr {$y2 - 0.25}] 4
    }
}

# Supply of the control block
# Its rails are met5 straps. Two met2 risers between the blocks join them to
# the core's met1 rails, and a met3 jumper at its left edge takes each down
# to its strap.
step "supply"
set vss_x [expr {$ctrl_x + 52.5}]
set vdd_x [expr {$ctrl_x + 56.0}]
lassign [ctrl 0 19.04] - vss_strap
lassign [ctrl 0 32.64] - vdd_strap
lassign [core 0 -0.14] - vss_rail
lassign [core 0 64.14] - vdd_rail
vwire m2 $vss_x [expr {$core_y + 0.2}] $vss_strap 2.0
vwire m2 $vdd_x $vdd_strap $vdd_rail 2.0
foreach dx {-0.5 0.5} {
    via1 [expr {$vss_x + $dx}] $vss_rail
    via1 [expr {$vdd_x + $dx}] $vdd_rail
}
foreach {x y} [list $vss_x $vss_strap $vdd_x $vdd_strap] {
    square m3 $x $y 0.7
    foreach dy {-0.4 0.4} {
        via2 $x [expr {$y + $dy}]
        via3 $x [expr {$y + $dy}]
    }
    via4 $x $y
}
rect m5 [expr {$ctrl_x + 5.06}] [expr {$ctrl_y + 18.24}] [expr {$vss_x + 1.0}] [expr {$ctrl_y + 19.84}]
rect m5 [expr {$ctrl_x + 5.06}] [expr {$ctrl_y + 31.84}] [expr {$vdd_x + 1.0}] [expr {$ctrl_y + 33.44}]
set jumper_x [expr {$ctrl_x + 6.5}]
foreach {net y} [list vss $vss_strap vdd $vdd_strap] {
    via4 $jumper_x $y
    set x [dict get $left_straps $net]
    hwire m3 $y $x $jumper_x 1.0
    foreach dy {-0.4 0.4} {
        via3 $jumper_x [expr {$y + $dy}]
        via3 $x [expr {$y + $dy}]
    }
}

# Core rails
# Both run on in met1 to the straps on either side.
set core_right [expr {$core_x + $core_width}]
set vss_bottom [expr {$core_y - 1.0}]
set vss_top [expr {$core_y + 0.715}]
set vdd_bottom [expr {$core_y + 63.285}]
set vdd_top [expr {$core_y + 65.0}]
set half [expr {$strap_width / 2.0}]
rect m1 [expr {[dict get $left_straps vss] - $half}] $vss_bottom [expr {[dict get $right_straps vss] + $half}] $vss_top
rect m1 [expr {[dict get $left_straps vdd] - $half}] $vdd_bottom $core_x $vdd_top
rect m1 $core_right $vdd_bottom [expr {[dict get $right_straps vdd] + $half}] $vdd_top
tap_straps vss $vss_bottom $vss_top
tap_straps vdd $vdd_bottom $vdd_top

# Supply of the ladder
# vdd rises in met1 from the core's top rail to the ladder's bottom rail. vss
# runs past the core's right edge and up a met2 riser to the ladder's vss rail,
# which lies above its vdd rail.
rect m1 [expr {$core_x + 75.0}] [expr {$core_y + 63.285}] [expr {$core_x + 95.0}] [expr {$ladder_y + 1.8}]
set riser_x [expr {$core_right + 4.0}]
vwire m2 $riser_x $core_y [expr {$ladder_y + 3.1}] 2.0
foreach dx {-0.5 0.5} {
    via1 [expr {$riser_x + $dx}] [expr {$core_y - 0.14}]
    foreach dy {-0.4 0.4} { via1 [expr {$riser_x + $dx}] [expr {$ladder_y + 3.1 + $dy}] }
}
tap_straps vdd $ladder_y [expr {$ladder_y + 1.8}]
tap_straps vss [expr {$ladder_y + 2.2}] [expr {$ladder_y + 4.0}]

# Power-down drivers to the core
step "power-down nets"
foreach {net y x_core y_core} {pdo 24.82 35.3 12.505 pdob 28.90 26.0 37.8} {
    lassign [ctrl 51.0 $y] x0 y0
    lassign [core $x_core $y_core] x1 y1
    hwire m3 $y0 [expr {$ctrl_x + 49.2}] $x0 0.4
    via3 $x0 $y0
    hwire m4 $y0 $x0 $x1 0.4
    vwire m4 $x1 $y0 $y1 0.4
    via3 $x1 $y1
    pin $net m4 [expr {$x0 + 2.0}] $y0
}

# Channel between the core and the ladder
# Every net crosses on its own met4 track and turns up or down in met3, so no
# two met3 risers share a column over the same height. ref crosses in a wide
# lane below sel0 (drawn below), and vo's track lies at the lane's height
# only right of the ladder's ref stub, where the lane has ended.
step "channel"
set track {inp 67.5 vo 69.5 sel0 70.5 sel1 71.5 sel2 72.5 sel3 73.5
           selb0 74.5 selb1 75.5 selb2 76.5 selb3 77.5}
set stub {sel0 106.62 sel1 109.12 sel2 111.62 sel3 114.12 ref 116.12 fb 118.62
          vo 121.12 selb0 123.12 selb1 125.62 selb2 128.12 selb3 130.62}
set gate_pin {sel0 14.03 selb0 16.79 sel1 19.55 selb1 22.31 sel2 25.07 selb2 27.83
              sel3 30.59 selb3 33.35}
set core_top [expr {$core_y + 65.0}]

# Run fb straight up
lassign [core 51.5 0] fb_x -
vwire m3 $fb_x [expr {$core_top - 0.5}] [expr {$ladder_y + 0.5}] 0.5
pin fb m3 $fb_x [expr {$core_top + 1.0}]

# Take inp and ref to the left edge
# Both step down to met3 right of the supply straps and pass under them.
set turn_x 10.0
lassign [core 47.0 0] inp_x -
set y [dict get $track inp]
vwire m3 $inp_x [expr {$core_top - 0.5}] $y 0.3
via3 $inp_x $y
hwire m4 $y $turn_x $inp_x 0.4
via3 $turn_x $y
hwire m3 $y 0.2 $turn_x 0.4

# ref carries the ladder's whole current, and every ohm between the pin and
# the ladder's foot adds about 0.03 % of gain error at gain 8 (ff_hot), so it
# runs in a lane 1.85 um wide between the inp and sel0 tracks (0.35 and
# 0.4 um from their 0.4 um wires) instead of on a track. The lane is met4
# from the left strap's edge to the ladder's ref stub, doubled by met3
# wherever the sense-gate risers from the control block leave met3 free,
# with via3 over the whole of each overlap, and met3 alone takes it under
# the straps to the pin.
set ref_low [expr {[dict get $track inp] + 0.2 + 0.35}]
set ref_high [expr {[dict get $track sel0] - 0.2 - 0.4}]
set x [ladder [dict get $stub ref]]
# half the width of the ladder's ref stub, 2 um
set stub_half 1.0
set ref_end [expr {$x + $stub_half}]
set ref_m4_start [expr {[dict get $left_straps vdd] + $strap_width / 2.0 + 0.4}]
set riser_xs [lmap {net x_pin} $gate_pin {lindex [ctrl $x_pin 0] 0}]
set ref_gap_left [expr {[tcl::mathfunc::min {*}$riser_xs] - 0.65}]
set ref_gap_right [expr {[tcl::mathfunc::max {*}$riser_xs] + 0.65}]
rect m4 $ref_m4_start $ref_low $ref_end $ref_high
rect m3 0.0 $ref_low $ref_gap_left $ref_high
rect m3 $ref_gap_right $ref_low $ref_end $ref_high
foreach {x1 x2} [list $ref_m4_start $ref_gap_left $ref_gap_right $ref_end] {
    rect via3 [expr {$x1 + 0.1}] [expr {$ref_low + 0.1}] [expr {$x2 - 0.1}] [expr {$ref_high - 0.1}]
}
# Up to the ladder as wide as the ladder's own stub
rect m3 [expr {$x - $stub_half}] $ref_low $ref_end [expr {$ladder_y + 0.5}]

# Bring vo from the core's output stage to the ladder's top end
lassign [core 121.5 0] x0 -
set x1 [ladder [dict get $stub vo]]
set y [dict get $track vo]
vwire m3 $x0 [expr {$core_top - 0.5}] $y 0.3
via3 $x0 $y
hwire m4 $y $x0 $x1 0.4
via3 $x1 $y
vwire m3 $x1 $y [expr {$ladder_y + 0.5}] 1.0
pin vo m4 [expr {$x1 + 2.0}] $y

# Carry the sense-gate drives from the control block's top edge
# Each met2 pin is extended above the block and stepped up to met3 there,
# clear of the block's own met3.
dict for {net x_pin} $gate_pin {
    lassign [ctrl $x_pin 49.6] x0 -
    lassign [ctrl 0 52.0] - y0
    set y [dict get $track $net]
    set x1 [ladder [dict get $stub $net]]
    vwire m2 $x0 [expr {$ctrl_y + 49.2}] $y0 0.14
    via2 $x0 $y0
    vwire m3 $x0 $y0 $y 0.3
    via3 $x0 $y
    hwire m4 $y $x0 $x1 0.4
    via3 $x1 $y
    vwire m3 $x1 $y [expr {$ladder_y + 0.5}] 0.5
    pin $net m4 [expr {$x0 + 1.0}] $y
}

# Gain and power-down inputs to the left edge
step "logic inputs"
foreach {net y} $ctrl_inputs {
    lassign [ctrl 0 $y] - y0
    hwire m3 $y0 0.2 [expr {$ctrl_x + 0.8}] 0.4
}

# Output to the right edge
lassign [core 132.8 30.0] x0 out_y
hwire m3 $out_y $x0 [expr {$width - 0.2}] 0.4

# Label the macro's pins at its edges
step "pins"
set pins [list \
        ref m3 0.2 [expr {($ref_low + $ref_high) / 2.0}] input analog \
        inp m3 0.2 [dict get $track inp] input analog \
        out m3 [expr {$width - 0.2}] $out_y output analog]
foreach {net y} $ctrl_inputs {
    lappend pins $net m3 0.2 [lindex [ctrl 0 $y] 1] input signal
}
set index 1
foreach {net class use} {vdd inout power vss inout ground} {
    foreach {strap x} $straps {
        if {$strap ne $net} continue
        box values [format %.3fum [expr {$x - $half}]] 0 [format %.3fum [expr {$x + $half}]] [format %.3fum $height]
        label $net c m4
        port make $index
        port class $class
        port use $use
    }
    incr index
}
foreach {net layer x y class use} $pins {
    pin $net $layer $x $y $index
    port class $class
    port use $use
    incr index
}

# Fix the outline
# FIXED_BBOX is in Magic's internal units of 0.01 um here
select top cell
property FIXED_BBOX "0 0 [expr {round($width * 100)}] [expr {round($height * 100)}]"

# Write the GDS
step "writing build/layout/baogainstage.gds"
select top cell
file mkdir build/layout
gds write build/layout/baogainstage.gds

# Write the abstract from the same layout
step "writing build/layout/baogainstage.lef"
lef write build/layout/baogainstage.lef -hide
quit -noprompt
