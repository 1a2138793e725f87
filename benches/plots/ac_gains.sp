* ac_gains closed-loop response at every gain code
.include $ROOT/circuits/pga_top.spice

* input 0.1 V through the source resistance, code set by alter below
xdut vdd vss 0 inp out g1 g0 pd fb fb pga_top
vvdd vdd 0 {vdd}
vvss vss 0 0
vg1 g1 0 0
vg0 g0 0 0
vpd pd 0 0
vsrc src 0 dc 0.1 ac 1
rsrc src inp 1k
cload out 0 2p

.control
set num_threads=1

* read the supply for the code levels
op
let supply = v(vdd)
set high = "$&supply"

* run codes 00, 01, 10 and 11, which become ac1 to ac4
foreach gain 1 2 4 8
  if $gain = 1
    alter vg1 dc = 0
    alter vg0 dc = 0
  end
  if $gain = 2
    alter vg1 dc = 0
    alter vg0 dc = $high
  end
  if $gain = 4
    alter vg1 dc = $high
    alter vg0 dc = 0
  end
  if $gain = 8
    alter vg1 dc = $high
    alter vg0 dc = $high
  end
  ac dec 50 10 1g

  * find the -3 dB point from the 10 Hz gain
  let gain_db = vdb(out)
  meas ac gain10_db find gain_db at=10
  let corner_db = gain10_db - 3
  meas ac f3db when gain_db=corner_db fall=1
  let bw_mhz = f3db/1e6
  echo "bw_g{$gain}_mhz = $&bw_mhz"
end

* keep the four responses on one frequency scale
let gain1_db = ac1.gain_db
let gain2_db = ac2.gain_db
let gain4_db = ac3.gain_db
let gain8_db = ac4.gain_db
set wr_singlescale
set wr_vecnames
wrdata ac_gains.dat gain1_db gain2_db gain4_db gain8_db
.endc
.end
