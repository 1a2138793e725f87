# pga_ladder layout

set cell_name pga_ladder
source layout/draw.tcl
drc off
load pga_ladder
box 0 0 0 0

# Port stub on met3, down to the cell's bottom edge
proc stub {x top w} {
    rect m3 [expr {$x - $w / 2.0}] 0 [expr {$x + $w / 2.0}] $top
}

# Row geometry
# Strips stand on one baseline (the bottom of every resistor body), so a half
# drawn at another length keeps its bottom head and moves only its top head.
set pitch 7.03
set first 3.64
set body 18.5
set width [expr {2 * $first + 33 * $pitch}]
proc strip_x {strip} { return [expr {$::first + $strip * $::pitch}] }
proc bottom_head {} { return [expr {$::body - 1.0}] }
proc top_head {length} { return [expr {$::body + $length + 1.0}] }

# Halves: name, strip, length
# Unit k sits on strips k and 33 - k, so a linear gradient along the row moves
# every unit alike and leaves the tap ratios unchanged to first order.
set halves {
    xr1a 1 13.2    xr1b 32 13.2
    xr2a 31 13.2   xr2b 2 13.2
    xr3a 3 13.2    xr3b 30 13.2
    xr4a 29 13.2   xr4b 4 13.2
    xr5a 5 13.2    xr5b 28 13.2
    xr6a 27 13.2   xr6b 6 13.2
    xr7a 7 13.2    xr7b 26 13.2
    xr8a 25 13.2   xr8b 8 13.2
    xr9a 9 13.2    xr9b 24 13.2
    xr10a 23 13.2  xr10b 10 13.2
    xr11a 11 13.2  xr11b 22 13.2
    xr12a 21 13.2  xr12b 12 13.2
    xr13a 13 13.2  xr13b 20 13.2
    xr14a 19 13.2  xr14b 14 13.2
    xr15a 15 13.2  xr15b 18 13.2
    xr16a 17 13.2  xr16b 16 13.2
}
foreach {name strip length} $halves {
    set strip_of($name) $strip
    set length_of($name) $length
}

# Draw the rails
step "rails"
rect m1 0 0 $width 1.8
rect m1 0 2.2 $width 4.0

# Place the halves between shorted dummies
# Neighbouring guard rings abut, so only the leftmost strip keeps the contacts
# on its left side; two contact columns would touch and fail licon spacing.
step "resistor row"
foreach {name strip length} $halves {
    place $name sky130_fd_pr__res_high_po_5p73 0 [strip_x $strip] [expr {$body + $length / 2.0}] \
        l $length glc 0 viagb 100
}
place dummy_left sky130_fd_pr__res_high_po_5p73 0 [strip_x 0] [expr {$body + 6.6}] \
    l 13.2 viagb 100 viagt 100
place dummy_right sky130_fd_pr__res_high_po_5p73 0 [strip_x 33] [expr {$body + 6.6}] \
    l 13.2 glc 0 viagb 100 viagt 100

# Tie the dummies and the guard rings to vss
set ring [expr {$body - 2.645}]
hwire m1 $ring [strip_x 0] [strip_x 33] 0.23
foreach strip {0 33} {
    set x [strip_x $strip]
    rect m1 [expr {$x - 2.845}] [expr {$ring - 0.1}] [expr {$x + 2.845}] [expr {$body - 1.9}]
    rect m1 [expr {$x - 2.845}] [expr {$body + 15.1}] [expr {$x + 2.845}] [expr {$body + 15.93}]
    rect m1 [expr {$x - 1.0}] 3.9 [expr {$x + 1.0}] $ring
}

# Cross the row once a unit, on nested met3 and met4 tracks
# Each cross-over is 2 um of met3 and 2 um of met4 in parallel, the outermost
# unit on the outermost track. The units below tap 8 are the innermost, so
# their cross-overs are the shortest: 8 (R15 + R16) - (R1 + ... + R16) comes
# to -2090 um of wire at 0.047 Ohm/sq over 4 um, -24.6 Ohm against the
# ladder's 26.3 kOhm, so tap 8 sits about 0.09 % below 1/8. Vias are alike
# in every unit and cancel.
step "cross-overs"
set track_pitch 2.3
for {set unit 1} {$unit <= 16} {incr unit} {
    set track_y [expr {37.2 + (16 - $unit) * $track_pitch}]
    set ends {}
    foreach half {a b} {
        set name xr$unit$half
        set x [strip_x $strip_of($name)]
        set y [top_head $length_of($name)]
        stack [expr {$x - 2.6}] [expr {$y - 0.8}] [expr {$x + 2.6}] [expr {$y + 0.8}] 4
        foreach layer {m3 m4} { vwire $layer $x $y $track_y 2.0 }
        lappend ends $x
    }
    foreach layer {m3 m4} { hwire $layer $track_y {*}$ends 2.0 }
}

# Join the units at the bottom heads
step "links and taps"
set links {}
for {set unit 1} {$unit < 16} {incr unit} {
    set left [strip_x $strip_of(xr${unit}b)]
    set right [strip_x $strip_of(xr[expr {$unit + 1}]a)]
    if {$left > $right} { lassign [list $right $left] left right }
    rect m1 [expr {$left + 2.7}] [expr {$body - 2.02}] [expr {$right - 2.7}] [expr {$body + 0.025}]
    lappend links [expr {($left + $right) / 2.0}]
}
lassign [list [lindex $links 7] [lindex $links 11] [lindex $links 13] [lindex $links 14]] tap2_x tap4_x tap8_x tap16_x

# Sense gates
# NMOS left of fb and PMOS right of it, in the order vo, tap2, tap4, tap8,
# with the ref drop between the NMOS and fb, and the vo stub between fb and the PMOS.
# The gain-1 pair is 3 um wide and grows upwards only. Its centre is raised by
# half the extra width, so its gate contact, ring ties, fb bus and drain via
# stay at the coordinates of the 1 um gates.
step "sense gates"
set gate_y 6.2
set gate_w {3 1 1 1}
set ref_x [strip_x $strip_of(xr16b)]
set fb_x [expr {$ref_x + 2.5}]
set vo_x [expr {$fb_x + 2.5}]
for {set index 0} {$index < 4} {incr index} {
    set nmos_x($index) [expr {$fb_x - 12.0 + 2.5 * $index}]
    set pmos_x($index) [expr {$fb_x + 4.5 + 2.5 * $index}]
    set w [lindex $gate_w $index]
    set y [expr {$gate_y + ($w - 1) / 2.0}]
    place xn$index sky130_fd_pr__nfet_01v8 0 $nmos_x($index) $y w $w l 0.15 nf 1 topc 0 botc 1 viagb 100
    place xp$index sky130_fd_pr__pfet_01v8 0 $pmos_x($index) $y w $w l 0.15 nf 1 topc 0 botc 1 viagb 100
}
rect nwell [expr {$pmos_x(0) - 1.055}] [expr {$gate_y - 1.42}] [expr {$pmos_x(3) + 1.055}] [expr {$gate_y + 1.42}]

# Tie the NMOS rings to vss and the PMOS rings to vdd
for {set index 0} {$index < 4} {incr index} {
    set x $nmos_x($index)
    rect m1 [expr {$x - 0.765}] 3.9 [expr {$x + 0.765}] [expr {$gate_y - 1.1}]
    set x $pmos_x($index)
    foreach side {-0.45 0.45} {
        via1 [expr {$x + $side}] [expr {$gate_y - 1.155}]
        vwire m2 [expr {$x + $side}] 0.9 [expr {$gate_y - 1.155}]
        via1 [expr {$x + $side}] 0.9
    }
}

# Join the sources on fb and take the gates down to their stubs
set fb_y [expr {$gate_y - 0.12}]
set drain_y [expr {$gate_y + 0.45}]
set selects {sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3}
set stubs {}
for {set index 0} {$index < 4} {incr index} {
    foreach {kind gate_offset} {nmos -0.62 pmos -0.64} {
        set x [set ${kind}_x($index)]
        via1 [expr {$x - 0.22}] $fb_y
        via12 $x [expr {$gate_y + $gate_offset}] wide
        stub $x [expr {$gate_y + $gate_offset}] 0.5
        via12 [expr {$x + 0.22}] $drain_y
    }
    lappend stubs [lindex $selects $index] $nmos_x($index) [lindex $selects [expr {$index + 4}]] $pmos_x($index)
}
hwire m2 $fb_y [expr {$nmos_x(0) - 0.22}] [expr {$pmos_x(3) - 0.22}]
via2 $fb_x $fb_y
stub $fb_x $fb_y 0.5

# Bring the taps down to the gates on met2
# Tracks nest so that no drop crosses another tap's track: tap8 runs closest
# to the row and vo lowest.
set track_y {vo 10.5 tap2 12.6 tap4 13.4 tap8 14.2}
set drop_x [list vo [strip_x $strip_of(xr1a)] tap2 $tap2_x tap4 $tap4_x tap8 $tap8_x]
set index 0
foreach tap {vo tap2 tap4 tap8} {
    set y [dict get $track_y $tap]
    set x [dict get $drop_x $tap]
    set right [expr {$pmos_x($index) + 0.22}]
    if {$tap eq "vo"} {
        stack [expr {$x - 2.6}] [expr {[bottom_head] - 0.8}] [expr {$x + 2.6}] [expr {[bottom_head] + 0.8}] 2
        vwire m2 $x $y [bottom_head] 3.0
        hwire m2 $y $x $right 3.0
    } else {
        stack [expr {$x - 0.4}] [expr {[bottom_head] - 0.5}] [expr {$x + 0.4}] [expr {[bottom_head] + 0.5}] 2
        vwire m2 $x $y [bottom_head] 0.5
        hwire m2 $y $x $right 0.5
    }
    foreach kind {nmos pmos} {
        set riser [expr {[set ${kind}_x($index)] + 0.22}]
        vwire m3 $riser $drain_y $y
        via2 $riser $y
    }
    incr index
}

# Run vo and ref to their stubs
rect m2 [expr {$vo_x - 0.9}] 9.1 [expr {$vo_x + 0.9}] 11.9
rect via2 [expr {$vo_x - 0.8}] 9.2 [expr {$vo_x + 0.8}] 11.8
stub $vo_x 11.9 2.0
stack [expr {$ref_x - 2.6}] [expr {[bottom_head] - 0.8}] [expr {$ref_x + 2.6}] [expr {[bottom_head] + 0.8}] 3
stub $ref_x [bottom_head] 2.0

# Label the ports and the taps
step "pins"
set index 1
foreach {name x} [list vo $vo_x ref $ref_x fb $fb_x {*}$stubs] {
    set port($name) $x
}
foreach name {vo ref fb sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3} {
    pin $name m3 $port($name) 0.3 $index
    incr index
}
pin vdd m1 [expr {$width / 2.0}] 0.9 12
pin vss m1 [expr {$width / 2.0}] 3.1 13
foreach {name x} [list tap2 $tap2_x tap4 $tap4_x tap8 $tap8_x tap16 $tap16_x] {
    pin $name m1 $x [expr {$body - 1.8}]
}

# Write the GDS
step "writing build/layout/pga_ladder.gds"
select top cell
file mkdir build/layout
gds write build/layout/pga_ladder.gds
quit -noprompt
