* pga_top amplifier with wire loads

* The sense output (fbs) and the op-amp input (fbx) are separate ports so that
* the loop testbench can place its probe between them; the other benches join
* them. The wiring of the drawn core and ladder comes with their extractions.
.subckt pga_top vdd vss ref inp out g1 g0 pd fbs fbx
xcore inp fbx vo out pdo pdob vdd vss pga_core
xladder vo ref fbs sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 vdd vss pga_ladder
xctrl g1 g0 pd sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 pdo pdob vdd vss pga_ctrl
xctrl_wires g1 g0 pd sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 pdo pdob vss pga_ctrl_wires

* top wiring between the blocks
* Each load is at least the drawn macro's own, as layout/top_wiring.py prints
* it from the macro's extraction less those of the leaf cells. On the
* extractions of `signoff extract` (baogainstage_macro, pga_core, pga_ladder;
* run of 2026-12-26, with ref's wide lane and C3 drawn) it gives fb 1.8, vo 7.7,
* out 4.2, inp 19.3, ref 40.2, pdo 7.8, pdob 7.4, sel0 to sel3 18.1 to 22.0
* and selb0 to selb3 17.3 to 21.4 fF.
cw_fbs fbs vss 5f
cw_fbx fbx vss 10f
cw_vo vo vss 30f
cw_out out vss 20f
cw_inp inp vss 20f
cw_ref ref vss 45f
cw_pdo pdo vss 10f
cw_pdob pdob vss 10f
cw_sel0 sel0 vss 25f
cw_sel1 sel1 vss 25f
cw_sel2 sel2 vss 25f
cw_sel3 sel3 vss 25f
cw_selb0 selb0 vss 25f
cw_selb1 selb1 vss 25f
cw_selb2 selb2 vss 25f
cw_selb3 selb3 vss 25f
.ends pga_top
