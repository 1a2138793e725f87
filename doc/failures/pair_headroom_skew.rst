Input pair in triode at fs and 85 C
===================================

At the skewed corner fs (fast PMOS, slow NMOS), 85 C, resistors and
capacitors low and 1.62 V, the first cut lost its loop gain over the lower
third of the output range. With the input at 18.75 mV (out = 0.15 V at gain
8) the pair's common source sat at 0.749 V while x, which the loop holds at
M6's gate voltage, sat at 0.586 V. M2's source-drain voltage was 0.163 V
against a VSD,sat of 0.32 V, its gds was 86 % of its gm, and stage 1 gained
1.1. gain_g8 read 3.28 % and function 4.82 % there (1.71 % and 3.05 % at
1.98 V). These figures come from ``signoff sim benches/crossings.toml
gain_g8 --corner fs_1v62_hot_res_low`` and the function bench at the same
crossing on the first-cut schematic.

The pair cannot be moved out of this corner by its own sizing. Across the
corners its source-gate voltage spans 0.45 V (0.46 V at fs and 85 C to
0.90 V at sf and -40 C, at 1.25 uA/um with no body bias), so a pair that has
headroom at the bottom of the range at fs runs its tail out of headroom at
the top at sf. A wider pair in weak inversion lowers VSD,sat and VSG by about
the same amount, and a standard-Vt pair puts the common source at the supply
at sf and -40 C. Two trial runs confirmed both: a 64/1 um pair left M2 at
0.094 V, and the standard-Vt pair put the tail at 1.62 V with 0.5 V in.

Both of the pair's drains now sit one resistor drop below the gates that they
feed. M3 and M4 take their gates from mg and M6 from xg, and a 20 uA source
from pb feeds each node, flows down a res_high_po and is returned at d1 and x
by a 20 uA sink from ng. The drop is 0.13 to 0.15 V at tt and grows at 85 C,
where the constant-gm bias raises its current, which is where it is needed.
Three versions were run before this one:

.. list-table::
   :header-rows: 1

   * - Version
     - Result at fs, 1.62 V, 85 C, res low
   * - shift at xg alone, current into x
     - x rose to 0.68 V and the offset reached -36 mV, because nothing
       returned the current
   * - shift at both gates, current returned through M3 and M4
     - pair saturated (VSD2 0.40 V), but M4 carried 70 uA, its gds cut the
       DC gain to 62 dB, and VGS3 above VGS6 left a -5.7 mV offset that pushed
       out = 0.15 V into M6's triode region (function 2.16 % at 1.62 V and
       85 C with fast NMOS)
   * - shift returned by its own sinks, Cc still on x's side
     - gains met, but the 6.3 kOhm in series with stage 1's output resistance
       cost 15 % of GBW (bw_g8 4.36 MHz at ss_hot)

Cc and Rz therefore connect to xg, and a 0.8 pF MIM across the x-side
resistor removes the pole that it forms with the drains at x. Cc came down
from 1.1 to 1.0 pF to recover the rest of the bandwidth. On the schematic,
bw_g8 at ss_hot now reads 4.82 MHz (4.90 MHz in the first cut) and pm_g1 at
ff_cold 62.2 deg (63.7 deg), and at the crossing above gain_g8 reads 0.57 %
and function 0.86 %.
