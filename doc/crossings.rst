Crossings of the ranges
=======================

The sign-off corners pair slow transistors with high resistance and fast ones
with low resistance. The shortest benches were also run once at the crossings
that the specification's ranges allow: fast and hot at the low supply, and
the passives against the transistors. The corners are defined in
``benches/crossings.toml`` and the runs are made by ``make crossings``, which
is not part of CI. The figures below are from that run on the first-cut
schematic, with mismatch samples at each crossing for gain_error_g8.

.. list-table::
   :header-rows: 1

   * - Crossing
     - bw_g8 (MHz)
     - settle_g2 (ns)
     - pm_min (deg)
     - gain error g8, worst of 30 samples (%)
     - wakeup (us)
     - hold_droop (mV)
     - startup (us)
     - ron_max (Ohm)
     - swing_g8 (Vpp)
   * - ff, 1.62 V, 85 C, res and cap low
     - 7.17
     - 25.8
     - 66.6
     - 1.13
     - 0.071
     - 5.86
     - 0.041
     - 80
     - 1.12 (missed)
   * - ss, 1.62 V, -40 C, res and cap low
     - 8.68
     - 30.7
     - 62.2
     - 0.65
     - 0.130
     - 0.05
     - 0.122
     - 251
     - 1.40
   * - ss, 1.62 V, 85 C, res and cap low
     - 7.86
     - 30.7
     - 63.8
     - 0.83
     - 0.082
     - 0.48
     - 0.084
     - 132
     - 1.24
   * - ff, 1.98 V, -40 C, res and cap high
     - 6.19
     - 30.8
     - 76.1
     - 0.62
     - 0.180
     - 0.35
     - 0.020
     - 46
     - 1.77
   * - ff, 1.98 V, 85 C, res and cap high
     - 5.24
     - 35.4
     - 79.0
     - 0.77
     - 0.071
     - 4.30
     - 0.012
     - 53
     - 1.61

Every binding and project row holds at every crossing. The stretch row
swing_g8 misses at ff, 1.62 V, 85 C (1.12 Vpp against 1.2 Vpp), where M7's
saturation voltage and the low supply cut the top of the range. It stands in
the pending list. The lowest phase margin, 62.2 deg at ss with low
resistance, comes from the higher bias current that the low R_B gives, which
raises the gain-bandwidth product while p2 stays.
