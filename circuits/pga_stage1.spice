* pga_stage1 input pair and mirror load

.subckt pga_stage1 inp fb x pb ng vdd vss

* tail, 8 units of the bias PMOS for 80 uA
xm5 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.1 pd=4.64 ps=19.1

* input pair, 40 uA each at 1.25 uA/um for gm/ID near 10 and gm1 near 390 uS
* L = 1 because at 0.5 um its gm/gds is 20 and the loop gain falls short
* n-well on vdd: body effect lifts VSG by 0.2 V at the bottom of the input range
xm1 d1 fb  tail vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.7
xm2 x  inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.7

* mirror load in weak inversion, 0.8 uA/um; its gates sit on mg, one level
* shift above d1, so that M1's drain matches M2's drain at x
xm3 d1 mg vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=2 nf=4 ad=6.96 as=10.4 pd=1.16 ps=25.7
xm4 x  mg vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=2 nf=4 ad=6.96 as=10.4 pd=1.16 ps=25.7

* level shift of the mirror gates, 20 uA through 7.4 kOhm: d1 drops by
* 0.15 V at tt and by 0.17 V hot with low resistance, where the fast PMOS and
* slow NMOS leave the pair in triode without it; 5 um more than stage 2's
* resistor because M3's gate voltage exceeds M6's by about 30 mV
xmls mg pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.7
xrls mg d1 vss sky130_fd_pr__res_high_po w=1.41 l=31
xmks d1 ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16

.ends pga_stage1
