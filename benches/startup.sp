* startup bias start after a fast and a slow supply ramp
.include $ROOT/circuits/pga_core.spice
.include $ROOT/circuits/baogainstage.spice

* two amplifiers, 0.1 us and 20 us ramps, pd low throughout
xfast vddf vss 0 inpf outf vddf vddf 0 baogainstage
vvddf vddf 0 pwl(0 0 0.1u {vdd})
vsrcf srcf 0 dc 0.1
rsrcf srcf inpf 1k
cloadf outf 0 2p

xslow vdds vss 0 inps outs vdds vdds 0 baogainstage
vvdds vdds 0 pwl(0 0 20u {vdd})
vsrcs srcs 0 dc 0.1
rsrcs srcs inps 1k
cloads outs 0 2p

vvss vss 0 0

.control
set num_threads=1
save v(vddf) v(vdds)
+ @m.xfast.xtop.xcore.xbias.xmp2a.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xfast.xtop.xcore.xbias.xmp2b.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xfast.xtop.xcore.xbias.xmp2c.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xfast.xtop.xcore.xbias.xmp2d.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xfast.xtop.xcore.xbias.xms1.msky130_fd_pr__nfet_01v8[id]
+ @m.xslow.xtop.xcore.xbias.xmp2a.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xslow.xtop.xcore.xbias.xmp2b.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xslow.xtop.xcore.xbias.xmp2c.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xslow.xtop.xcore.xbias.xmp2d.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xslow.xtop.xcore.xbias.xms1.msky130_fd_pr__nfet_01v8[id]
tran 5n 30u 0 20n uic

* core current is the R_B current, the sum of the four K devices; these device
* probes exist on the schematic only, so the extracted core will need R_B's
* terminal voltages instead
let icore_fast = abs(@m.xfast.xtop.xcore.xbias.xmp2a.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xfast.xtop.xcore.xbias.xmp2b.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xfast.xtop.xcore.xbias.xmp2c.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xfast.xtop.xcore.xbias.xmp2d.msky130_fd_pr__pfet_01v8_lvt[id])
let ikick_fast = @m.xfast.xtop.xcore.xbias.xms1.msky130_fd_pr__nfet_01v8[id]
let icore_slow = abs(@m.xslow.xtop.xcore.xbias.xmp2a.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xslow.xtop.xcore.xbias.xmp2b.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xslow.xtop.xcore.xbias.xmp2c.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xslow.xtop.xcore.xbias.xmp2d.msky130_fd_pr__pfet_01v8_lvt[id])
let ikick_slow = @m.xslow.xtop.xcore.xbias.xms1.msky130_fd_pr__nfet_01v8[id]
set wr_singlescale
set wr_vecnames
let vdd = v(vddf)
let icore = icore_fast
let ikick = ikick_fast
wrdata startup_fast.dat vdd icore ikick
let vdd = v(vdds)
let icore = icore_slow
let ikick = ikick_slow
wrdata startup_slow.dat vdd icore ikick
.endc
.end
