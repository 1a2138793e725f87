Crossings of the ranges
=======================

The sign-off corners pair slow transistors with high resistance and fast ones
with low resistance. The shortest benches were also run once at the crossings
that the specification's ranges allow: fast and hot at the low supply, and
the passives against the transistors. The corners are defined in
``benches/crossings.toml`` and the runs are made by ``make crossings``, which
is not part of CI. The figures below are from that run on the first-cut
schematic, with 30 mismatch samples at each crossing for gain_error_g8.

.. list-table::
   :header-rows: 1

   * - Crossing
     - bw_g8 (MHz)
     - settle_g2 (ns)
     - pm_min (deg)
     - gain error g8, worst sample (%)
     - function (%)
     - wakeup (us)
     - hold_droop (mV)
     - startup (us)
     - ron_max (Ohm)
     - swing_g8 (Vpp)
   * - ff, 1.62 V, 85 C, res and cap low
     - 7.24
     - 26.4
     - 66.2
     - 1.02
     - 1.50 (missed)
     - 0.287
     - 7.09
     - 0.044
     - 80
     - 1.18 (missed)
   * - ss, 1.62 V, -40 C, res and cap low
     - 8.76
     - 31.5
     - 61.4
     - 0.65
     - 0.46
     - 0.324
     - 0.05
     - 0.214
     - 251
     - 1.43
   * - ss, 1.62 V, 85 C, res and cap low
     - 7.95
     - 31.0
     - 63.2
     - 0.78
     - 0.83
     - 0.293
     - 0.50
     - 0.057
     - 132
     - 1.28
   * - ff, 1.98 V, -40 C, res and cap high
     - 6.23
     - 29.8
     - 75.6
     - 0.62
     - 0.46
     - 0.361
     - 0.35
     - 0.021
     - 46
     - 1.80
   * - ff, 1.98 V, 85 C, res and cap high
     - 5.27
     - 34.1
     - 78.6
     - 0.75
     - 0.85
     - 0.347
     - 4.40
     - 0.014
     - 53
     - 1.65

Every project row holds at every crossing, and so does every binding row but
one. At ff, 1.62 V and 85 C the function row misses by a hair (1.502 %
against 1.5 %), with gain 8 running from out = 0.15 V to 1.35 V. The local
gain at gain 8 is within 5 % only from 0.25 V upward there (swing_g8 reads
1.18 Vpp), because the low supply takes away part of the body effect that
holds the input pair in saturation at the bottom of the range, and M6 nears
its own saturation edge at the same time. This case stands in the pending
list.

Four changes were tried, each run with function at the crossing and at
ff_hot, loop_g1 at ff_cold and at ss with low resistance, ac_g8 at ss_hot and
gain_g8 at ff_hot:

.. list-table::
   :header-rows: 1

   * - Change
     - function at the crossing (%)
     - Other effect
   * - M6 320/0.5 um
     - 1.78 (gain 8.14)
     - gain_g8 at ff_hot 1.52 %
   * - M6 384/0.75 um
     - 2.30 (gain 8.18)
     - gain_g8 at ff_hot 1.91 %
   * - input pair and bias core at L = 1.5 um
     - 1.48
     - the bias current rose by about 20 % at tt, so this is not a like-for-like
       change; bw_g8 at ss_hot 4.69 MHz
   * - input pair and bias core at L = 2 um
     - 1.62
     - bw_g8 at ss_hot 4.50 MHz, under the 4.6 MHz schematic budget

None was kept. A fix at the cause needs more headroom at the pair's drains
at fast and hot, such as the level shift of the mirror load together with a
lower gate voltage for M6, and is left for the next revision of the core.
