Phase margin at ff_cold after the longer M6
===========================================

With M6 at L = 1 um, Cc = 1.0 pF and Rz near 1 kOhm, loop_g1 gave 52.6 deg at
gain 1 at ff_cold. A sweep of Rz (res_high_po, w = 1 um) at ff_cold gave 50.1,
55.2, 57.6, 46.9 and 23.2 deg for l = 1.2, 3, 5, 8 and 12 um, so Rz alone could
not reach the 62 deg that the schematic budget asks for. Cc = 1.2 pF gave
68.7 deg but took bw_g8 at ss_hot to 4.44 MHz, under the 4.6 MHz schematic
budget.

Cc = 1.1 pF with Rz at l = 5 um (2.0 kOhm at tt) gives 64.4 deg at ff_cold and
4.86 MHz at ss_hot, inside both budgets.
