* pga_stage2 output stage and compensation

.subckt pga_stage2 x vo pb ng vdd vss

* current source, 32 units of the bias PMOS for 320 uA (4 I5), so stage 2
* never limits the rising slew into 2 pF
xm7 vo pb vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=1 nf=32 ad=46.4 as=49.3 pd=9.28 ps=29.1

* driver, 0.83 uA/um at L = 0.75: VDS,sat near 0.1 V holds its gain at
* out = 0.15 V with the slow NMOS at 85 C, where 256/1 um fell to gm/gds = 8;
* it still leaves saturation there, which Cc below is sized for
xm6 vo xg vss vss sky130_fd_pr__nfet_01v8_lvt w=384 l=0.75 nf=24 ad=55.7 as=60.3 pd=6.96 ps=39.5

* level shift of M6's gate, 18 uA through 7.2 kOhm puts x 0.13 V below xg
* The current lands in x and returns through M4, matched by stage 1's shift
* current into d1; a source at L = 2 matches stage 1's.
xmls xg pb vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=2 nf=4 ad=7.54 as=11.3 pd=1.16 ps=27.7
xrls xg x vss sky130_fd_pr__res_high_po w=1.41 l=30

* bypass of the shift, 0.8 pF, which removes the pole of its resistor with
* the drains at x (5 deg at ff_cold); bottom plate on the low-impedance xg
xc6 x xg sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* nulling resistor, 1.6 kOhm at tt, set by the loop_g1 phase margin at ff_cold
xrz xg cz vss sky130_fd_pr__res_high_po w=1.41 l=6

* Miller capacitor, 1.6 pF, on M6's gate so that the shift resistor stays
* out of the Miller loop. It is sized at out = 0.15 V, where M6 leaves
* saturation and its gate-drain capacitance adds to Cc: 28 um holds the
* gain-8 bandwidth there (ac_g8_ends) at ss, 85 C, where 29 um missed 4 MHz
xcc cz vo sky130_fd_pr__cap_mim_m3_1 w=28 l=28

.ends pga_stage2
