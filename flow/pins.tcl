# pga_ctrl pin positions

# Fix every pin on the routing grid at the side that faces its neighbour in the
# macro, because the top cell wires to them by fixed coordinates: gain and pd
# inputs on the left, the core's drivers on the right, the ladder selects on top.
# Pins on met3 are 1 um long so that each holds met3's minimum area by itself.
foreach {name y} {g1 20.74 g0 24.82 pd 28.90} {
    place_pin -pin_name $name -layer met3 -location [list 0.5 $y] -pin_size {1.0 0.3}
}
foreach {name y} {pdo 24.82 pdob 28.90} {
    place_pin -pin_name $name -layer met3 -location [list 49.5 $y] -pin_size {1.0 0.3}
}
set x 14.03
foreach name {sel[0] selb[0] sel[1] selb[1] sel[2] selb[2] sel[3] selb[3]} {
    place_pin -pin_name $name -layer met2 -location [list $x 49.6] -pin_size {0.14 0.8}
    set x [expr {$x + 2.76}]
}
