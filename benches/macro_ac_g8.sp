* macro_ac_g8 closed-loop bandwidth of the drawn macro at gain 8

* the macro alone, gain 8, input 0.1 V through the source resistance
xdut vdd vss 0 inp out g1 g0 pd baogainstage
vvdd vdd 0 {vdd}
vvss vss 0 0
vg1 g1 0 {vdd}
vg0 g0 0 {vdd}
vpd pd 0 0
vsrc src 0 dc 0.1 ac 1
rsrc src inp 1k
cload out 0 2p

.control
set num_threads=1
ac dec 50 10 1g

* find the -3 dB point from the 10 Hz gain
let gain_db = vdb(out)
meas ac gain10_db find gain_db at=10
let corner_db = gain10_db - 3
meas ac f3db when gain_db=corner_db fall=1
let bw_mhz = f3db/1e6
echo "bw_mhz = $&bw_mhz"
.endc
.end
