* startup bias start after a fast and a slow supply ramp
.include $ROOT/circuits/pga_top.spice

* two amplifiers, 0.1 us and 20 us ramps, pd low throughout
xfast vddf vss 0 inpf outf vddf vddf 0 fbf fbf pga_top
vvddf vddf 0 pwl(0 0 0.1u {vdd})
vsrcf srcf 0 dc 0.1
rsrcf srcf inpf 1k
cloadf outf 0 2p

xslow vdds vss 0 inps outs vdds vdds 0 fbs fbs pga_top
vvdds vdds 0 pwl(0 0 20u {vdd})
vsrcs srcs 0 dc 0.1
rsrcs srcs inps 1k
cloads outs 0 2p

vvss vss 0 0

* Gear integration is used because under the trapezoidal rule the current read
* from rs rings from step to step by nearly the 5 % band at ss_cold, and the
* start time then follows the ringing
.option method=gear

* R_B replica across 1 V, which gives R_B at this corner
vrb rbtop 0 dc 1
xrb rbtop 0 0 sky130_fd_pr__res_high_po w=1.41 l=57

* start-up branch replicas, gate on a copy of st and drain on the ramped vdd
* xms1's drain sits on pg, below vdd, so these carry at least its current
ekickf gkickf vss xfast.xcore.st vss 1
vkickf vddf dkickf dc 0
xkickf dkickf gkickf vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

ekicks gkicks vss xslow.xcore.st vss 1
vkicks vdds dkicks dc 0
xkicks dkicks gkicks vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save v(vddf) v(vdds) v(xfast.xcore.rs) v(xslow.xcore.rs)
+ v(rbtop) i(vrb) i(vkickf) i(vkicks)
tran 5n 30u 0 20n uic

* write R_B's terminals and the branch bound of each ramp
let rb = v(rbtop)/(-i(vrb))
set wr_singlescale
set wr_vecnames
let vdd = v(vddf)
let rs = v(xfast.xcore.rs)
let ikick = i(vkickf)
wrdata startup_fast.dat vdd rs rb ikick
let vdd = v(vdds)
let rs = v(xslow.xcore.rs)
let ikick = i(vkicks)
wrdata startup_slow.dat vdd rs rb ikick
.endc
.end
