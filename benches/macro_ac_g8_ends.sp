* macro_ac_g8_ends closed-loop bandwidth of the drawn macro at gain 8 at the ends
* of the output range

* gain 8; the inputs 18.75 mV and 168.75 mV put out at 0.15 V and 1.35 V,
* where the output devices have the least drain voltage
xdut vdd vss 0 inp out g1 g0 pd baogainstage
vvdd vdd 0 {vdd}
vvss vss 0 0
vg1 g1 0 {vdd}
vg0 g0 0 {vdd}
vpd pd 0 0
vsrc src 0 dc 0.01875 ac 1
rsrc src inp 1k
cload out 0 2p

.control
set num_threads=1

* out at 0.15 V; -3 dB against the 10 kHz gain
ac dec 50 1e3 1g
let gain_db = vdb(out)
meas ac gain_low_db find gain_db at=1e4
let corner_low_db = gain_low_db - 3
meas ac f3db_low when gain_db=corner_low_db fall=1
let bw_low_mhz = f3db_low/1e6
echo "bw_low_mhz = $&bw_low_mhz"

* out at 1.35 V
alter vsrc dc = 0.16875
ac dec 50 1e3 1g
let gain_db = vdb(out)
meas ac gain_high_db find gain_db at=1e4
let corner_high_db = gain_high_db - 3
meas ac f3db_high when gain_db=corner_high_db fall=1
let bw_high_mhz = f3db_high/1e6
echo "bw_high_mhz = $&bw_high_mhz"
.endc
.end
