* swing_g8 output range within 5 % gain error at gain 8
.include $ROOT/circuits/pga_top.spice

xdut vdd vss 0 inp out g1 g0 pd fb fb pga_top
vvdd vdd 0 {vdd}
vvss vss 0 0
vg1 g1 0 {vdd}
vg0 g0 0 {vdd}
vpd pd 0 0
vsrc src 0 dc 0.1
rsrc src inp 1k
cload out 0 2p

.control
set num_threads=1
save v(inp) v(out)
dc vsrc 0 0.5 1m

* keep the points whose local gain is within 5 % of 8
let slope = deriv(v(out))/deriv(v(inp))
let good = abs(slope/8 - 1) lt 0.05
let mid_index = 100
let low_index = mid_index
while low_index > 0
  if good[low_index - 1] = 0
    break
  end
  let low_index = low_index - 1
end
let high_index = mid_index
let last_index = length(good) - 1
while high_index < last_index
  if good[high_index + 1] = 0
    break
  end
  let high_index = high_index + 1
end
let out_low = v(out)[low_index]
let out_high = v(out)[high_index]
let swing_vpp = out_high - out_low
echo "swing_low_v = $&out_low"
echo "swing_high_v = $&out_high"
echo "swing_vpp = $&swing_vpp"
.endc
.end
