* pga_ladder feedback ladder and sense gates

.subckt pga_ladder vo ref fb sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 vdd vss

* ladder units, vo at the top, ref at the bottom
* 3 um x 50 um each: 150 um2 keeps the unit sigma near 0.17 %, 5.5 kOhm keeps
* the gain-2 tap at 11 kOhm so the tap pole stays above 150 MHz
xr1 vo  n1    vss sky130_fd_pr__res_high_po w=3 l=50
xr2 n1  n2    vss sky130_fd_pr__res_high_po w=3 l=50
xr3 n2  n3    vss sky130_fd_pr__res_high_po w=3 l=50
xr4 n3  tap2  vss sky130_fd_pr__res_high_po w=3 l=50
xr5 tap2 n5   vss sky130_fd_pr__res_high_po w=3 l=50
xr6 n5  tap4  vss sky130_fd_pr__res_high_po w=3 l=50
xr7 tap4 tap8 vss sky130_fd_pr__res_high_po w=3 l=50
xr8 tap8 ref  vss sky130_fd_pr__res_high_po w=3 l=50

* sense gates, fb sits at 0 to 0.5 V so the NMOS carries the load
* small widths keep fb near 0.1 pF, their resistance adds no gain error
xn0 vo   sel0 fb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0 vo   selb0 fb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 tap2 sel1 fb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 tap2 selb1 fb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 tap4 sel2 fb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 tap4 selb2 fb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 tap8 sel3 fb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 tap8 selb3 fb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends pga_ladder
