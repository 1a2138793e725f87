* ladder_g8 tap-8 division of pga_ladder alone
.include $ROOT/circuits/pga_ladder.spice

* gain-8 gate on, the other three off
xdut vo 0 fb 0 0 0 vdd vdd vdd vdd 0 vdd 0 pga_ladder
vvdd vdd 0 {vdd}
vvo vo 0 1.2

.control
set num_threads=1
save v(vo) v(fb)
op
let error_pct = 100 * abs(8 * v(fb) / v(vo) - 1)
echo "error_pct = $&error_pct"
.endc
.end
