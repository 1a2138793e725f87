* psrr_sweep supply rejection against frequency, one rail at a time
.include $ROOT/circuits/pga_top.spice

* ref, source and load on the quiet ground 0, logic inputs on vss
xdut vdd vss 0 inp out g1 g0 pd fb fb pga_top
vvdd vdd 0 dc {vdd} ac 0
vvss vss 0 dc 0 ac 0
vg1 g1 vss {vdd}
vg0 g0 vss {vdd}
vpd pd vss 0
vsrc src 0 dc 0.1 ac 1
rsrc src inp 1k
cload out 0 2p

.control
set num_threads=1

* sweep the signal gain, then each rail
ac dec 20 0.1 100meg
let signal_gain = mag(v(out))
alter vsrc ac = 0
alter vvdd ac = 1
ac dec 20 0.1 100meg
let vdd_gain = mag(v(out))
alter vvdd ac = 0
alter vvss ac = 1
ac dec 20 0.1 100meg
let vss_gain = mag(v(out))

* refer each rail to the input
let psrr_vdd_db = db(ac1.signal_gain/ac2.vdd_gain)
let psrr_vss_db = db(ac1.signal_gain/ac3.vss_gain)
meas ac psrr_vdd_0p1hz_db find psrr_vdd_db at=0.1
meas ac psrr_vss_0p1hz_db find psrr_vss_db at=0.1
meas ac psrr_vdd_1mhz_db find psrr_vdd_db at=1e6
meas ac psrr_vss_1mhz_db find psrr_vss_db at=1e6
set wr_singlescale
set wr_vecnames
wrdata psrr_sweep.dat psrr_vdd_db psrr_vss_db
.endc
.end
