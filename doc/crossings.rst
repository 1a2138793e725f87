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

The table below comes from that run on this revision (2026-12-26), with
pga_core and pga_ladder from their extracted layouts (the ladder with its
wire resistance) and pga_ctrl from its routed netlist. It was printed from
the run's logs by ``python3 doc/crossings_table.py`` with the crossings in
the order of ``benches/crossings.toml``. gain_error_g8 also ran its 30
fixed-seed mismatch samples at each crossing, and the model bench fitted the
model afresh at each crossing. The pm_min column comes from loop_g1 run again
alone at every crossing after its codes were mended (``make crossings
CROSSING_BENCHES=loop_g1``, 2026-12-26); the circuit is the same.

.. csv-table::
   :header: "Crossing", "bw_g8 (MHz)", "bw_g8 at out 0.15 V (MHz)", "bw_g8 at out 1.35 V (MHz)", "settle_g2 (ns)", "pm_g1 (deg)", "pm_min (deg)", "dc_gain (dB)", "gain_error_g8 (%)", "worst of 30 samples (%)", "function (%)", "wakeup (us)", "hold_droop (mV)", "startup (us)", "kick (uA)", "ron_max (Ohm)", "swing_g8 (Vpp)", "noise_g8 (uVrms)", "active (mA)", "model bw_error (%)"

   ff_hot_low_vdd, 7.18, 5.60, 6.95, 72.4, 67.1, 50.6, 58.3, 0.84, 1.26, 0.97, 0.325, 5.24, 0.076, 4.6e-06, 61, 1.30, 318, 0.659, 3.5
   ss_cold_res_low, 9.14, 8.25, 9.22, 76.8, 59.3, 47.2, 67.0, 0.33, 0.52, 0.35, 0.468, 0.07, 0.078, 1.6e-06, 261, 1.46, 267, 0.406, 1.9
   ss_hot_res_low, 8.14, 6.43, 8.00, 77.9, 62.1, 47.2, 63.0, 0.50, 0.68, 0.56, 0.364, 0.12, 0.085, 2.9e-06, 105, 1.36, 339, 0.605, 3.3
   ff_cold_res_high, 6.38, 5.88, 6.42, 64.1, 73.8, 56.5, 67.5, 0.30, 0.49, 0.31, 0.490, 0.50, 0.035, 2.0e-06, 33, 1.83, 227, 0.348, 0.9
   ff_hot_res_high, 5.04, 4.33, 4.96, 96.0, 79.2, 58.2, 61.2, 0.63, 0.90, 0.68, 0.412, 4.49, 0.044, 6.4e-06, 39, 1.71, 280, 0.483, 0.7
   sf_1v62_cold_res_high, 5.31, 4.96, 5.35, 73.9, 72.5, 57.4, 66.5, 0.35, 0.54, 0.19, 0.672, 0.06, 0.089, 1.6e-06, 166, 1.48, 226, 0.268, 0.4
   sf_1v62_cold_res_low, 8.87, 7.99, 8.96, 65.6, 60.5, 48.5, 66.6, 0.34, 0.53, 0.36, 0.483, 0.06, 0.075, 1.6e-06, 166, 1.46, 262, 0.391, 1.6
   sf_1v62_hot_res_high, 4.77, 4.17, 4.68, 96.8, 75.4, 57.5, 62.9, 0.54, 0.72, 0.58, 0.520, 4.96, 0.073, 5.6e-06, 87, 1.39, 284, 0.394, 0.3
   sf_1v62_hot_res_low, 7.55, 6.17, 7.28, 82.8, 64.5, 49.4, 60.2, 0.73, 1.02, 0.80, 0.363, 4.97, 0.076, 5.4e-06, 87, 1.33, 325, 0.581, 3.4
   sf_1v98_cold_res_high, 5.98, 5.56, 6.07, 66.6, 73.6, 57.1, 67.2, 0.32, 0.50, 0.33, 0.565, 0.29, 0.044, 2.0e-06, 50, 1.83, 224, 0.309, 0.8
   sf_1v98_cold_res_low, 9.92, 8.89, 10.11, 59.3, 61.6, 48.1, 67.2, 0.31, 0.50, 0.33, 0.398, 0.29, 0.041, 2.0e-06, 50, 1.82, 260, 0.448, 1.8
   sf_1v98_hot_res_high, 5.06, 4.45, 4.98, 95.1, 77.5, 57.8, 62.0, 0.58, 0.81, 0.62, 0.449, 5.30, 0.042, 7.6e-06, 50, 1.72, 282, 0.435, 0.7
   sf_1v98_hot_res_low, 7.65, 6.37, 7.35, 71.1, 67.7, 50.6, 58.3, 0.90, 1.32, 0.97, 0.303, 5.33, 0.035, 6.9e-06, 50, 1.65, 318, 0.640, 4.0
   fs_1v62_cold_res_high, 5.45, 4.76, 5.53, 68.9, 73.8, 56.9, 66.7, 0.32, 0.50, 0.35, 0.579, 0.58, 0.070, 1.6e-06, 86, 1.46, 226, 0.323, 0.4
   fs_1v62_cold_res_low, 9.17, 7.66, 9.31, 75.6, 61.3, 47.5, 66.7, 0.33, 0.51, 0.37, 0.406, 0.58, 0.052, 1.6e-06, 86, 1.44, 267, 0.486, 2.6
   fs_1v62_hot_res_high, 4.46, 3.13, 4.71, 88.5, 76.3, 58.0, 63.3, 0.42, 0.77, 0.58, 0.548, 1.76, 0.058, 2.8e-06, 72, 1.34, 284, 0.466, 1.2
   fs_1v62_hot_res_low, 7.16, 4.75, 7.45, 79.5, 64.9, 49.3, 60.7, 0.54, 0.96, 0.76, 0.373, 1.48, 0.053, 2.7e-06, 72, 1.28, 327, 0.701, 2.5
   fs_1v98_cold_res_high, 6.36, 5.71, 6.43, 61.7, 73.4, 56.0, 67.6, 0.30, 0.49, 0.32, 0.480, 0.56, 0.036, 2.0e-06, 38, 1.82, 229, 0.366, 0.8
   fs_1v98_cold_res_low, 10.73, 9.22, 10.86, 67.4, 61.3, 46.4, 67.6, 0.31, 0.50, 0.33, 0.330, 0.56, 0.033, 2.0e-06, 38, 1.81, 266, 0.547, 2.9
   fs_1v98_hot_res_high, 5.16, 4.04, 5.29, 85.8, 77.4, 57.2, 63.5, 0.49, 0.73, 0.58, 0.442, 0.87, 0.028, 3.5e-06, 43, 1.71, 284, 0.509, 0.2
   fs_1v98_hot_res_low, 8.05, 5.91, 8.13, 76.3, 67.2, 49.2, 60.0, 0.70, 1.05, 0.82, 0.293, 0.88, 0.025, 3.3e-06, 43, 1.64, 326, 0.763, 4.0

Every locked row and the project rows hold_droop, kick, ron_max,
model_gain_error_g8, model_bw_g8_tight, offset_sigma_max and bw_g8_high_out
hold at every crossing. The tightest are bw_g8 at fs, 1.62 V, 85 C with high
resistance (4.46 MHz against 4 MHz), pm_g1 at ss, 1.62 V, -40 C with low
resistance (59.3 deg against 55 deg), ron_max at ss and -40 C (261 Ohm
against 300 Ohm), and the worst of the 30 mismatch samples at sf, 1.98 V,
85 C with low resistance (1.32 % against 1.5 %). noise_g8 stays at or below
339 uVrms at every crossing (ss, 1.62 V, 85 C with low resistance), against
the 350 uVrms of the project row noise_g8_max.

Three project rows miss at some crossings, and the run lists them:

.. list-table::
   :header-rows: 1

   * - Row
     - Crossings that miss
     - Why it stands
   * - pm_min (55 deg)
     - the eleven with low resistance, from 46.4 deg at fs, 1.98 V, -40 C
       to 50.6 deg at ff, 1.62 V, 85 C; all at gain 2
     - the lag of the ladder's gain-2 tap at the crossover; the row misses
       at the five corners too and stands in ``signoff/pending``
       (datasheet, Electrical characteristics)
   * - active_current_max (0.5 mA)
     - eight, from 0.509 mA at fs, 1.98 V, 85 C, res high to 0.763 mA at
       fs, 1.98 V, 85 C, res low
     - the row is the core's budget at tt, as the specification states
       active current; at the fast, hot and low-resistance crossings the
       constant-gm bias raises every current
   * - bw_g8_low_out (4 MHz)
     - one, 3.13 MHz at fs, 1.62 V, 85 C, res high, with out at 0.15 V
       (4.04 MHz at the same crossing at 1.98 V)
     - with the input at 18.75 mV the fast PMOS pair has little drain
       voltage there, and stage 1 gains about 10 where it gains 27 at
       ss_hot; the window for x that *Loop gain short of 66 dB at the fast,
       hot corners* describes sets it, and Cc alone cannot cover it
       (*Gain-8 bandwidth lost at the bottom of the output range*)

offset_sigma_max missed at fifteen crossings on the previous revision (2.005
to 2.105 mV) and holds at all of them here (1.53 to 1.86 mV). The matching
did not change: the kit's cap_mim_m3_1 draws a mismatch value for each
instance, so the added C3 shifts the fixed-seed draw of every device after
it. The 30 sample decks of gain_g8 at tt from ``make check``, run again by
hand in ngspice with C3's line taken out of the extracted netlist (it
carries no DC current), give a sigma of 2.01 mV against 1.66 mV with it. A 30-sample sigma moves by that much from
one draw to the next; the 200-sample runs below are the better measure.

DC loop gain, which has no row, reaches 66 dB at the cold crossings and falls
to 58.3 dB at ff, 1.62 V, 85 C and at sf, 1.98 V, 85 C with low resistance.
The target stands in ``signoff/pending`` (*Loop gain short of 66 dB at the
fast, hot corners*). Against the previous core, bw_g8 at fs, 1.62 V, 85 C
with high resistance fell from 4.41 to 4.11 MHz, because Cc grew with the
input pair; with Cc sized for the bottom of the output range it reads
4.46 MHz. pm_g1 at ss, 1.62 V, -40 C with low resistance first fell to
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

On this revision (2026-12-26, ``make mismatch``), with pga_core and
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
     - 0.74
     - 138
     - 1.54
   * - fs, 1.62 V, 85 C, res and cap low
     - 0.54
     - 0.98
     - 138
     - 1.68
   * - fs, 1.62 V, 85 C, res and cap high
     - 0.42
     - 0.86
     - 138
     - 1.63

With the draw of the previous revision, which had no C3, the same run gave
1.77, 1.88 and 1.85 mV and worst errors of 0.76, 1.01 and 0.86 %. The
previous core gave 1.06 % and 2.92 mV at tt and 1.28 % and 3.02 mV at fs
with high resistance (``make mismatch`` on revision efdbd19). The offset sigma meets the 2.0 mV
target over 200 samples at tt, and the larger input pair gives most of the
improvement (*Offset sigma held by the input pair's area*).
