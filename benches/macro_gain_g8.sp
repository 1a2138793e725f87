* macro_gain_g8 gain at gain 8 of the drawn macro over the whole output range

* the macro alone, gain 8, ref held at 0 V at its pin; the two inputs give
* out = 0.15 V and 1.35 V, the ends of the output range, so the ladder's
* current through the macro's ref route is at its largest
xdut vdd vss 0 inp out g1 g0 pd baogainstage
vvdd vdd 0 {vdd}
vvss vss 0 0
vg1 g1 0 {vdd}
vg0 g0 0 {vdd}
vpd pd 0 0
vsrc src 0 dc 0.01875
rsrc src inp 1k
cload out 0 2p

.control
set num_threads=1
save v(inp) v(out)
dc vsrc 0.01875 0.16875 0.15
set wr_singlescale
set wr_vecnames
wrdata macro_gain.dat v(inp) v(out)
.endc
.end
