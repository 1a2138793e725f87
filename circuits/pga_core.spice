* pga_core op-amp with bias and power-down

.subckt pga_core inp fb vo out pdo pdob vdd vss
xbias pb ng rs st pdo_gates pdob vdd vss pga_bias
xstage1 inp fb x pb ng vdd vss pga_stage1
xstage2 x vo pb ng vdd vss pga_stage2
xpdsw x pb vo out pdo_gates pdob vdd vss pga_pdsw

* pdo edge rate
* The control block's inv_8 switches the 0.42 pF of pdo's gates in about 0.3 ns,
* and the isolation PMOS then dumps its channel charge into the held output (a
* 76 mV step at ff, 1.62 V, 85 C). About 5 kOhm slows the edge to a few ns, so
* the still-running loop absorbs most of that charge.
xrpdo pdo pdo_gates vss sky130_fd_pr__res_high_po w=1.41 l=21
.ends pga_core
