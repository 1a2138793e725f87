# pga_core layout

set cell_name pga_core
source layout/draw.tcl
drc off
load pga_core
box 0 0 0 0

# Gate stub on m1 from a bar to a track
proc stub {x y1 y2} {
    rect m1 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
}

# Source stripe up or down to the ring strip
proc up {x top} { rect m1 [expr {$x - 0.115}] [expr {$top - 0.03}] [expr {$x + 0.115}] [expr {$top + 0.4}] }
proc down {x bottom} { rect m1 [expr {$x - 0.115}] 0.6 [expr {$x + 0.115}] [expr {$bottom + 0.03}] }

# PMOS hang from the vdd rail with their gate contacts at the bottom, and NMOS stand
# on the vss rail with them at the top, so that sources reach the ring strip directly.
set hanging {topc 0 botc 1 viagt 100}
set standing {topc 1 botc 0 viagb 100}

# Draw the rails
step "rails and tracks"
rect m1 0 63.285 133.3 65.0
rect m1 0 -1.0 133.3 0.715

# Run the tracks
hwire m2 40.2 27.805 116.0
hwire m2 38.6 32.0 124.8
hwire m2 37.8 24.9 124.33
hwire m2 52.2 10.125 24.105
hwire m2 8.0 8.855 23.955
hwire m2 8.8 10.0 27.28
hwire m2 9.6 20.955 33.68
hwire m2 10.4 16.855 27.805
hwire m2 11.2 27.5 32.0

# Place R_B between shorted dummies
step "bias"
place xrb sky130_fd_pr__res_high_po_1p41 0 3.5 31.745 l 57 nx 3 viagb 100
rect m1 2.845 62.2 4.155 63.4
rect m1 0.955 0.6 2.265 62.295
rect m1 4.735 0.6 6.045 62.295
via1 3.5 2.25
hwire m2 2.25 3.5 7.4
vwire m2 7.4 2.25 62.4
hwire m2 62.4 7.4 19.875

# Place the K devices, wells on rs
foreach {name x} {xmka 10.125 xmkb 19.875} {
    place $name sky130_fd_pr__pfet_01v8_lvt 0 $x 57.745 w 8 l 1 nf 2 {*}$hanging
    up [expr {$x - 1.29}] 61.925
    up [expr {$x + 1.29}] 61.925
    via1 $x 62.4
    rect m1 [expr {$x - 1.125}] 53.49 [expr {$x + 1.125}] 53.72
    stub $x 52.2 53.72
    via1 $x 52.2
    via1 $x 58.0
}
hwire m2 58.0 10.125 19.875
via2 10.125 58.0
vwire m3 10.125 8.8 58.0
via2 10.125 8.8

place xmp1 sky130_fd_pr__pfet_01v8_lvt 0 15.0 58.745 w 8 l 1 nf 1 {*}$hanging
up 15.645 62.925
rect m1 14.24 54.49 14.6 55.0
stub 15.0 52.2 54.72
via1 15.0 52.2

# Drop pg to the NMOS row
vwire m3 12.9 8.0 52.2
via2 12.9 52.2
via2 12.9 8.0

# Place the pg clamp
place xmc1 sky130_fd_pr__pfet_01v8 0 24.325 62.245 w 1 l 0.15 nf 1 {*}$hanging
up 24.545 62.925
via1 24.105 62.45
vwire m2 24.105 52.2 62.45
rect m1 24.18 61.49 25.03 61.72
stub 24.9 37.8 61.72
via1 24.9 37.8

# Place the pb diode
place xmp3 sky130_fd_pr__pfet_01v8 0 27.805 60.245 w 5 l 1 nf 2 {*}$hanging
up 26.515 62.925
up 29.095 62.925
rect m1 26.68 57.44 28.93 57.76
rect m1 27.69 57.7 27.92 57.95
via12 27.805 57.6
vwire m3 27.805 10.4 57.6
via2 27.805 40.2
via2 27.805 10.4

# Place the pb clamp
place xmcb sky130_fd_pr__pfet_01v8 0 31.285 61.745 w 2 l 0.15 nf 1 {*}$hanging
up 31.505 62.925
via12 31.065 62.5
vwire m3 31.065 40.2 62.5
via2 31.065 40.2
stub 31.285 37.8 60.72
via1 31.285 37.8

# Stand the start-up load upright
place xms3 sky130_fd_pr__pfet_01v8 90 33.5 52.6 w 0.42 l 20 nf 1 {*}$hanging
rect m1 33.47 62.75 33.89 63.4
rect m1 34.25 63.2 34.48 63.4
via12 33.68 42.455
vwire m3 33.68 9.6 42.455
via2 33.68 9.6
rect m1 33.02 38.45 33.28 42.7
via1 33.15 38.6

# Merge the vdd wells
rect nwell 23.27 59.825 46.745 63.665
rect nwell 34.5 56.825 34.9 59.9

# Place the bias NMOS row
foreach {name x} {xmn1 10.0 xmn2 14.0 xmn3 18.0} {
    place $name sky130_fd_pr__nfet_01v8 0 $x 3.23 w 4 l 2 nf 1 {*}$standing
    down [expr {$x + 1.145}] 1.075
    stub $x 5.3 8.8
    via1 $x 8.8
}
via12 8.855 3.2
vwire m3 8.855 3.2 8.0
via2 8.855 8.0
rect m1 12.74 5.0 13.1 5.465
via12 16.855 3.2
vwire m3 16.855 3.2 10.4
via2 16.855 10.4

foreach {name x gate} {xms2 21.6 8.8 xms1 24.6 9.6} {
    place $name sky130_fd_pr__nfet_01v8 0 $x 1.73 w 1 l 1 nf 1 {*}$standing
    down [expr {$x + 0.645}] 1.075
    stub $x 2.3 $gate
    via1 $x $gate
}
via12 20.955 1.6
vwire m3 20.955 1.6 9.6
via2 20.955 9.6
via12 23.955 1.6
vwire m3 23.955 1.6 8.0
via2 23.955 8.0

# Leave 0.675 um between ms1 and mc2 taps, or their psdm gap fails psdm.1.
foreach {name x drain} {xmc2 27.5 8.8 xmc3 29.7 9.6} {
    place $name sky130_fd_pr__nfet_01v8 0 $x 1.73 w 1 l 0.15 nf 1 {*}$standing
    down [expr {$x + 0.22}] 1.075
    via12 [expr {$x - 0.22}] 1.6
    vwire m3 [expr {$x - 0.22}] 1.6 $drain
    via2 [expr {$x - 0.22}] $drain
    stub $x 2.3 11.2
    via1 $x 11.2
}
vwire m3 32.0 11.2 38.6
via2 32.0 11.2
via2 32.0 38.6

# Split the tail beside the pair
step "stage 1"
foreach {name x} {xm5a 43.335 xm5b 79.865} {
    place $name sky130_fd_pr__pfet_01v8 0 $x 60.245 w 5 l 1 nf 12 {*}$hanging
    for {set k 0} {$k <= 12} {incr k} {
        set xs [expr {$x - 7.74 + 1.29 * $k}]
        if {$k % 2 == 0} { up $xs 62.925 } else { via1 $xs 60.4 }
    }
    rect m1 [expr {$x - 7.575}] 57.49 [expr {$x + 7.575}] 57.72
}
hwire m2 60.4 36.885 49.785
hwire m2 60.4 73.415 86.315
via2 49.785 60.4
via2 73.415 60.4
hwire m3 60.4 49.785 73.415
stub 36.0 40.2 57.72
via1 36.0 40.2
stub 87.2 40.2 57.72
via1 87.2 40.2

# Hang the two shift sources under the tail, one each side of the pair
# Both carry the same current into the mirror, so they sit at mirrored places.
foreach {name x drop y} {xmls1 43.335 44.5 36.0 xmls2 79.865 78.7 31.2} {
    place $name sky130_fd_pr__pfet_01v8 0 $x 49.935 w 13 l 2 nf 4 {*}$hanging
    foreach dx {-4.58 0 4.58} { up [expr {$x + $dx}] 56.615 }
    via1 [expr {$x - 2.29}] 45.0
    via1 [expr {$x + 2.29}] 45.0
    hwire m2 45.0 [expr {$x - 2.29}] [expr {$x + 2.29}]
    via2 $drop 45.0
    vwire m3 $drop 45.0 $y
    via2 $drop $y
    rect m1 [expr {$x - 4.415}] 43.18 [expr {$x + 4.415}] 43.41
    stub $x 40.2 43.41
    via1 $x 40.2
}

# Place the pair, AAAABBBB over BBBBAAAA
place xpair sky130_fd_pr__pfet_01v8_lvt 0 61.6 52.98 w 9 l 1.5 nf 8 m 2 viagt 100
foreach y {45.0 57.0} {
    foreach xs {54.44 58.02 61.6 65.18 68.76} { via1 $xs $y }
    hwire m2 $y 54.44 68.76
    via2 54.44 $y
    via2 68.76 $y
}
vwire m3 54.44 45.0 60.4
vwire m3 68.76 45.0 60.4

# Take the drains down, x on the outer columns and d1 on the inner ones
foreach {y x1 x2 riser} {55.0 56.23 59.81 56.23 55.0 63.39 66.97 63.39 47.0 56.23 59.81 59.81 47.0 63.39 66.97 66.97} {
    via1 $x1 $y
    via1 $x2 $y
    hwire m2 $y $x1 $x2
    via2 $riser $y
}
vwire m3 56.23 32.8 55.0
vwire m3 66.97 32.8 47.0
vwire m3 59.81 34.4 47.0
vwire m3 63.39 34.4 55.0

# Loop fb and inp over the pair
# The gates are contacted between the rows, where fb and inp cross diagonally.
rect m1 52.37 53.135 61.435 53.365
rect m1 53.04 52.595 61.435 52.825
rect m1 61.765 53.135 70.16 53.365
rect m1 61.765 52.595 70.83 52.825
via1 52.5 53.25
via1 53.2 52.71
via1 70.0 53.25
via1 70.7 52.71
vwire m2 53.2 52.71 61.6
vwire m2 70.0 53.25 61.6
hwire m2 61.6 53.2 70.0
vwire m2 52.5 53.25 62.4
vwire m2 70.7 52.71 62.4
hwire m2 62.4 47.0 70.7

# Place the mirror resistors between shorted dummies
place xrs sky130_fd_pr__res_high_po_2p85 0 61.6 5.3 l 5.3 nx 4 viagb 100
rect m1 55.2 0.6 58.01 9.97
rect m1 65.19 0.6 68.0 9.97
via12 59.935 8.95
via12 63.265 8.95

# Place the mirror, AB over BA
# Each device is split in two so that the sources of M3 and M4 stay apart.
foreach {name x y} {xm3a 56.45 23.555 xm4a 66.75 23.555 xm4b 56.45 15.295 xm3b 66.75 15.295} {
    set ring {}
    if {$y < 20} { set ring {viagb 100} }
    place $name sky130_fd_pr__nfet_01v8_lvt 0 $x $y w 7 l 2 nf 4 topc 1 botc 0 {*}$ring
    rect m1 [expr {$x - 4.415}] [expr {$y + 3.505}] [expr {$x + 4.415}] [expr {$y + 3.735}]
}
rect m1 51.33 0.6 51.6 11.28
rect m1 71.6 0.6 71.87 11.28
rect m1 51.33 11.05 71.87 11.28
rect m1 60.865 18.8 62.335 19.03
rect m1 60.865 27.06 62.335 27.29

# Gather the mirror sources and drains row by row
foreach {y strips} {
    21.0 {51.87 56.45 61.03 62.17 66.75 71.33}
    24.6 {54.16 58.74 64.46 69.04}
    12.2 {62.17 66.75 71.33}
    13.4 {51.87 56.45 61.03}
    15.8 {64.46 69.04}
    17.0 {54.16 58.74}
} {
    foreach xs $strips { via1 $xs $y }
}
hwire m2 21.0 51.87 61.03
hwire m2 21.0 62.17 71.33
hwire m2 24.6 54.16 58.74
hwire m2 24.6 64.46 69.04
hwire m2 12.2 59.935 71.33
hwire m2 13.4 51.87 63.265
hwire m2 15.8 54.5 69.04
hwire m2 17.0 54.16 68.7
foreach {x ys} {59.935 {12.2 21.0} 63.265 {13.4 21.0} 54.5 {15.8 24.6 34.4} 68.7 {17.0 24.6 32.8}} {
    foreach y $ys { via2 $x $y }
}
vwire m3 59.935 8.95 21.0
vwire m3 63.265 8.95 21.0
vwire m3 54.5 15.8 34.4
vwire m3 68.7 17.0 32.8

# Run mg up the centre line
via12 61.6 18.915
via12 61.6 27.175
vwire m3 61.6 18.915 36.0
via2 61.6 36.0

# Fold the mg resistor in two, with both ends at the top
place xrls1 sky130_fd_pr__res_high_po_1p41 0 40.0 18.0 l 30 nx 2 viagb 100
rect m1 38.4 1.1 41.6 2.9
stub 39.055 34.6 36.0
via1 39.055 36.0
via1 40.945 34.4

# Join mg, d1 and x across the stage
hwire m2 36.0 39.055 61.6
hwire m2 34.4 40.945 72.0
via2 59.81 34.4
via2 63.39 34.4
hwire m2 32.8 56.23 89.5
via2 56.23 32.8
via2 66.97 32.8
via2 89.5 32.8

# Place the bypass of the mg resistor right of the mirror, at the end of d1's
# met2 wire, with d1 on its bottom plate and mg on its top plate
place xc3 sky130_fd_pr__cap_mim_m3_1 0 77.6 16.0 w 12 l 12
via2 72.0 34.4
vwire m3 72.0 21.0 34.4
via3 61.6 35.0
hwire m4 35.0 61.6 77.6
vwire m4 77.6 21.0 35.0

# Place the x clamp
place xmcx sky130_fd_pr__nfet_01v8 0 86.0 1.73 w 1 l 0.15 nf 1 {*}$standing
down 86.22 1.075
via12 85.78 1.6
vwire m3 85.78 1.6 21.2
stub 86.0 2.3 38.6
via1 86.0 38.6

# Route x to C6 and the xg shift resistor
hwire m3 21.2 85.78 95.0
vwire m3 89.5 21.2 32.8
via12 89.5 22.3
via3 95.0 21.2
rect m4 94.7 18.8 95.3 21.45

# Place M7 under Cc
# Cc lies over M7 and C6 over M6, so their wiring stays on met1 and met2.
step "stage 2"
place xm7 sky130_fd_pr__pfet_01v8 0 104.5 52.335 w 10 l 1 nf 16 m 2 {*}$hanging
for {set k 0} {$k <= 16} {incr k} {
    set xs [expr {94.18 + 1.29 * $k}]
    if {$k % 2 == 0} {
        up $xs 62.925
        via1 $xs 44.0
    } else {
        via1 $xs 47.0
        via1 $xs 57.9
    }
}
rect m1 93.48 43.84 93.74 63.4
rect m1 115.26 43.84 115.52 63.4
via1 93.61 44.0
via1 115.39 44.0
hwire m2 44.0 93.61 115.39
hwire m2 47.0 95.47 121.5
hwire m2 57.9 95.47 121.5
via2 121.5 47.0
via2 121.5 57.9
rect m1 94.345 41.665 114.655 41.895
stub 104.5 40.2 41.895
via1 104.5 40.2
rect m1 94.345 52.49 114.655 52.72
via1 114.5 52.605
hwire m2 52.605 114.5 116.0
via1 116.0 52.605
stub 116.0 40.2 52.765
via1 116.0 40.2

place xcc sky130_fd_pr__cap_mim_m3_1 0 105.0 49.5 w 28 l 28
rect m3 119.8 49.5 121.65 51.5

# Place M6 under C6
place xm6 sky130_fd_pr__nfet_01v8_lvt 0 104.5 9.23 w 16 l 0.75 nf 24 {*}$standing
for {set k 0} {$k <= 24} {incr k} {
    set xs [expr {92.02 + 1.04 * $k}]
    if {$k % 2 == 0} { down $xs 1.075 } else { via1 $xs 9.2 }
}
hwire m2 9.2 93.06 121.5
via2 121.5 9.2
rect m1 92.185 17.235 122.93 17.465
via12 122.8 17.35

place xc6 sky130_fd_pr__cap_mim_m3_1 0 104.0 9.23 w 20 l 20
rect m3 114.8 12.0 116.0 13.0
via2 115.7 12.5
hwire m2 12.5 115.7 122.8
via2 122.8 12.5

# Lay rls2 and Rz between the caps
place xrls2 sky130_fd_pr__res_high_po_1p41 90 105.5 22.3 l 30 viagb 100
via1 121.5 22.3
hwire m2 22.3 121.5 122.8
via2 122.8 22.3

place xrz sky130_fd_pr__res_high_po_1p41 90 117.5 26.0 l 6 viagb 100
via1 121.5 26.0
hwire m2 26.0 121.5 122.8
via2 122.8 26.0
via12 113.5 26.0
# Keep the via3 to Cc 1.34 um off the capm edge (capm.11).
vwire m3 113.5 26.0 33.7
via3 113.5 33.7
rect m4 113.2 33.45 113.8 36.2

# Run the vo and xg risers
vwire m3 121.5 4.8 64.85
vwire m3 122.8 12.5 31.2
via2 122.8 31.2
hwire m2 31.2 78.7 122.8

# Place the isolation gate
step "isolation gate"
place xmip sky130_fd_pr__pfet_01v8_lvt 0 127.7 54.245 w 17 l 0.42 nf 10 {*}$hanging
for {set k 0} {$k <= 10} {incr k} {
    set xs [expr {124.15 + 0.71 * $k}]
    if {$k % 2 == 0} { via1 $xs 58.0 } else { via1 $xs 50.0 }
}
hwire m2 50.0 121.5 130.54
via2 121.5 50.0
hwire m2 58.0 124.15 132.8
via2 132.8 58.0
rect m1 124.315 45.49 131.085 45.72
stub 124.8 38.6 45.72
via1 124.8 38.6

place xmin sky130_fd_pr__nfet_01v8_lvt 0 127.7 3.885 w 5 l 0.15 nf 12 {*}$standing
for {set k 0} {$k <= 12} {incr k} {
    set xs [expr {124.82 + 0.48 * $k}]
    if {$k % 2 == 0} { via1 $xs 2.8 } else { via1 $xs 4.8 }
}
hwire m2 4.8 121.5 130.1
via2 121.5 4.8
hwire m2 2.8 124.82 132.8
via2 132.8 2.8
vwire m3 132.8 2.8 58.0
rect m1 124.2 6.545 130.485 6.775
rect m1 124.2 0.995 130.005 1.225
rect m1 124.2 0.995 124.46 6.775
stub 124.33 6.545 37.8
via1 124.33 37.8

# Slow the pdo edge through its series resistor
step "pdo resistor and top pins"
place xrpdo sky130_fd_pr__res_high_po_1p41 0 35.3 24.0 l 21 viagb 100
via12 35.3 35.495
vwire m3 35.3 35.495 38.6
via2 35.3 38.6
via12 35.3 12.505
rect m3 35.0 12.205 35.6 12.805

# Bring pdob, fb, inp and vo up to met3 for the top wires
via2 26.0 37.8
rect m3 25.7 37.5 26.3 38.1
via2 61.6 61.6
vwire m3 61.6 61.6 64.7
hwire m3 64.7 51.5 61.6
via2 47.0 62.4
vwire m3 47.0 62.4 64.85

# Label the ports, rs and st
pin inp m2 51.5 62.4 1
pin fb m2 57.0 61.6 2
pin vo m3 121.5 30.0 3
pin out m3 132.8 30.0 4
pin pdo m3 35.3 12.505 5
pin pdob m3 26.0 37.8 6
pin vdd m1 56.0 64.2 7
pin vss m1 56.0 -0.2 8
pin rs m2 7.4 30.0
pin st m2 25.0 9.6

# Write the GDS
step "writing build/layout/pga_core.gds"
select top cell
file mkdir build/layout
gds write build/layout/pga_core.gds
quit -noprompt
