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

The table below comes from that run on this revision (2026-12-25), with
pga_core and pga_ladder from their extracted layouts (the ladder with its
wire resistance) and pga_ctrl from its routed netlist. It was printed from
the run's logs by ``python3 doc/crossings_table.py`` with the crossings in
the order of ``benches/crossings.toml``. gain_error_g8 also ran its 30
fixed-seed mismatch samples at each crossing, and the model bench fitted the
model afresh at each crossing.

.. csv-table::
   :header: "Crossing", "bw_g8 (MHz)", "settle_g2 (ns)", "pm_g1 (deg)", "pm_min (deg)", "gain_error_g8 (%)", "worst of 30 samples (%)", "function (%)", "wakeup (us)", "hold_droop (mV)", "startup (us)", "kick (uA)", "ron_max (Ohm)", "swing_g8 (Vpp)", "model bw_error (%)"

   ff_hot_low_vdd, 7.37, 44.8, 65.3, 65.3, 0.81, 1.01, 0.96, 0.349, 5.34, 0.162, 4.6e-06, 61, 1.29, 10.9
   ss_cold_res_low, 8.55, 52.0, 58.3, 58.3, 0.59, 0.80, 0.61, 0.402, 0.07, 0.263, 1.6e-06, 261, 1.43, 12.0
   ss_hot_res_low, 7.73, 44.0, 61.2, 61.2, 0.69, 0.89, 0.77, 0.369, 0.14, 0.198, 2.9e-06, 105, 1.33, 11.9
   ff_cold_res_high, 6.12, 36.8, 71.1, 71.1, 0.57, 0.77, 0.59, 0.418, 0.51, 0.212, 2.0e-06, 33, 1.80, 11.5
   ff_hot_res_high, 5.12, 46.6, 76.0, 76.0, 0.75, 0.93, 0.82, 0.406, 4.53, 0.154, 6.4e-06, 39, 1.69, 10.6
   sf_1v62_cold_res_high, 5.11, 48.7, 70.0, 70.0, 0.62, 0.84, 0.64, 0.567, 0.07, 0.343, 1.6e-06, 166, 1.45, 10.6
   sf_1v62_cold_res_low, 8.33, 50.8, 59.5, 59.5, 0.60, 0.82, 0.62, 0.412, 0.07, 0.273, 1.6e-06, 166, 1.44, 11.5
   sf_1v62_hot_res_high, 4.68, 52.0, 73.7, 73.7, 0.74, 0.93, 0.79, 0.492, 4.96, 0.240, 5.6e-06, 87, 1.36, 10.4
   sf_1v62_hot_res_low, 7.49, 46.0, 63.2, 63.2, 0.80, 0.99, 0.89, 0.366, 4.92, 0.197, 5.4e-06, 87, 1.32, 11.4
   sf_1v98_cold_res_high, 5.81, 41.0, 70.4, 70.4, 0.56, 0.77, 0.57, 0.467, 0.30, 0.257, 2.0e-06, 50, 1.80, 11.2
   sf_1v98_cold_res_low, 9.42, 44.9, 60.1, 60.1, 0.54, 0.76, 0.43, 0.332, 0.30, 0.199, 2.0e-06, 50, 1.79, 12.3
   sf_1v98_hot_res_high, 5.06, 48.1, 74.7, 74.7, 0.71, 0.90, 0.75, 0.427, 5.30, 0.183, 7.6e-06, 50, 1.71, 10.8
   sf_1v98_hot_res_low, 8.04, 42.6, 64.5, 64.5, 0.79, 0.97, 0.86, 0.312, 5.32, 0.147, 6.9e-06, 50, 1.67, 11.8
   fs_1v62_cold_res_high, 5.33, 42.1, 71.6, 71.6, 0.70, 0.91, 0.75, 0.505, 0.60, 0.263, 1.6e-06, 86, 1.43, 10.9
   fs_1v62_cold_res_low, 8.66, 39.2, 61.0, 61.0, 0.69, 0.90, 0.75, 0.366, 0.60, 0.209, 1.6e-06, 86, 1.40, 12.1
   fs_1v62_hot_res_high, 4.41, 48.8, 74.6, 74.6, 0.74, 1.11, 0.96, 0.526, 2.26, 0.191, 2.8e-06, 72, 1.31, 8.9
   fs_1v62_hot_res_low, 6.96, 42.8, 63.7, 63.7, 0.64, 1.06, 0.94, 0.387, 1.71, 0.159, 2.7e-06, 72, 1.26, 9.7
   fs_1v98_cold_res_high, 6.12, 35.3, 70.7, 70.7, 0.59, 0.79, 0.62, 0.414, 0.58, 0.200, 2.0e-06, 38, 1.79, 11.6
   fs_1v98_cold_res_low, 9.97, 40.6, 60.8, 60.8, 0.58, 0.78, 0.62, 0.294, 0.58, 0.153, 2.0e-06, 38, 1.77, 13.2
   fs_1v98_hot_res_high, 5.06, 41.9, 74.9, 74.9, 0.68, 0.90, 0.80, 0.432, 0.92, 0.148, 3.5e-06, 43, 1.68, 10.2
   fs_1v98_hot_res_low, 8.01, 39.6, 64.7, 64.7, 0.67, 0.90, 0.84, 0.315, 0.92, 0.119, 3.3e-06, 43, 1.63, 11.3

Every binding and project row holds at every crossing. The tightest are
bw_g8 at fs, 1.62 V, 85 C with high resistance (4.41 MHz against 4 MHz),
pm_g1 at ss with low resistance and -40 C (58.3 deg against 55 deg),
hold_droop at ff, 1.62 V, 85 C (5.34 mV against 10 mV), ron_max at ss and
-40 C (261 Ohm against 300 Ohm), and the worst of the 30 mismatch samples at
fs, 1.62 V, 85 C with high resistance (1.11 % against 1.5 %). swing_g8, a
stretch row, is at least 1.26 Vpp, and the model's bandwidth stays within
8.9 to 13.2 % of the transistors' (15 % allowed). With the ladder from its
schematic, the same run gave 4.21 MHz, 59.9 deg, 5.15 mV, 261 Ohm and
0.98 % for these five, each at its own worst crossing, and 4.5 to 6.6 % for
the model. The drawn ladder's own RC lags
the feedback, which lowers the phase margin a little and raises bw_g8, and
the Verilog-A model has no lag in its feedback factor (*Feedback lag of the
drawn ladder*). On the schematic before the core was drawn
the run gave 4.43 MHz, 59.6 deg and 8.78 mV for the first three.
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
the same change (0.96 % in the table above).

Pair headroom by hand calculation
---------------------------------

The sizing script (``make sizing``) computes the pair's drain margins,
VSD - (VSD,sat + 50 mV), with x = VGS6 - I R6 and d1 = VGS3 - I R3, at every
corner and crossing. At fs, 1.62 V, 85 C the guard is missed by 19 mV (high
resistance) and 21 mV (low resistance) for M2 and 14 mV and 20 mV for M1.
The pair is saturated there, with about 30 mV above VSD,sat, and the benches
that decide it hold: function 0.96 % and 0.94 %, gain_error_g8 0.74 % and
0.64 %, swing_g8 1.31 Vpp and 1.26 Vpp (the table above). A larger shift was run and not kept,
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

On this revision (2026-12-25, ``make mismatch``), with pga_core and
pga_ladder from their extracted layouts and pga_ctrl from its routed netlist:

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal gain error at gain 8 (%)
     - Worst gain error of 200 samples (%)
     - Worst sample
     - Offset sigma (mV)
   * - tt
     - 0.59
     - 1.06
     - 179
     - 2.92
   * - fs, 1.62 V, 85 C, res and cap high
     - 0.74
     - 1.28
     - 39
     - 3.02

With the ladder from its schematic, the same run gave 0.87 % and 3.01 mV at
tt and 1.15 % and 3.12 mV at fs; on the schematic before the core was drawn,
1.09 % and 3.17 mV at tt and 1.29 % and 3.27 mV at fs. The drawn ladder's
lower resistance loads the output stage harder and lowers the loop gain
(*Feedback lag of the drawn ladder*), which raises the gain error of every
corner; the offset sigma is unchanged within the run's spread.

Every sample holds the 1.5 % limit.
