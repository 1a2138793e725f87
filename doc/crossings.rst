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

The table below comes from that run on this revision, with pga_core from
its extracted layout, pga_ladder from its schematic and pga_ctrl from its
routed netlist. It was printed from the run's logs by
``python3 doc/crossings_table.py`` with the crossings in the order of
``benches/crossings.toml``. gain_error_g8 also ran its 30 fixed-seed
mismatch samples at each crossing, and the model bench fitted the model
afresh at each crossing.

.. csv-table::
   :header: "Crossing", "bw_g8 (MHz)", "settle_g2 (ns)", "pm_g1 (deg)", "pm_min (deg)", "gain_error_g8 (%)", "worst of 30 samples (%)", "function (%)", "wakeup (us)", "hold_droop (mV)", "startup (us)", "kick (uA)", "ron_max (Ohm)", "swing_g8 (Vpp)", "model bw_error (%)"

   ff_hot_low_vdd, 7.00, 32.4, 66.8, 66.8, 0.67, 0.95, 0.82, 0.358, 4.91, 0.161, 4.6e-06, 61, 1.29, 5.9
   ss_cold_res_low, 8.05, 37.8, 59.9, 59.9, 0.48, 0.79, 0.51, 0.409, 0.07, 0.263, 1.6e-06, 261, 1.44, 6.3
   ss_hot_res_low, 7.31, 39.4, 62.8, 62.8, 0.57, 0.87, 0.66, 0.377, 0.15, 0.195, 2.9e-06, 105, 1.33, 6.6
   ff_cold_res_high, 5.74, 34.5, 72.4, 72.4, 0.48, 0.77, 0.50, 0.430, 0.41, 0.212, 2.0e-06, 33, 1.80, 5.4
   ff_hot_res_high, 4.85, 44.0, 77.4, 77.4, 0.63, 0.92, 0.70, 0.418, 4.50, 0.153, 6.4e-06, 39, 1.70, 5.4
   sf_1v62_cold_res_high, 4.85, 46.4, 71.7, 71.7, 0.50, 0.81, 0.52, 0.579, 0.07, 0.342, 1.6e-06, 166, 1.45, 5.5
   sf_1v62_cold_res_low, 7.86, 37.5, 61.2, 61.2, 0.49, 0.80, 0.51, 0.419, 0.07, 0.272, 1.6e-06, 166, 1.44, 5.9
   sf_1v62_hot_res_high, 4.46, 39.4, 75.2, 75.2, 0.61, 0.91, 0.66, 0.504, 4.91, 0.239, 5.6e-06, 87, 1.37, 5.7
   sf_1v62_hot_res_low, 7.10, 33.0, 64.7, 64.7, 0.67, 0.98, 0.75, 0.374, 4.92, 0.197, 5.4e-06, 87, 1.33, 6.3
   sf_1v98_cold_res_high, 5.47, 34.0, 71.9, 71.9, 0.46, 0.76, 0.48, 0.479, 0.92, 0.256, 2.0e-06, 50, 1.81, 5.4
   sf_1v98_cold_res_low, 8.80, 31.4, 61.8, 61.8, 0.45, 0.76, 0.47, 0.340, 0.92, 0.198, 2.0e-06, 50, 1.80, 6.0
   sf_1v98_hot_res_high, 4.80, 40.3, 76.2, 76.2, 0.59, 0.90, 0.64, 0.440, 5.15, 0.181, 7.6e-06, 50, 1.72, 5.6
   sf_1v98_hot_res_low, 7.59, 30.9, 66.0, 66.0, 0.66, 0.98, 0.73, 0.321, 5.12, 0.147, 6.9e-06, 50, 1.68, 6.2
   fs_1v62_cold_res_high, 5.04, 41.1, 73.3, 73.3, 0.60, 0.86, 0.65, 0.337, 0.61, 0.263, 1.6e-06, 86, 1.43, 5.7
   fs_1v62_cold_res_low, 8.14, 34.5, 62.7, 62.7, 0.60, 0.85, 0.65, 0.374, 0.61, 0.207, 1.6e-06, 86, 1.41, 6.4
   fs_1v62_hot_res_high, 4.21, 57.7, 76.1, 76.1, 0.63, 0.96, 0.85, 0.539, 2.16, 0.191, 2.8e-06, 72, 1.31, 4.5
   fs_1v62_hot_res_low, 6.62, 37.9, 65.3, 65.3, 0.52, 0.88, 0.82, 0.396, 1.44, 0.158, 2.7e-06, 72, 1.27, 5.0
   fs_1v98_cold_res_high, 5.74, 36.6, 72.0, 72.0, 0.51, 0.78, 0.53, 0.429, 0.59, 0.200, 2.0e-06, 38, 1.80, 5.5
   fs_1v98_cold_res_low, 9.27, 28.8, 62.4, 62.4, 0.50, 0.78, 0.54, 0.303, 0.59, 0.152, 2.0e-06, 38, 1.78, 6.5
   fs_1v98_hot_res_high, 4.80, 49.3, 76.3, 76.3, 0.58, 0.83, 0.70, 0.444, 0.97, 0.148, 3.5e-06, 43, 1.69, 5.0
   fs_1v98_hot_res_low, 7.55, 27.7, 66.2, 66.2, 0.56, 0.81, 0.73, 0.324, 0.97, 0.118, 3.3e-06, 43, 1.64, 5.8

Every binding and project row holds at every crossing. The tightest are
bw_g8 at fs, 1.62 V, 85 C with high resistance (4.21 MHz against 4 MHz),
pm_g1 at ss with low resistance and -40 C (59.9 deg against 55 deg),
hold_droop at sf, 1.98 V, 85 C with high resistance (5.15 mV against
10 mV) and ron_max at ss and -40 C (261 Ohm against 300 Ohm). swing_g8, a
stretch row, is at least 1.27 Vpp, and the model's bandwidth stays within
4.5 to 6.6 % of the transistors'. The same run on the schematic before the
core was drawn gave 4.43 MHz, 59.6 deg and 8.78 mV for the first three.
With the routed logic and before the pdo resistor, hold_droop missed at ff,
1.62 V, 85 C with low resistance (12.5 mV), as *Hold pedestal with the
routed drivers* records.

The first cut missed badly at the fs crossings, where the fast PMOS and the
slow NMOS left the input pair in triode at the bottom of the input range
(gain_error_g8 3.28 % and function 4.82 % at 1.62 V and 85 C with low
resistance). The level shift of the pair's drains mends it, as *Input pair
in triode at fs and 85 C* records. The isolation PMOS was lengthened for its
leakage at the same crossing (*Isolation PMOS leakage at 1.62 V and 85 C*).
The first cut's miss of function at ff, 1.62 V, 85 C (1.502 %) is gone with
the same change (0.82 % in the table above).

Pair headroom by hand calculation
---------------------------------

The sizing script (``make sizing``) computes the pair's drain margins,
VSD - (VSD,sat + 50 mV), with x = VGS6 - I R6 and d1 = VGS3 - I R3, at every
corner and crossing. At fs, 1.62 V, 85 C the guard is missed by 19 mV (high
resistance) and 21 mV (low resistance) for M2 and 14 mV and 20 mV for M1.
The pair is saturated there, with about 30 mV above VSD,sat, and the benches
that decide it hold: function 0.85 % and 0.82 %, gain_error_g8 0.63 % and
0.52 %, swing_g8 1.31 Vpp and 1.27 Vpp (the table above). A larger shift was run and not kept,
because the sink at x then nears its own saturation edge at ff and 85 C
(runs on the schematic, before the core was drawn):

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

On this revision, with pga_core from its extracted layout and pga_ctrl from
its routed netlist:

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst gain error at gain 8 (%)
     - Worst sample
     - Offset sigma (mV)
   * - tt
     - 0.87
     - 90
     - 3.01
   * - fs, 1.62 V, 85 C, res and cap high
     - 1.15
     - 139
     - 3.12

The same run on the schematic, before the core was drawn, gave 1.09 % and
3.17 mV at tt and 1.29 % and 3.27 mV at fs.

Every sample holds the 1.5 % limit.
