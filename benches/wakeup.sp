* wakeup output settling after pd is released
.include $ROOT/circuits/pga_top.spice

* gain 8; each case records the final output in active operation, moves out to
* the held level, enters power-down from active operation, changes the input
* while out is held by its 2 pF, and releases pd
* rising case: hold 1.0 V, final 1.2 V; falling case: hold 1.35 V, final 0.15 V
xdut vdd vss 0 inp out g1 g0 pd fb fb pga_top
vvdd vdd 0 {vdd}
vvss vss 0 0
vg1 g1 0 {vdd}
vg0 g0 0 {vdd}
vpd pd 0 pwl(0 0 6u 0 6.001u {vdd} 9u {vdd} 9.001u 0 18u 0 18.001u {vdd} 21u {vdd} 21.001u 0)
vsrc src 0 pwl(0 0.15 2.999u 0.15 3u 0.125 6.999u 0.125 7u 0.15 11.999u 0.15 12u 0.01875
+ 14.999u 0.01875 15u 0.16875 18.999u 0.16875 19u 0.01875)
rsrc src inp 1k
cload out 0 2p

.control
set num_threads=1
save v(pd) v(inp) v(out)
tran 2n 24u 0 5n
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat v(pd) v(inp) v(out)
.endc
.end
