* pga_pdsw power-down clamps and output isolation

.subckt pga_pdsw x pb vo out pdo pdob vdd vss

* stage-1 output to vss, current-source gate to vdd
xmcx x pdo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcb pb pdob vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* isolation gate vo to out, lvt so that both halves still conduct near 0.9 V
* at ss_cold; sized for 254 Ohm there
* 5 um NMOS fingers: at 8 um the leakage at ff_hot is eight times larger
xmin vo pdob out vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.2 pd=3.48 ps=14.1
* PMOS at L = 0.42: at 0.35 um its leakage at fs, 1.62 V, 85 C drooped a held
* 1.35 V by 11 mV in 1 us, with its gate only 0.27 V above the source
xmip vo pdo out vdd sky130_fd_pr__pfet_01v8_lvt w=170 l=0.42 nf=10 ad=24.7 as=29.6 pd=2.9 ps=37.5

.ends pga_pdsw
