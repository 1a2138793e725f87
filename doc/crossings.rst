Crossings of the ranges
=======================

The five sign-off corners pair slow transistors with high resistance and fast
ones with low resistance. The shortest benches also run once at the crossings
that the specification's ranges allow, outside CI: fast and hot at the low
supply, the passives against the transistors at ss and ff, and the skewed
processes sf and fs at both supply ends and both temperature ends, with the
passives both high and both low. In this kit fs pairs the fast PMOS with the
slow NMOS. The crossings are defined in ``benches/crossings.toml``, and you
run them with::

   make crossings

The table below comes from that run on the schematic of this revision (every
block as transistors, with estimated wire loads), before the core was drawn.
It was printed from the run's logs by ``python3 doc/crossings_table.py`` with
the crossings in the order of ``benches/crossings.toml``. gain_error_g8 also
ran its 30 fixed-seed mismatch samples at each crossing.

.. csv-table::
   :header: "Crossing", "bw_g8 (MHz)", "settle_g2 (ns)", "pm_g1 (deg)", "pm_min (deg)", "gain_error_g8 (%)", "worst of 30 samples (%)", "function (%)", "wakeup (us)", "hold_droop (mV)", "startup (us)", "kick (uA)", "ron_max (Ohm)", "swing_g8 (Vpp)"

   ff_hot_low_vdd, 7.50, 28.7, 66.8, 66.8, 0.67, 1.09, 0.81, 0.311, 5.96, 0.132, 4.6e-06, 61, 1.29
   ss_cold_res_low, 8.64, 33.3, 59.6, 59.6, 0.48, 0.86, 0.51, 0.344, 0.05, 0.214, 1.6e-06, 254, 1.44
   ss_hot_res_low, 7.85, 35.4, 62.7, 62.7, 0.58, 0.97, 0.66, 0.319, 0.58, 0.157, 2.9e-06, 104, 1.33
   ff_cold_res_high, 6.04, 37.0, 72.2, 72.2, 0.48, 0.85, 0.50, 0.388, 0.37, 0.193, 2.0e-06, 33, 1.80
   ff_hot_res_high, 5.12, 46.6, 77.7, 77.7, 0.62, 1.02, 0.69, 0.379, 5.41, 0.136, 6.4e-06, 39, 1.70
   sf_1v62_cold_res_high, 5.16, 37.7, 72.0, 72.0, 0.50, 0.88, 0.52, 0.503, 0.04, 0.290, 1.6e-06, 170, 1.45
   sf_1v62_cold_res_low, 8.47, 33.1, 60.9, 60.9, 0.49, 0.87, 0.51, 0.353, 0.04, 0.223, 1.6e-06, 170, 1.44
   sf_1v62_hot_res_high, 4.73, 41.9, 75.7, 75.7, 0.61, 1.00, 0.66, 0.439, 5.30, 0.200, 5.6e-06, 87, 1.37
   sf_1v62_hot_res_low, 7.64, 29.4, 64.7, 64.7, 0.66, 1.06, 0.75, 0.316, 5.16, 0.158, 5.4e-06, 87, 1.33
   sf_1v98_cold_res_high, 5.81, 35.8, 71.6, 71.6, 0.46, 0.84, 0.48, 0.430, 0.02, 0.232, 2.0e-06, 50, 1.81
   sf_1v98_cold_res_low, 9.48, 27.9, 61.1, 61.1, 0.45, 0.83, 0.47, 0.300, 0.02, 0.175, 2.0e-06, 50, 1.80
   sf_1v98_hot_res_high, 5.09, 44.3, 76.4, 76.4, 0.59, 0.98, 0.63, 0.394, 5.30, 0.163, 7.6e-06, 50, 1.72
   sf_1v98_hot_res_low, 8.16, 27.4, 65.8, 65.8, 0.66, 1.06, 0.73, 0.282, 5.18, 0.127, 6.9e-06, 50, 1.68
   fs_1v62_cold_res_high, 5.29, 42.6, 73.6, 73.6, 0.61, 0.99, 0.65, 0.457, 0.02, 0.225, 1.6e-06, 86, 1.43
   fs_1v62_cold_res_low, 8.70, 30.4, 62.4, 62.4, 0.60, 0.98, 0.66, 0.319, 0.02, 0.172, 1.6e-06, 86, 1.41
   fs_1v62_hot_res_high, 4.43, 57.7, 76.5, 76.5, 0.67, 1.14, 0.88, 0.482, 8.78, 0.161, 2.8e-06, 72, 1.31
   fs_1v62_hot_res_low, 7.09, 34.6, 65.1, 65.1, 0.57, 1.05, 0.86, 0.344, 5.46, 0.129, 2.7e-06, 72, 1.27
   fs_1v98_cold_res_high, 6.03, 38.3, 71.8, 71.8, 0.51, 0.88, 0.54, 0.386, 0.40, 0.180, 2.0e-06, 38, 1.80
   fs_1v98_cold_res_low, 9.90, 25.5, 61.7, 61.7, 0.50, 0.88, 0.54, 0.268, 0.40, 0.134, 2.0e-06, 38, 1.78
   fs_1v98_hot_res_high, 5.05, 49.5, 76.5, 76.5, 0.60, 1.02, 0.71, 0.404, 0.13, 0.131, 3.5e-06, 43, 1.69
   fs_1v98_hot_res_low, 8.08, 31.7, 66.0, 66.0, 0.58, 1.01, 0.75, 0.288, 0.11, 0.102, 3.3e-06, 43, 1.64

Every binding and project row holds at every crossing. The tightest are
bw_g8 at fs, 1.62 V, 85 C with high resistance (4.43 MHz against 4 MHz),
pm_g1 at ss with low resistance and -40 C (59.6 deg against 55 deg),
hold_droop at fs, 1.62 V, 85 C (8.78 mV against 10 mV) and ron_max at ss and
-40 C (254 Ohm against 300 Ohm). swing_g8, a stretch row, is at least
1.27 Vpp.

The first cut missed badly at the fs crossings, where the fast PMOS and the
slow NMOS left the input pair in triode at the bottom of the input range
(gain_error_g8 3.28 % and function 4.82 % at 1.62 V and 85 C with low
resistance). The level shift of the pair's drains mends it, as *Input pair
in triode at fs and 85 C* records. The isolation PMOS was lengthened for its
leakage at the same crossing (*Isolation PMOS leakage at 1.62 V and 85 C*).
The first cut's miss of function at ff, 1.62 V, 85 C (1.502 %) is gone with
the same change (0.81 %).

Pair headroom by hand calculation
---------------------------------

The sizing script (``make sizing``) computes the pair's drain margins,
VSD - (VSD,sat + 50 mV), with x = VGS6 - I R6 and d1 = VGS3 - I R3, at every
corner and crossing. At fs, 1.62 V, 85 C the guard is missed by 19 mV (high
resistance) and 21 mV (low resistance) for M2 and 14 mV and 20 mV for M1.
The pair is saturated there, with about 30 mV above VSD,sat, and the benches
that decide it hold: function 0.88 % and 0.86 %, gain_error_g8 0.67 % and
0.57 %, swing_g8 1.31 Vpp and 1.27 Vpp. A larger shift was run and not kept,
because the sink at x then nears its own saturation edge at ff and 85 C:

.. list-table::
   :header-rows: 1

   * - Shift resistors (x side, d1 side)
     - gain_error_g8 at ff_hot (%)
     - function at ff_hot (%)
     - DC loop gain at ff_hot (dB)
     - bw_g8 at ss_hot (MHz)
   * - 26 um, 31 um (as built)
     - 0.71
     - 0.82
     - 58.4
     - 4.82
   * - 30 um, 35 um
     - 0.87
     - 0.99
     - 57.0
     - 4.74
   * - 33 um, 38 um
     - 1.04
     - 1.18
     - 55.6
     - 4.67

Long mismatch run
-----------------

CI runs 30 fixed-seed mismatch samples of gain_g8 at tt. You run 200 at tt
and at the crossing with the worst gain error of the 30-sample runs (fs,
1.62 V, 85 C, high resistance) with::

   make mismatch

On the schematic of this revision:

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst gain error at gain 8 (%)
     - Worst sample
     - Offset sigma (mV)
   * - tt
     - 1.09
     - 184
     - 3.17
   * - fs, 1.62 V, 85 C, res and cap high
     - 1.29
     - 42
     - 3.27

Every sample holds the 1.5 % limit.
