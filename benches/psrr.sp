* psrr supply rejection at 0.1 Hz, one rail at a time
.include $ROOT/circuits/pga_top.spice

* ref, source and load on the quiet ground 0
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

* signal gain, then each rail
ac lin 1 0.1 0.1
let signal_gain = mag(v(out))
alter vsrc ac = 0
alter vvdd ac = 1
ac lin 1 0.1 0.1
let vdd_gain = mag(v(out))
alter vvdd ac = 0
alter vvss ac = 1
ac lin 1 0.1 0.1
let vss_gain = mag(v(out))

let psrr_vdd_db = db(ac1.signal_gain/ac2.vdd_gain)
let psrr_vss_db = db(ac1.signal_gain/ac3.vss_gain)
let psrr_db = psrr_vdd_db
if psrr_vss_db < psrr_vdd_db
  let psrr_db = psrr_vss_db
end
echo "psrr_vdd_db = $&psrr_vdd_db"
echo "psrr_vss_db = $&psrr_vss_db"
echo "psrr_db = $&psrr_db"
.endc
.end
