* step_g2 output step 0.2 V to 0.7 V at gain 2
.include $ROOT/circuits/pga_top.spice

* gain 2, input 0.1 V to 0.35 V and back with 1 ns edges
xdut vdd vss 0 inp out g1 g0 pd fb fb pga_top
vvdd vdd 0 {vdd}
vvss vss 0 0
vg1 g1 0 0
vg0 g0 0 {vdd}
vpd pd 0 0
vsrc src 0 pulse(0.1 0.35 200n 1n 1n 599n 2u)
rsrc src inp 1k
cload out 0 2p

.control
set num_threads=1
save v(inp) v(out)
tran 0.1n 1.4u 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata step.dat v(inp) v(out)
.endc
.end
