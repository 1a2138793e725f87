Bandwidth lost to a large level-shift resistor
==============================================

The first redesign cut both level shifts from 20 uA to 5 uA to take their
noise out, and raised the resistors fourfold to keep the same drops (R6 about
24 kOhm between x and xg). On a trial schematic, bw_g8 at fs, 1.62 V, 85 C,
res high fell from 4.35 MHz to 3.2 MHz and settle_g2 rose to 164 ns, and
bw_g8 at tt fell by 9 %. These figures come from ``signoff sim`` of ac_g8 and
step_g2 on that schematic at the crossing and at tt.

Below the corner of the 0.8 pF bypass C6, stage 1's output current divides
between x's own output resistance and R6 on its way to the Miller node. With
24 kOhm against 35 to 70 kOhm at x, a quarter to a half of the current was
lost at the frequencies that set bw_g8, and the bypass turned it into a slow
doublet. R3 formed a second pole with the mirror's gates. A larger C6 moved
the doublet lower and settled worse.

The shifts now keep 18 uA with R6 at 7 kOhm, as before, and their noise was
cut by removing the two sinks instead. Both shift currents return through M3
and M4, so the mirror stays balanced. On the as-built schematic bw_g8 at that
crossing reads 4.08 MHz and settle_g2 67 ns.
