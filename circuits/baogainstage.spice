* baogainstage programmable-gain amplifier

* The sense output (fbs) and the op-amp input (fbx) are separate ports of
* pga_top so that the loop testbench can place its probe between them.
.subckt baogainstage vdd vss ref inp out g1 g0 pd
xtop vdd vss ref inp out g1 g0 pd fb fb pga_top
.ends baogainstage

.subckt pga_top vdd vss ref inp out g1 g0 pd fbs fbx
xcore inp fbx vo out pdo pdob vdd vss pga_core
xladder vo ref fbs sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 vdd vss pga_ladder
xctrl g1 g0 pd sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 pdo_drive pdob vdd vss pga_ctrl

* pdo edge rate
* The flow's inv_8 switches the 0.42 pF of pdo in about 0.3 ns, and the
* isolation PMOS then dumps its channel charge into the held output (a 76 mV
* step at ff, 1.62 V, 85 C). About 5 kOhm slows the edge to a few ns, so the
* still-running loop absorbs most of that charge.
xrpdo pdo_drive pdo vss sky130_fd_pr__res_high_po w=1.41 l=21

* estimated wire loads of the nets between the blocks; the drawn core's own
* wiring comes with its extraction
cw_fbs fbs vss 5f
cw_fbx fbx vss 10f
cw_vo vo vss 30f
cw_out out vss 20f
cw_inp inp vss 10f
cw_pdo pdo vss 10f
cw_pdob pdob vss 10f
.ends pga_top
