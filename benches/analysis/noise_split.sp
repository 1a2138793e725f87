* noise_split output noise of each device at gain 8
.include $ROOT/build/baseline/circuits/pga_top.spice

* noiseless source resistance
xdut vdd vss 0 inp out g1 g0 pd fb fb pga_top
vvdd vdd 0 {vdd}
vvss vss 0 0
vg1 g1 0 {vdd}
vg0 g0 0 {vdd}
vpd pd 0 0
vsrc src 0 dc 0.1 ac 1
rsrc src inp 1k noisy=0
cload out 0 2p

.control
set num_threads=1

* measure the band first
ac dec 50 10 1g
let gain_db = vdb(out)
meas ac gain10_db find gain_db at=10
let corner_db = gain10_db - 3
meas ac f3db when gain_db=corner_db fall=1
let band_mhz = f3db/1e6
echo "band_mhz = $&band_mhz"

* integrate each device from 1 Hz to the band edge
noise v(out) vsrc dec 50 1 $&f3db 1
setplot noise2
let noise_uvrms = onoise_total*1e6
echo "noise_uvrms = $&noise_uvrms"

* write every device's integrated noise
* ngspice keeps these in V rms, not V^2, so the devices add as squares.
print all > noise_split.dat
.endc
.end
