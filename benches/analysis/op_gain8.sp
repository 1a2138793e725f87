* op_gain8 stage conductances at gain 8
.include $ROOT/circuits/pga_top.spice

* out at 0.3 V and 1.2 V
xdut vdd vss 0 inp out g1 g0 pd fb fb pga_top
vvdd vdd 0 {vdd}
vvss vss 0 0
vg1 g1 0 {vdd}
vg0 g0 0 {vdd}
vpd pd 0 0
vsrc src 0 dc 0.0375
rsrc src inp 1k
cload out 0 2p

.control
set num_threads=1

* start the data file
echo "* op_gain8 operating points" > op_gain8.dat

foreach vin 0.0375 0.15
alter vsrc dc = $vin
op
echo "out_v = $&v(out)"

* write the nodes and the ladder current
echo "vin = $vin" >> op_gain8.dat
print v(xdut.vo) v(xdut.xcore.x) v(xdut.xcore.xstage1.d1) v(xdut.xcore.xstage1.mg) v(xdut.xcore.xstage1.tail) v(xdut.xcore.xstage2.xg) >> op_gain8.dat
print @r.xdut.xladder.xr1a.rbody[i] >> op_gain8.dat
print v(xdut.xcore.xstage1.s4) >> op_gain8.dat

* stage 1
print @m.xdut.xcore.xstage1.xm1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xstage1.xm1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xdut.xcore.xstage1.xm1.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xdut.xcore.xstage1.xm1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xstage1.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat] >> op_gain8.dat
print @m.xdut.xcore.xstage1.xm2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xstage1.xm2.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xdut.xcore.xstage1.xm2.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xdut.xcore.xstage1.xm2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xstage1.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat] >> op_gain8.dat
print @m.xdut.xcore.xstage1.xm3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xstage1.xm3.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xcore.xstage1.xm3.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xdut.xcore.xstage1.xm3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xstage1.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat] >> op_gain8.dat
print @m.xdut.xcore.xstage1.xm4.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xstage1.xm4.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xcore.xstage1.xm4.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xdut.xcore.xstage1.xm4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xstage1.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xcore.xstage1.xm4.msky130_fd_pr__nfet_01v8_lvt[gmbs] >> op_gain8.dat
print @m.xdut.xcore.xstage1.xmls.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xstage1.xmls.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xcore.xstage1.xmls.msky130_fd_pr__pfet_01v8[gds] @m.xdut.xcore.xstage1.xmls.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xstage1.xmls.msky130_fd_pr__pfet_01v8[vdsat] >> op_gain8.dat
print @m.xdut.xcore.xstage1.xmks.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xstage1.xmks.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xcore.xstage1.xmks.msky130_fd_pr__nfet_01v8[gds] @m.xdut.xcore.xstage1.xmks.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xstage1.xmks.msky130_fd_pr__nfet_01v8[vdsat] >> op_gain8.dat
print @m.xdut.xcore.xstage1.xm5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xstage1.xm5.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xcore.xstage1.xm5.msky130_fd_pr__pfet_01v8[gds] @m.xdut.xcore.xstage1.xm5.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xstage1.xm5.msky130_fd_pr__pfet_01v8[vdsat] >> op_gain8.dat

* stage 2
print @m.xdut.xcore.xstage2.xmls.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xstage2.xmls.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xcore.xstage2.xmls.msky130_fd_pr__pfet_01v8[gds] @m.xdut.xcore.xstage2.xmls.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xstage2.xmls.msky130_fd_pr__pfet_01v8[vdsat] >> op_gain8.dat
print @m.xdut.xcore.xstage2.xmks.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xstage2.xmks.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xcore.xstage2.xmks.msky130_fd_pr__nfet_01v8[gds] @m.xdut.xcore.xstage2.xmks.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xstage2.xmks.msky130_fd_pr__nfet_01v8[vdsat] >> op_gain8.dat
print @m.xdut.xcore.xstage2.xm6.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xstage2.xm6.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xcore.xstage2.xm6.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xdut.xcore.xstage2.xm6.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xstage2.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat] >> op_gain8.dat
print @m.xdut.xcore.xstage2.xm7.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xstage2.xm7.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xcore.xstage2.xm7.msky130_fd_pr__pfet_01v8[gds] @m.xdut.xcore.xstage2.xm7.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xstage2.xm7.msky130_fd_pr__pfet_01v8[vdsat] >> op_gain8.dat
end
.endc
.end
