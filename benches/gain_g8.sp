* gain_g8 two-point gain and offset at gain 8
.include $ROOT/circuits/pga_top.spice

* outputs 0.3 V and 1.2 V
xdut vdd vss 0 inp out g1 g0 pd fb fb pga_top
vvdd vdd 0 {vdd}
vvss vss 0 0
vg1 g1 0 {vdd}
vg0 g0 0 {vdd}
vpd pd 0 0
vsrc src 0 dc 0.0375
rsrc src inp 1k
cload out 0 2p

.control
set num_threads=1
save v(inp) v(out)
dc vsrc 0.0375 0.15 0.1125
set wr_singlescale
set wr_vecnames
wrdata gain.dat v(inp) v(out)
.endc
.end
