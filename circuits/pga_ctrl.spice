* pga_ctrl gain decoder and power-down drivers

.subckt pga_ctrl g1 g0 pd sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 pdo pdob vdd vss

* input complements
xig1 g1 vss vss vdd vdd g1b sky130_fd_sc_hd__inv_1
xig0 g0 vss vss vdd vdd g0b sky130_fd_sc_hd__inv_1

* one-hot selects, all low while pd is high
xsel0 g1  g0  pd vss vss vdd vdd sel0 sky130_fd_sc_hd__nor3_1
xsel1 g1  g0b pd vss vss vdd vdd sel1 sky130_fd_sc_hd__nor3_1
xsel2 g1b g0  pd vss vss vdd vdd sel2 sky130_fd_sc_hd__nor3_1
xsel3 g1b g0b pd vss vss vdd vdd sel3 sky130_fd_sc_hd__nor3_1

* complement selects for the sense PMOS
xselb0 sel0 vss vss vdd vdd selb0 sky130_fd_sc_hd__inv_1
xselb1 sel1 vss vss vdd vdd selb1 sky130_fd_sc_hd__inv_1
xselb2 sel2 vss vss vdd vdd selb2 sky130_fd_sc_hd__inv_1
xselb3 sel3 vss vss vdd vdd selb3 sky130_fd_sc_hd__inv_1

* power-down drivers for the core clamps and the isolation gate
xpdb pd vss vss vdd vdd pdob sky130_fd_sc_hd__inv_2
xpdo pdob vss vss vdd vdd pdo sky130_fd_sc_hd__inv_2

.ends pga_ctrl
