* baogainstage programmable-gain amplifier

* The drawn macro's schematic. It holds no wire load, because the layout is
* compared with it; pga_top is the same circuit as the benches simulate it.
.subckt baogainstage vdd vss ref inp out g1 g0 pd
xcore inp fb vo out pdo pdob vdd vss pga_core
xladder vo ref fb sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 vdd vss pga_ladder
xctrl g1 g0 pd sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 pdo pdob vdd vss pga_ctrl
.ends baogainstage
