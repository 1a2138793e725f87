* pga_stage2 output stage and compensation

.subckt pga_stage2 x vo pb vdd vss

* current source, 32 units of the bias PMOS for 320 uA (4 I5)
xm7 vo pb vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=1 nf=16 ad=18.6 as=20.9 pd=4.64 ps=21.2

* driver, density matched to the load for zero systematic offset
xm6 vo x vss vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=4.64 ps=25.2

* Miller capacitor 1 pF and nulling resistor
xrz x cz vss sky130_fd_pr__res_high_po w=1 l=2
xcc cz vo sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends pga_stage2
