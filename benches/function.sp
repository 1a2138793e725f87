* function whole amplifier through every gain code
.include $ROOT/circuits/pga_top.spice

* codes in Gray order (00, 01, 11, 10) so that one bit moves at a time,
* two input levels each, 1.5 us a level; gain 8 spans the whole output range
* (0.15 V to 1.35 V) so that its low level checks the pair's headroom
xdut vdd vss 0 inp out g1 g0 pd fb fb pga_top
vvdd vdd 0 {vdd}
vvss vss 0 0
vpd pd 0 0
vg1 g1 0 pwl(0 0 5.999u 0 6u {vdd})
vg0 g0 0 pwl(0 0 2.999u 0 3u {vdd} 8.999u {vdd} 9u 0)
vsrc src 0 pwl(0 0.15 1.499u 0.15 1.5u 0.45 2.999u 0.45 3u 0.15 4.499u 0.15 4.5u 0.5
+ 5.999u 0.5 6u 0.01875 7.499u 0.01875 7.5u 0.16875 8.999u 0.16875 9u 0.075 10.499u 0.075 10.5u 0.3)
rsrc src inp 1k
cload out 0 2p

.control
set num_threads=1
save v(g1) v(g0) v(pd) v(inp) v(out)
tran 1n 12u 0 5n
set wr_singlescale
set wr_vecnames
wrdata function.dat v(g1) v(g0) v(pd) v(inp) v(out)
.endc
.end
