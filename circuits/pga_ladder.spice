* pga_ladder feedback ladder and sense gates

.subckt pga_ladder vo ref fb sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 vdd vss

* ladder, 16 equal units from vo down to ref
* Each unit is two 5.73 um x 13.2 um halves in series, which the layout places at
* mirrored positions in one row. 151 um2 a unit meets the 150 um2 that the
* matching budget needs, 1.64 kOhm a unit keeps the gain-2 tap at 6.6 kOhm so
* the body and cross-over capacitance add little lag, and 5.73 um is a width
* that the generator draws.
* tap16 has no sense gate yet.
xr1a  vo    m1    vss sky130_fd_pr__res_high_po w=5.73 l=13.2
xr1b  m1    n1    vss sky130_fd_pr__res_high_po w=5.73 l=13.2
xr2a  n1    m2    vss sky130_fd_pr__res_high_po w=5.73 l=13.2
xr2b  m2    n2    vss sky130_fd_pr__res_high_po w=5.73 l=13.2
xr3a  n2    m3    vss sky130_fd_pr__res_high_po w=5.73 l=13.2
xr3b  m3    n3    vss sky130_fd_pr__res_high_po w=5.73 l=13.2
xr4a  n3    m4    vss sky130_fd_pr__res_high_po w=5.73 l=13.2
xr4b  m4    n4    vss sky130_fd_pr__res_high_po w=5.73 l=13.2
xr5a  n4    m5    vss sky130_fd_pr__res_high_po w=5.73 l=13.2
xr5b  m5    n5    vss sky130_fd_pr__res_high_po w=5.73 l=13.2
xr6a  n5    m6    vss sky130_fd_pr__res_high_po w=5.73 l=13.2
xr6b  m6    n6    vss sky130_fd_pr__res_high_po w=5.73 l=13.2
xr7a  n6    m7    vss sky130_fd_pr__res_high_po w=5.73 l=13.2
xr7b  m7    n7    vss sky130_fd_pr__res_high_po w=5.73 l=13.2
xr8a  n7    m8    vss sky130_fd_pr__res_high_po w=5.73 l=13.2
xr8b  m8    tap2  vss sky130_fd_pr__res_high_po w=5.73 l=13.2
xr9a  tap2  m9    vss sky130_fd_pr__res_high_po w=5.73 l=13.2
xr9b  m9    n9    vss sky130_fd_pr__res_high_po w=5.73 l=13.2
xr10a n9    m10   vss sky130_fd_pr__res_high_po w=5.73 l=13.2
xr10b m10   n10   vss sky130_fd_pr__res_high_po w=5.73 l=13.2
xr11a n10   m11   vss sky130_fd_pr__res_high_po w=5.73 l=13.2
xr11b m11   n11   vss sky130_fd_pr__res_high_po w=5.73 l=13.2
xr12a n11   m12   vss sky130_fd_pr__res_high_po w=5.73 l=13.2
xr12b m12   tap4  vss sky130_fd_pr__res_high_po w=5.73 l=13.2
xr13a tap4  m13   vss sky130_fd_pr__res_high_po w=5.73 l=13.2
xr13b m13   n13   vss sky130_fd_pr__res_high_po w=5.73 l=13.2
xr14a n13   m14   vss sky130_fd_pr__res_high_po w=5.73 l=13.2
xr14b m14   tap8  vss sky130_fd_pr__res_high_po w=5.73 l=13.2
xr15a tap8  m15   vss sky130_fd_pr__res_high_po w=5.73 l=13.2
xr15b m15   tap16 vss sky130_fd_pr__res_high_po w=5.73 l=13.2
xr16a tap16 m16   vss sky130_fd_pr__res_high_po w=5.73 l=13.2
xr16b m16   ref   vss sky130_fd_pr__res_high_po w=5.73 l=13.2

* sense gates, fb sits at 0 to 0.5 V so the NMOS carries the load
* small widths keep fb near 0.1 pF, their resistance adds no gain error
* The gain-1 gate is 3 um: its resistance with the pair's gate at fb is a pole
* inside the loop at the gain-1 crossover, and 1 um cost 5 deg of phase margin
* at ss, 1.62 V, -40 C with low resistance.
xn0 vo   sel0 fb vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp0 vo   selb0 fb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn1 tap2 sel1 fb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 tap2 selb1 fb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 tap4 sel2 fb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 tap4 selb2 fb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 tap8 sel3 fb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 tap8 selb3 fb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends pga_ladder
