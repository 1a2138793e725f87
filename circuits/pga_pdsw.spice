* pga_pdsw power-down clamps and output isolation

.subckt pga_pdsw x pb vo out pdo pdob vdd vss

* stage-1 output to vss, current-source gate to vdd
xmcx x pdo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcb pb pdob vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* isolation gate vo to out, lvt so that both halves still conduct near 0.9 V
* at ss_cold; sized for 250 Ohm there, its leakage droops a held out by 4 mV/us at ff_hot
xmin vo pdob out vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=2.9 ps=13.5
xmip vo pdo out vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=14.5 as=17.4 pd=2.9 ps=23.5

.ends pga_pdsw
