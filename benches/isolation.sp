* isolation on-resistance of the output gate
.include $ROOT/circuits/pga_top.spice

* gain 4, active, the amplifier sweeps out past 0.15 to 1.35 V
* the 5 uA sink puts about 1.3 mV across the gate at ss_cold, close to the
* small-signal resistance, and moves the output stage's 320 uA by under 2 %
xdut vdd vss 0 inp out g1 g0 pd fb fb pga_top
vvdd vdd 0 {vdd}
vvss vss 0 0
vg1 g1 0 {vdd}
vg0 g0 0 0
vpd pd 0 0
vsrc src 0 dc 0.1
rsrc src inp 1k
cload out 0 2p
itest out 0 5u

.control
set num_threads=1
save v(out) v(xdut.vo)
dc vsrc 0.03 0.345 1m

* find the input span that puts out at 0.15 and 1.35 V
let test_current = @itest[dc]
let ron = (v(xdut.vo) - v(out))/test_current
let src_low = -1
let src_high = -1
meas dc src_low when v(out)=0.15 rise=1
meas dc src_high when v(out)=1.35 rise=1

* take the largest resistance within that span
let ron_peak = -1
if src_low > 0 and src_high > src_low
  meas dc ron_peak max ron from=$&src_low to=$&src_high
end
if ron_peak > 0
  let ron_max_ohm = ron_peak
  echo "ron_max_ohm = $&ron_max_ohm"
else
  echo "isolation: out does not span 0.15 to 1.35 V, no ron_max_ohm"
end
.endc
.end
