Gain-8 bandwidth lost at the bottom of the output range
========================================================

ac_g8 holds the input at 0.1 V, so bw_g8 was only measured with out at
0.8 V. With out at 0.15 V, the bottom of the specification's output range,
the gain-8 bandwidth at ss, 1.62 V, 85 C with high resistance was 3.96 MHz on
pga_top with the extracted core and ladder, and 3.85 MHz on the whole
extracted macro, against 4 MHz. These figures come from the benches
ac_g8_ends and macro_ac_g8_ends through ``signoff sim`` at the five corners,
on the core as it stood before this change.

Cause
-----

At out = 0.15 V M6 leaves saturation. A trial schematic of the core with the
extracted ladder, at that corner, gave these figures for M6 at out = 0.15 V
and at out = 0.8 V: gds 180 uS against 43 uS, a stage-2 gain of 23 against 77,
and a gate-drain capacitance of 0.18 pF against under 1 fF. That capacitance
adds to the 1.7 pF of Cc, and the low stage-2 gain lets the gate capacitance
on xg count as well. Together they lowered gm1 over the effective Miller
capacitance by 13 %, and the bandwidth with it.

Attempts
--------

Each attempt ran on a trial schematic of the core with the extracted ladder,
through ac_g8_ends and loop_g1 at tt, ss_cold, ss_hot, ff_cold and ff_hot,
and through function at the fs and sf crossings at 85 C.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - 1. A wider M6 (512/0.75 and 768/0.75 um) to lower its VDS,sat
     - The bandwidth at 0.15 V, ss_hot, fell from 4.12 to 3.97 and 3.69 MHz.
       VDS,sat only fell from 86 to 79 mV, while the gate-drain capacitance
       in triode grows with the gate area.
   * - 2. A shorter M6 (256/0.5, 384/0.6 and 352/0.7 um)
     - The bandwidth rose by 1 to 6 % and the phase margin rose, but the DC
       loop gain at tt fell to between 64.9 and 66.05 dB, where it now holds
       66 dB.
   * - 3. A narrower M6 (288/0.75 um) with Cc 28 um
     - 4.56 MHz at 0.15 V, ss_hot, and 1.7 dB more loop gain at ff_hot. But
       x rose by 18 mV, and function at fs, 1.62 V, 85 C, res low went from
       0.62 to 1.30 %. A longer stage-2 shift resistor that took x back cut
       the loop gain at tt to 65.97 dB.
   * - 4. Cc 28 um alone
     - 4.44 MHz, with no operating point moved, but pm_g1 at ff_cold fell
       from 61.7 to 57.9 deg on the schematic (56.8 deg extracted).

Fix
---

Cc is now 28 x 28 um (1.6 pF). It is sized for out = 0.15 V, where M6's
gate-drain capacitance adds to it. The phase margin that this costs is paid
back by C3, a 12 x 12 um cap_mim_m3_1 (0.3 pF) across the mirror's
level-shift resistor R3, from mg to d1. Without it, R3 (14 kOhm at tt) and
the mirror's gate capacitance form a pole inside the loop; with it, pm_g1 at
ff_cold read 61.7 deg on the schematic and 61.8 deg extracted. M6, the level shifts and every operating
point are unchanged, so the DC loop gain, the gain error and the function
figures are unchanged. The figures after the fix are in the datasheet, from
``make check``, and at the crossings in *Crossings of the ranges*.
