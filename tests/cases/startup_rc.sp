core current of 10 uA rising after a 0.1 us supply ramp, known start time
* vdd at 95 % of 1.8 V at 1.095 us; the current rises from 1.2 us with a
* 0.2 us time constant, so it enters 5 % of its final value at 1.799 us
vvdd vdd 0 pwl(0 0 1u 0 1.1u 1.8)
rb vdd rs 12k
icore rs 0 exp(0 10u 1.2u 0.2u 1 1)
vrb rbtop 0 dc 1
rrb rbtop 0 12k
ik 0 kd dc 30n
vk kd 0 dc 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 5u 0 5n
let vdd = v(vdd)
let rs = v(rs)
let rb = v(rbtop)/(-i(vrb))
let ikick = i(vk)
wrdata startup_rc.txt vdd rs rb ikick
.endc
.end
