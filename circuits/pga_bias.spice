* pga_bias constant-gm bias with start-up

.subckt pga_bias pb ng rs st pdo pdob vdd vss

* beta-multiplier core, K = 4
* core PMOS copies the input pair's flavour, length and current density (1.25 uA/um),
* so the pair's gm follows 1/R_B over corners
xmp1  pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmp2a ng pg rs rs sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmp2b ng pg rs rs sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmp2c ng pg rs rs sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmp2d ng pg rs rs sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* R_B, 13.4 kOhm at tt, sets gm = 1/R_B for K = 4 and 10 uA a branch at tt;
* 1.41 um is a width that the layout generator draws
xrb vdd rs vss sky130_fd_pr__res_high_po w=1.41 l=57

* NMOS mirror, long for matching, 2.5 uA/um keeps VDS,sat near 0.1 V;
* ng also holds the start-up sense device ms2 on
xmn1 pg ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 ng ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pb branch for the standard-Vt PMOS mirrors, 1 uA/um at L = 1 keeps the
* tail's VSD,sat under 0.15 V at ss, 1.62 V, -40 C with low resistance
xmn3 pb ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp3 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.2

* start-up: st is high while ng is dead, and pulls pg down
* the long load draws about 0.2 uA once the core runs
xms3 st pdo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xms2 st ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1 pg st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
xmc1 pg pdob vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc2 ng pdo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc3 st pdo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends pga_bias
