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
   :header: "Crossing", "bw_g8 (MHz)", "settle_g2 (ns)", "pm_g1 (deg)", "pm_min (deg)", "dc_gain (dB)", "gain_error_g8 (%)", "worst of 30 samples (%)", "function (%)", "wakeup (us)", "hold_droop (mV)", "startup (us)", "kick (uA)", "ron_max (Ohm)", "swing_g8 (Vpp)", "noise_g8 (uVrms)", "active (mA)", "model bw_error (%)"

   ff_hot_low_vdd, 6.60, 74.1, 67.3, 67.3, 58.3, 0.84, 1.34, 0.97, 0.352, 5.25, 0.076, 4.6e-06, 61, 1.30, 309, 0.659, 2.4
   ss_cold_res_low, 8.35, 64.2, 60.0, 60.0, 67.0, 0.33, 0.69, 0.12, 0.480, 0.07, 0.087, 1.6e-06, 261, 1.46, 256, 0.406, 1.1
   ss_hot_res_low, 7.44, 77.5, 62.5, 62.5, 63.0, 0.50, 0.88, 0.56, 0.383, 0.12, 0.085, 2.9e-06, 105, 1.36, 325, 0.605, 2.2
   ff_cold_res_high, 5.85, 62.8, 71.6, 71.6, 67.5, 0.30, 0.67, 0.31, 0.505, 0.50, 0.034, 2.0e-06, 33, 1.83, 218, 0.348, 2.1
   ff_hot_res_high, 4.64, 80.1, 78.9, 78.9, 61.2, 0.63, 1.05, 0.68, 0.439, 4.49, 0.043, 6.4e-06, 39, 1.71, 268, 0.483, 0.2
   sf_1v62_cold_res_high, 4.88, 72.5, 73.4, 73.4, 66.5, 0.35, 0.68, 0.37, 0.689, 0.06, 0.088, 1.6e-06, 166, 1.48, 217, 0.268, 1.0
   sf_1v62_cold_res_low, 8.11, 64.8, 61.4, 61.4, 66.6, 0.34, 0.67, 0.13, 0.495, 0.06, 0.075, 1.6e-06, 166, 1.46, 251, 0.391, 0.8
   sf_1v62_hot_res_high, 4.38, 94.3, 76.0, 76.0, 62.9, 0.54, 0.92, 0.58, 0.542, 4.96, 0.076, 5.6e-06, 87, 1.39, 276, 0.394, 0.4
   sf_1v62_hot_res_low, 6.92, 71.8, 65.0, 65.0, 60.2, 0.73, 1.17, 0.80, 0.383, 4.97, 0.077, 5.4e-06, 87, 1.33, 315, 0.581, 2.4
   sf_1v98_cold_res_high, 5.49, 64.8, 72.8, 72.8, 67.2, 0.32, 0.66, 0.13, 0.581, 0.29, 0.044, 2.0e-06, 50, 1.83, 215, 0.309, 1.7
   sf_1v98_cold_res_low, 9.06, 58.2, 61.3, 61.3, 67.2, 0.31, 0.66, 0.33, 0.409, 0.29, 0.041, 2.0e-06, 50, 1.82, 249, 0.448, 0.6
   sf_1v98_hot_res_high, 4.65, 79.6, 77.5, 77.5, 62.0, 0.58, 0.99, 0.62, 0.473, 5.31, 0.042, 7.6e-06, 50, 1.72, 271, 0.435, 0.2
   sf_1v98_hot_res_low, 7.03, 72.4, 67.7, 67.7, 58.3, 0.90, 1.41, 0.97, 0.323, 5.35, 0.035, 6.9e-06, 50, 1.65, 305, 0.640, 2.9
   fs_1v62_cold_res_high, 5.01, 68.9, 74.0, 74.0, 66.7, 0.32, 0.69, 0.35, 0.597, 0.58, 0.053, 1.6e-06, 86, 1.46, 220, 0.323, 1.2
   fs_1v62_cold_res_low, 8.38, 62.5, 61.4, 61.4, 66.7, 0.33, 0.71, 0.37, 0.420, 0.58, 0.064, 1.6e-06, 86, 1.44, 256, 0.486, 1.5
   fs_1v62_hot_res_high, 4.11, 88.9, 76.3, 76.3, 63.3, 0.42, 0.85, 0.58, 0.578, 1.79, 0.059, 2.8e-06, 72, 1.34, 273, 0.466, 2.1
   fs_1v62_hot_res_low, 6.57, 78.7, 64.9, 64.9, 60.7, 0.54, 1.01, 0.76, 0.403, 1.49, 0.052, 2.7e-06, 72, 1.28, 312, 0.701, 1.1
   fs_1v98_cold_res_high, 5.83, 61.0, 70.9, 70.9, 67.6, 0.30, 0.67, 0.32, 0.496, 0.56, 0.036, 2.0e-06, 38, 1.82, 220, 0.366, 2.1
   fs_1v98_cold_res_low, 9.77, 55.7, 59.5, 59.5, 67.6, 0.31, 0.68, 0.22, 0.342, 0.56, 0.033, 2.0e-06, 38, 1.81, 255, 0.547, 1.2
   fs_1v98_hot_res_high, 4.74, 85.4, 76.6, 76.6, 63.5, 0.49, 0.89, 0.58, 0.467, 0.87, 0.028, 3.5e-06, 43, 1.71, 272, 0.509, 1.3
   fs_1v98_hot_res_low, 7.39, 65.5, 66.9, 66.9, 60.0, 0.70, 1.16, 0.82, 0.320, 0.87, 0.025, 3.3e-06, 43, 1.64, 312, 0.763, 2.6

Every locked row and the project rows pm_min, hold_droop, kick, ron_max,
model_gain_error_g8 and model_bw_g8_tight hold at every crossing. The
tightest are bw_g8 at fs, 1.62 V, 85 C with high resistance (4.11 MHz
against 4 MHz), pm_g1 at fs, 1.98 V, -40 C with low resistance (59.5 deg
against 55 deg), ron_max at ss and -40 C (261 Ohm against 300 Ohm), and the
worst of the 30 mismatch samples at sf, 1.98 V, 85 C with low resistance
(1.41 % against 1.5 %). noise_g8 stays at or below 325 uVrms at every
crossing, against the 350 uVrms of the project row noise_g8_max.

Two project rows miss at some crossings, and the run lists them:

.. list-table::
   :header-rows: 1

   * - Row
     - Crossings that miss
     - Why it stands
   * - active_current_max (0.5 mA)
     - eight, from 0.509 mA at fs, 1.98 V, 85 C, res high to 0.763 mA at
       fs, 1.98 V, 85 C, res low
     - the row is the core's budget at tt, as the specification states
       active current; at the fast, hot and low-resistance crossings the
       constant-gm bias raises every current
   * - offset_sigma_max (2.0 mV)
     - fifteen, from 2.005 to 2.105 mV over 30 samples
     - the target is the sigma of 200 samples at tt, which is 1.77 mV
       (*Long mismatch run* below); the 30-sample sigma at tt is 1.99 mV

DC loop gain, which has no row, reaches 66 dB at the cold crossings and falls
to 58.3 dB at ff, 1.62 V, 85 C and at sf, 1.98 V, 85 C with low resistance.
The target stands in ``signoff/pending`` (*Loop gain short of 66 dB at the
fast, hot corners*). Against the previous core, bw_g8 at fs, 1.62 V, 85 C
with high resistance fell from 4.41 to 4.11 MHz, because Cc grew with the
input pair, and pm_g1 at ss, 1.62 V, -40 C with low resistance first fell to
54.85 deg before the gain-1 sense gate was widened (*Phase margin at gain 1
with low resistance and cold*).

The first cut missed badly at the fs crossings, where the fast PMOS and the
slow NMOS left the input pair in triode at the bottom of the input range
(gain_error_g8 3.28 % and function 4.82 % at 1.62 V and 85 C with low
resistance). The level shift of the pair's drains mends it, as *Input pair
in triode at fs and 85 C* records. The isolation PMOS was lengthened for its
leakage at the same crossing (*Isolation PMOS leakage at 1.62 V and 85 C*).
The first cut's miss of function at ff, 1.62 V, 85 C (1.502 %) is gone with
the same change (0.97 % in the table above).

Pair headroom by hand calculation
---------------------------------

The sizing script (``make sizing``) computes the pair's drain margins,
VSD - (VSD,sat + 50 mV), with x = VGS6 - I R6 and d1 = VGS3 + I3 Rs - I R3,
and M4's margin above its degeneration, at every corner and crossing. In the
run of 2026-12-25 every pair margin holds, the least being +7 mV for M2 at
fs, 1.62 V, 85 C with high resistance. M4's margin misses its 50 mV guard by
3 mV at ff_hot and at ff, 1.62 V, 85 C, where the benches that decide it hold
(function 1.23 % and 0.97 %, gain_error_g8 1.11 % and 0.84 %). The stage-2
shift resistor sets x between these two needs. At 26 um the function bench
read 2.24 % at fs, 1.98 V, 85 C with high resistance on the schematic, and
at 30 um it reads 0.58 % there (*Gain 8 at the bottom of the range at fs,
1.98 V, 85 C*).

Long mismatch run
-----------------

CI runs 30 fixed-seed mismatch samples of gain_g8 at tt. You run 200 at tt
and at both fs, 1.62 V, 85 C crossings, where the 30-sample runs put the
worst gain errors, with::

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
     - 0.34
     - 0.76
     - 187
     - 1.77
   * - fs, 1.62 V, 85 C, res and cap low
     - 0.54
     - 1.01
     - 14
     - 1.88
   * - fs, 1.62 V, 85 C, res and cap high
     - 0.42
     - 0.86
     - 143
     - 1.85

The previous core gave 1.06 % and 2.92 mV at tt and 1.28 % and 3.02 mV at fs
with high resistance (``make mismatch`` on revision efdbd19). The offset sigma meets the 2.0 mV
target over 200 samples at tt, and the larger input pair gives most of the
improvement (*Offset sigma held by the input pair's area*).
