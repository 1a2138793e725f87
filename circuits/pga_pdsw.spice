* pga_pdsw power-down clamps and output isolation

.subckt pga_pdsw x pb vo out pdo pdob vdd vss

* stage-1 output to vss, current-source gate to vdd
xmcx x pdo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcb pb pdob vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* isolation gate vo to out
xmin vo pdob out vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9
xmip vo pdo out vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=2.32 ps=22.9

.ends pga_pdsw
