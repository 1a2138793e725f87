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
rect m1 0 63.285 105.0 65.0
rect m1 0 -1.0 105.0 0.715

# Run the tracks
hwire m2 40.2 27.805 91.0
hwire m2 39.4 10.125 57.7
hwire m2 38.6 32.0 96.5
hwire m2 37.8 24.9 96.03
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
via2 10.125 39.4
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
foreach {name x} {xm5a 40.75 xm5b 62.25} {
    place $name sky130_fd_pr__pfet_01v8 0 $x 60.245 w 5 l 1 nf 8 {*}$hanging
    for {set k 0} {$k <= 8} {incr k} {
        set xs [expr {$x - 5.16 + 1.29 * $k}]
        if {$k % 2 == 0} { up $xs 62.925 } else { via1 $xs 60.4 }
    }
    rect m1 [expr {$x - 4.995}] 57.49 [expr {$x + 4.995}] 57.72
}
hwire m2 60.4 36.88 46.0
hwire m2 60.4 57.0 66.12
via2 46.0 60.4
via2 57.0 60.4
hwire m3 60.4 46.0 47.825
hwire m3 60.4 55.175 57.0
stub 36.0 40.2 57.72
via1 36.0 40.2
stub 62.25 40.2 57.72
via1 62.25 40.2

# Hang the mg source under M5a
place xmls1 sky130_fd_pr__pfet_01v8 0 40.75 53.935 w 5 l 1 nf 4 {*}$hanging
foreach xs {38.17 40.75 43.33} { up $xs 56.615 }
via1 39.46 53.9
via1 42.04 53.9
hwire m2 53.9 39.46 45.8
via2 45.8 53.9
rect m1 38.335 51.18 43.165 51.41
stub 40.75 40.2 51.41
via1 40.75 40.2
rect m1 43.6 56.975 46.45 57.205
rect m1 46.2 56.975 46.45 63.4

# Place the pair, AABB over BBAA
place xpair sky130_fd_pr__pfet_01v8_lvt 0 51.5 53.98 w 8 l 1 nf 4 m 2 viagt 100
foreach y {47.0 56.0} {
    foreach xs {48.92 51.5 54.08} { via1 $xs $y }
    hwire m2 $y 47.825 55.175
    via2 47.825 $y
    via2 55.175 $y
}
vwire m3 47.825 47.0 60.4
vwire m3 55.175 47.0 60.4
via12 50.21 49.0
vwire m3 50.21 32.0 49.0
via12 52.79 49.0
vwire m3 52.79 32.0 49.0
via1 50.21 58.5
hwire m2 58.5 50.21 52.0
via2 52.0 58.5
vwire m3 52.0 32.0 58.5
via1 52.79 59.5
hwire m2 59.5 51.0 52.79
via2 51.0 59.5
vwire m3 51.0 32.0 59.5

# Loop fb and inp over the pair
# The gates are contacted between the rows, where fb and inp cross diagonally.
rect m1 47.165 53.595 51.335 53.825
rect m1 46.495 54.135 51.335 54.365
rect m1 51.665 54.135 55.835 54.365
rect m1 51.665 53.595 56.535 53.825
via1 47.325 53.71
via1 46.625 54.25
via1 55.675 54.25
via1 56.375 53.71
vwire m2 47.325 53.71 61.6
vwire m2 55.675 54.25 61.6
hwire m2 61.6 47.325 55.675
vwire m2 46.625 54.25 62.4
vwire m2 56.375 53.71 62.4
hwire m2 62.4 46.625 56.375

# Place the mirror, AABB over BBAA
place xmirror sky130_fd_pr__nfet_01v8_lvt 0 51.5 13.93 w 12 l 2 nf 4 m 2 viagb 100
rect m1 46.22 0.6 46.48 20.16
rect m1 56.52 0.6 56.78 20.16
rect m1 47.085 13.545 55.915 14.315
via1 47.5 13.93
hwire m2 13.93 45.8 47.5
via2 45.8 13.93
foreach y {4.0 20.0} {
    foreach xs {46.35 46.92 51.5 56.08 56.65} { via1 $xs $y }
    hwire m2 $y 46.35 56.65
}
via12 49.21 24.0
vwire m3 49.21 24.0 32.0
via12 53.79 24.0
vwire m3 53.79 24.0 32.0
via1 49.21 8.0
hwire m2 8.0 49.21 52.5
via2 52.5 8.0
vwire m3 52.5 8.0 32.0
via1 53.79 10.0
hwire m2 10.0 50.5 53.79
via2 50.5 10.0
vwire m3 50.5 10.0 32.0

# Join d1 and x between the rows
hwire m3 32.0 49.21 51.0
via2 49.21 32.0
hwire m2 32.0 39.2 49.21
hwire m3 32.0 52.0 60.0

# Place the mg resistor and d1 sink
place xrls1 sky130_fd_pr__res_high_po_1p41 0 44.0 18.745 l 31 viagb 100
via1 44.0 35.24
vwire m2 44.0 32.0 35.24
via1 44.0 2.25
hwire m2 2.25 44.0 45.8
via2 45.8 2.25
vwire m3 45.8 2.25 53.9

place xmks1 sky130_fd_pr__nfet_01v8 0 39.2 3.23 w 4 l 2 nf 2 {*}$standing
down 36.91 1.075
down 41.49 1.075
via12 39.2 3.2
vwire m3 39.2 3.2 32.0
via2 39.2 32.0
rect m1 37.075 5.235 41.325 5.465
stub 37.5 5.3 39.4
via1 37.5 39.4

# Place the x sink and clamp
place xmks2 sky130_fd_pr__nfet_01v8 0 60.0 3.23 w 4 l 2 nf 2 {*}$standing
down 57.71 1.075
down 62.29 1.075
rect m1 57.57 5.235 62.125 5.465
stub 57.7 5.3 39.4
via1 57.7 39.4

place xmcx sky130_fd_pr__nfet_01v8 0 64.2 1.73 w 1 l 0.15 nf 1 {*}$standing
down 64.42 1.075
via1 63.98 1.6
hwire m2 1.6 60.0 63.98
stub 64.2 2.3 38.6
via1 64.2 38.6

# Route x to C6
via12 60.0 1.6
vwire m3 60.0 1.6 32.0
via12 60.0 22.3
hwire m3 21.2 60.0 70.0
via3 70.0 21.2
rect m4 69.7 18.8 70.3 21.45

# Place M7 under Cc
# Cc lies over M7 and C6 over M6, so their wiring stays on met1 and met2.
step "stage 2"
place xm7 sky130_fd_pr__pfet_01v8 0 79.5 52.335 w 10 l 1 nf 16 m 2 {*}$hanging
for {set k 0} {$k <= 16} {incr k} {
    set xs [expr {69.18 + 1.29 * $k}]
    if {$k % 2 == 0} {
        up $xs 62.925
        via1 $xs 44.0
    } else {
        via1 $xs 47.0
        via1 $xs 57.9
    }
}
rect m1 68.48 43.84 68.74 63.4
rect m1 90.26 43.84 90.52 63.4
via1 68.61 44.0
via1 90.39 44.0
hwire m2 44.0 68.61 90.39
hwire m2 47.0 70.47 93.2
hwire m2 57.9 70.47 93.2
via2 93.2 47.0
via2 93.2 57.9
rect m1 69.345 41.665 89.655 41.895
stub 79.5 40.2 41.895
via1 79.5 40.2
rect m1 69.345 52.49 89.655 52.72
via1 89.5 52.605
hwire m2 52.605 89.5 91.0
via1 91.0 52.605
stub 91.0 40.2 52.765
via1 91.0 40.2
rect nwell 68.1 56.825 68.5 63.665

place xcc sky130_fd_pr__cap_mim_m3_1 0 80.0 52.335 w 22.4 l 22.4
rect m3 92.0 49.5 93.35 51.5

# Place M6 under C6
place xm6 sky130_fd_pr__nfet_01v8_lvt 0 79.5 9.23 w 16 l 0.75 nf 24 {*}$standing
for {set k 0} {$k <= 24} {incr k} {
    set xs [expr {67.02 + 1.04 * $k}]
    if {$k % 2 == 0} { down $xs 1.075 } else { via1 $xs 9.2 }
}
hwire m2 9.2 68.06 93.2
via2 93.2 9.2
rect m1 67.185 17.235 94.63 17.465
via12 94.5 17.35

place xc6 sky130_fd_pr__cap_mim_m3_1 0 79.0 9.23 w 20 l 20
rect m3 89.8 12.0 91.0 13.0
via2 90.7 12.5
hwire m2 12.5 90.7 94.5
via2 94.5 12.5

# Lay rls2 and Rz between the caps
place xrls2 sky130_fd_pr__res_high_po_1p41 90 74.0 22.3 l 26 viagb 100
via1 88.0 22.3
hwire m2 22.3 88.0 94.5
via2 94.5 22.3

place xrz sky130_fd_pr__res_high_po_1p41 90 82.5 26.0 l 9 viagb 100
via1 88.0 26.0
hwire m2 26.0 88.0 94.5
via2 94.5 26.0
via12 77.0 26.0
# Keep the via3 to Cc 1.34 um off the capm edge (capm.11).
vwire m3 77.0 26.0 39.4
via3 77.0 39.4
rect m4 76.7 39.15 77.3 41.5

# Run the vo and xg risers
vwire m3 93.2 4.8 57.9
vwire m3 94.5 12.5 32.0

# Stand the xg source above Rz, fed by its own vdd strap
place xmls2 sky130_fd_pr__pfet_01v8 0 88.0 32.0 w 5 l 1 nf 4 topc 1 botc 0 viagb 100
foreach xs {85.42 88.0 90.58} { rect m1 [expr {$xs - 0.115}] 28.9 [expr {$xs + 0.115}] 29.35 }
via1 86.71 32.0
via1 89.29 32.0
hwire m2 32.0 86.71 94.5
via2 94.5 32.0
rect m1 85.585 34.525 90.415 34.755
stub 88.0 34.755 40.2
via1 88.0 40.2
rect m1 91.0 28.73 91.86 28.96
rect m1 91.6 28.73 91.86 63.4

# Place the isolation gate
step "isolation gate"
place xmip sky130_fd_pr__pfet_01v8_lvt 0 99.4 54.245 w 17 l 0.42 nf 10 {*}$hanging
for {set k 0} {$k <= 10} {incr k} {
    set xs [expr {95.85 + 0.71 * $k}]
    if {$k % 2 == 0} { via1 $xs 58.0 } else { via1 $xs 50.0 }
}
hwire m2 50.0 93.2 102.24
via2 93.2 50.0
hwire m2 58.0 95.85 104.5
via2 104.5 58.0
rect m1 96.015 45.49 102.785 45.72
stub 96.5 38.6 45.72
via1 96.5 38.6

place xmin sky130_fd_pr__nfet_01v8_lvt 0 99.4 3.885 w 5 l 0.15 nf 12 {*}$standing
for {set k 0} {$k <= 12} {incr k} {
    set xs [expr {96.52 + 0.48 * $k}]
    if {$k % 2 == 0} { via1 $xs 2.8 } else { via1 $xs 4.8 }
}
hwire m2 4.8 93.2 101.8
via2 93.2 4.8
hwire m2 2.8 96.52 104.5
via2 104.5 2.8
vwire m3 104.5 2.8 58.0
rect m1 95.9 6.545 102.185 6.775
rect m1 95.9 0.995 101.705 1.225
rect m1 95.9 0.995 96.16 6.775
stub 96.03 6.545 37.8
via1 96.03 37.8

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
via2 51.5 61.6
vwire m3 51.5 61.6 64.85
via2 47.0 62.4
vwire m3 47.0 62.4 64.85
vwire m3 93.2 57.9 64.85

# Label the ports, rs and st
pin inp m2 51.5 62.4 1
pin fb m2 51.5 61.6 2
pin vo m3 93.2 30.0 3
pin out m3 104.5 30.0 4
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
