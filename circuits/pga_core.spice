* pga_core op-amp with bias and power-down

.subckt pga_core inp fb vo out pdo pdob vdd vss
xbias pb ng rs st pdo pdob vdd vss pga_bias
xstage1 inp fb x pb ng vdd vss pga_stage1
xstage2 x vo pb ng vdd vss pga_stage2
xpdsw x pb vo out pdo pdob vdd vss pga_pdsw
.ends pga_core
