Isolation gate resistance at ss_cold
====================================

The first isolation gate (lvt, W = 40 um NMOS and 80 um PMOS) measured
314 Ohm at ss_cold near mid-range, over the project's 300 Ohm row. Both
halves were widened by 25 %, to 50 um and 100 um, which gives 251 Ohm. The
gate's off-state leakage grew with it, and the held output at ff_hot now
droops by 4.2 mV in 1 us, against 10 mV.
