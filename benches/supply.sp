* supply power-down and active current
.include $ROOT/circuits/pga_top.spice

* ramp vdd with pd high, then release pd at 20 us
xdut vdd vss 0 inp out g1 g0 pd fb fb pga_top
vvdd vdd 0 pwl(0 0 1u {vdd})
vvss vss 0 0
vg1 g1 0 pwl(0 0 1u {vdd})
vg0 g0 0 pwl(0 0 1u {vdd})
vpd pd 0 pwl(0 0 1u {vdd} 20u {vdd} 20.001u 0)
vsrc src 0 dc 0.1
rsrc src inp 1k
cload out 0 2p

.control
set num_threads=1
save i(vvdd) v(out)
tran 10n 30u 0 20n

* average over settled windows, the source and its logic inputs included
meas tran pd_avg avg i(vvdd) from=15u to=19.9u
meas tran active_avg avg i(vvdd) from=25u to=30u
let pd_na = -pd_avg*1e9
let active_ma = -active_avg*1e3
echo "pd_na = $&pd_na"
echo "active_ma = $&active_ma"
.endc
.end
