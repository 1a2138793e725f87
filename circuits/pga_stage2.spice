* pga_stage2 output stage and compensation

.subckt pga_stage2 x vo pb vdd vss

* current source, 32 units of the bias PMOS for 320 uA (4 I5), so stage 2
* never limits the rising slew into 2 pF
xm7 vo pb vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=1 nf=32 ad=46.4 as=49.3 pd=9.28 ps=29.1

* driver, L = 1 holds its gds down at out = 0.15 V; 1.25 uA/um keeps VGS
* below the input pair's drain headroom at ff_hot
xm6 vo x vss vss sky130_fd_pr__nfet_01v8_lvt w=256 l=1 nf=16 ad=37.1 as=41.8 pd=4.64 ps=34.2

* nulling resistor, 2.0 kOhm at tt, set by the loop_g1 phase margin at ff_cold
xrz x cz vss sky130_fd_pr__res_high_po w=1 l=5

* Miller capacitor, 1.1 pF, trades 10 % of bandwidth for 7 degrees at ff_cold
xcc cz vo sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5

.ends pga_stage2
