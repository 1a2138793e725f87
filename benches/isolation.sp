* isolation on-resistance of the output gate
* gate enabled, 1 mV across it, vo swept over the output range
xdut x pb vo out pdo pdob vdd vss pga_pdsw
vvdd vdd 0 {vdd}
vvss vss 0 0
vx x 0 0.5
vpb pb 0 {vdd}
vpdo pdo 0 0
vpdob pdob 0 {vdd}
vvo vo 0 dc 0.75
vdrop vo out dc 1m

.control
set num_threads=1
dc vvo 0.15 1.35 10m
let ron = 1m/abs(i(vdrop))
let ron_max_ohm = vecmax(ron)
echo "ron_max_ohm = $&ron_max_ohm"
.endc
.end
