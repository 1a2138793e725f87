* noise_density output noise density at gain 8
.include $ROOT/circuits/pga_top.spice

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

* keep each device's share, 20 points a decade so that 1 kHz and 1 MHz are points 60 and 120
noise v(out) vsrc dec 20 1 1g 1
setplot noise1
let density = onoise_spectrum
let density_1khz_nv = density[60]*1e9
let density_1mhz_nv = density[120]*1e9
echo "density_1khz_nv = $&density_1khz_nv"
echo "density_1mhz_nv = $&density_1mhz_nv"

set wr_singlescale
set wr_vecnames
wrdata noise_density.dat density
.endc
.end
