* pga_stage1 input pair and mirror load

.subckt pga_stage1 inp fb x pb vdd vss

* tail, 8 units of the bias PMOS for 80 uA
xm5 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.1 pd=4.64 ps=19.1

* input pair, 40 uA each at 1.25 uA/um for gm/ID near 10 and gm1 near 390 uS
* L = 1 because at 0.5 um its gm/gds is 20 and the loop gain falls short
* n-well on vdd: body effect lifts VSG by 0.2 V at the bottom of the input range
xm1 d1 fb  tail vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.7
xm2 x  inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.7

* mirror load in weak inversion, 0.8 uA/um keeps VGS below the pair's drain at ff_hot
xm3 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=2 nf=4 ad=6.96 as=10.4 pd=1.16 ps=25.7
xm4 x  d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=2 nf=4 ad=6.96 as=10.4 pd=1.16 ps=25.7

.ends pga_stage1
