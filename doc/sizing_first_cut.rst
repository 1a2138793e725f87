First cut of the op-amp: the I7 = 2 I5 failing case
===================================================

The op-amp is sized by the two-stage Miller procedure, applied to gm/ID tables
of the SKY130 1.8 V devices. The tables come from ngspice DC sweeps at the
process and temperature points of the five corners and of the skewed
crossings (fs and sf at -40 C and 85 C), and the sizing script holds the tt
sizes fixed while it moves the bias, the resistors and the MIM capacitor to
each corner. You rebuild both, and run the tests of the script, with::

   make setup
   make tables
   make sizing
   build/venv/bin/python -m baogainstage.sizing --tables build/tables --verbose
   build/venv/bin/python -m pytest -v tests/test_sizing.py

Without ``--verbose`` the script prints only its summary, which is what
``make sizing`` shows in CI: the key sizes, one verdict line for each check
with the bench that decides each miss, the input pair's drain margins and the
gain-2 tap pole at every corner and crossing. ``--verbose`` adds every figure
of both first cuts and of the design as built.

Every figure in this guide comes from two runs on 2026-12-25, on tables built
by ``make tables`` with ngspice-45 and the sky130A kit. The summary run is
``make sizing``, and the verbose run is the ``--verbose`` command above on the
same tables. Each table below names the run that printed it. The figures are
a hand calculation on the tables, not a circuit simulation, except where a
bench run is named.

The procedure's own cut
-----------------------

With gm6 = 10 gm1 and I7 = 2 I5, M6 must run at 25 S/A, which is 2.5 times the
input pair's 10 S/A. The verbose run puts the peak gm/ID of nfet_01v8_lvt at
L = 1 um, ss and 85 C at 25.3 S/A, so 25 S/A lies in deep weak inversion at best.
M6 then needs about 48 nA/um, which makes it about 11,050 um wide with 2.8 pF
of Cgd6. Because gm1 is sized on Cc + Cgd6 + wiring, that capacitance raises
gm1 from 356 uS to 1324 uS, and the larger gm1 widens M6 again. C1 ends near
47 pF and p2 falls below the unity-gain frequency at every corner, against
the 2.2 GBW that the plan needs. I7 = 2 I5 also fails I7 >= I5 (1 + CL/Cc)
(530 uA against 795 uA), so stage 2 would limit the rising slew. The script
keeps this cut as a recorded failing case and prints it first.

The departure
-------------

The design uses I7 = 4 I5 instead. M6 then runs near 12.5 S/A at tt, is
105 um wide with 27 fF of Cgd6, and C1 is 573 fF. The condition
I7 >= I5 (1 + CL/Cc) holds with 292 uA against 219 uA.

.. list-table:: M6 and p2/GBW at each corner, both cuts (verbose run)
   :header-rows: 1

   * - Corner
     - Peak gm/ID, L = 1 um (S/A)
     - I7 = 2 I5: M6 gm/ID (S/A)
     - I7 = 2 I5: p2/GBW
     - I7 = 4 I5: M6 gm/ID (S/A)
     - I7 = 4 I5: p2/GBW
     - I7 = 4 I5: GBW (MHz)
   * - tt
     - 30.2
     - 25.0
     - 0.51
     - 12.5
     - 2.82
     - 55.0
   * - ss_cold
     - 38.9
     - 30.8
     - 0.45
     - 16.7
     - 3.08
     - 47.0
   * - ss_hot
     - 25.3
     - 21.7
     - 0.48
     - 11.6
     - 3.18
     - 42.3
   * - ff_cold
     - 38.9
     - 29.7
     - 0.51
     - 14.5
     - 2.47
     - 73.7
   * - ff_hot
     - 25.2
     - 21.3
     - 0.57
     - 9.6
     - 2.50
     - 67.0

Checks the departure still misses
---------------------------------

The same runs show that the departure meets p2/GBW and the gain-8 bandwidth
estimate (GBW/8 is at least 5.29 MHz, at ss_hot) but not the following checks.
They are open items of the first cut and are listed here so that none of them
is read as met.

.. list-table:: Checks the departure misses (summary and verbose runs)
   :header-rows: 1

   * - Check
     - Wanted
     - First cut from the tables
   * - Open-loop gain with the ladder load
     - at least 64 dB
     - 56.6 to 59.5 dB, because the pair at L = 0.5 um gives little gain
   * - VSD of the pair at 18.75 mV input
     - at least VSD,sat + 50 mV
     - short by 229 mV at tt and 428 mV at ff_hot without a level shift
   * - VDS,sat of M6 at out = 0.15 V
     - at most 0.12 V
     - 0.135 V at tt, 0.153 V at ss_hot, 0.185 V at ff_hot
   * - Tap pole at gain 2
     - at least 150 MHz at ff_cold, and 4 times the gain-2 crossover
     - 123 MHz at ff_cold, 3.3 times its 36.9 MHz crossover, with
       R_unit = 6 kOhm and 131 fF at fb; 3.6 times at tt and 3.1 times at
       ff_hot

The design as built
-------------------

The netlists in circuits/ answer these items with other sizes. The pair is
32/1 um with its n-well on vdd, M3/M4 are 48/2 um, M5 is 80/1 um, M6 is
384/0.75 um, M7 is 320/1 um and their pfet_01v8 reference is 10/1 um. R_B
(57 um), Rz (9 um) and the two level-shift resistors (31 um and 26 um) are
res_high_po 1.41 um wide, a width that the layout generator draws. Cc is
22.4 x 22.4 um of cap_mim_m3_1 on xg, and C6 (20 x 20 um) bypasses the x-side
shift resistor. The script evaluates these sizes, which are the defaults of
its ``--built-*`` options, on the same tables. For the pair the tables run
also sweeps pfet_01v8_lvt at L = 1 um with VSB from 0 to 1.5 V, and the script
solves VSB = VDD - Vin - VSG(VSB) at each input. GBW is gm1/(2 pi Cc) with gm1
at an input of 0.1 V, and A0 counts the gds of the level-shift source and
sink at x.

The script takes the ladder as drawn: 16 equal res_high_po units, each of two
5.73 x 13.2 um halves in series. Each half carries its own contact head, so a
unit is counted as two devices and not as one device of twice the length.
A test compares these sizes with circuits/pga_ladder.spice.

The tables measure res_high_po at tt, 27 C, at 5 and 60 um for the 1.41 um
width and at 5 and 50 um for the 5.73 um width. The script interpolates every
other length linearly between the two of its width, so the 13.2 um ladder
half is interpolated, not measured. At tt the summary run gives R_B
13.41 kOhm, Rz 2.35 kOhm, R3 7.42 kOhm, R6 6.27 kOhm and a ladder unit of
1.64 kOhm.

.. list-table:: As built at each corner (verbose run)
   :header-rows: 1

   * - Corner
     - gm1 (uS)
     - gm6 (mS)
     - Cgd6 (fF)
     - C1 (fF)
     - GBW (MHz)
     - p2/GBW
     - A0 (dB)
     - Tap pole (MHz)
   * - tt
     - 384
     - 5.81
     - 98.3
     - 1456
     - 60.0
     - 2.55
     - 62.5
     - 304
   * - ss_cold
     - 347
     - 4.71
     - 94.9
     - 1468
     - 48.3
     - 2.66
     - 63.3
     - 318
   * - ss_hot
     - 314
     - 4.71
     - 94.9
     - 1420
     - 43.8
     - 3.00
     - 61.6
     - 259
   * - ff_cold
     - 487
     - 7.17
     - 101.9
     - 1515
     - 86.3
     - 2.03
     - 63.1
     - 376
   * - ff_hot
     - 433
     - 7.12
     - 102.1
     - 1475
     - 76.8
     - 2.31
     - 58.4
     - 311

A0 misses 64 dB at all five corners. The 16 units load vo with 26.3 kOhm at
tt, and the x-side sink runs close to its own VDS,sat at ff_hot (x at 0.34 V
against 0.25 V), where its gds is close to that of M2, so A0 falls to
58.4 dB there. The gain_g8 bench decides this budget at every corner.

Both drains of the input pair sit one level shift below the gates that they
feed. A PMOS source of 2 I_B (18.8 uA at tt) feeds mg and xg, flows down R3
and R6 to d1 and x, and is returned there by an NMOS sink mirrored from ng.
With the input at 18.75 mV (out = 0.15 V at gain 8) the script therefore
takes VSD2 = Vin + VSG2 - (VGS6 - I_ls R6) and VSD1 = Vin + VSG1 -
(VGS3 - I_ls R3), and checks each against the pair's VSD,sat plus 50 mV. VGS6
is taken at M6's current with its drain at 0.2 V, the lowest drain voltage of
the tables. VGS3 is taken at M3's own drain d1, and R3 and R6 at the corner's
resistance and temperature. The margins are evaluated at the five corners, at
ss_cold_low_r and at every crossing of benches/crossings.toml. If the tables
lack the process point of a crossing, the script stops with exit status 1.

.. list-table:: Margins of M2 and M1 over VSD,sat + 50 mV at 18.75 mV input (corners from the summary run, crossings from the verbose run)
   :header-rows: 1

   * - Corner
     - I_B (uA)
     - VSD,sat (V)
     - M2 at x (mV)
     - M1 at d1 (mV)
   * - tt
     - 9.39
     - 0.192
     - +218
     - +222
   * - ss_cold
     - 6.18
     - 0.127
     - +301
     - +313
   * - ss_hot
     - 8.38
     - 0.206
     - +196
     - +199
   * - ff_cold
     - 10.16
     - 0.166
     - +240
     - +246
   * - ff_hot
     - 13.83
     - 0.273
     - +137
     - +132
   * - ss_cold_low_r
     - 9.20
     - 0.152
     - +297
     - +307
   * - ff_hot_low_vdd
     - 13.83
     - 0.281
     - +86
     - +81
   * - fs_1v62_cold_res_high
     - 7.06
     - 0.154
     - +85
     - +99
   * - fs_1v62_cold_res_low
     - 10.79
     - 0.187
     - +82
     - +94
   * - fs_1v62_hot_res_high
     - 9.43
     - 0.243
     - -19
     - -14
   * - fs_1v62_hot_res_low
     - 14.55
     - 0.301
     - -21
     - -20
   * - fs_1v98_hot_res_high
     - 9.43
     - 0.237
     - +31
     - +36
   * - fs_1v98_hot_res_low
     - 14.55
     - 0.292
     - +29
     - +30

Every other crossing leaves at least 131 mV. At fs, 1.62 V and 85 C the pair
is saturated but misses the 50 mV guard by up to 21 mV, because the fast PMOS
lowers VSG2 to 0.65 to 0.71 V while the bias current raises VSD,sat. The
function, gain_g8 and swing_g8 benches at that crossing decide the margin.
Run with ``signoff sim benches/crossings.toml function gain_g8 swing_g8
--corner fs_1v62_hot_res_low,fs_1v62_hot_res_high --samples 0`` and recorded
with commit 75de689 (2026-12-25), they read 0.86 % and 0.88 % (function),
0.57 % and 0.67 % (gain_g8) and 1.27 Vpp and 1.31 Vpp (swing_g8), all within
their rows. These bench runs were not repeated for this revision. The
circuits and the layout have changed since that commit, and neither holds the
16-unit ladder.

At the top of the input range (0.5 V) the pair and M5 fit below VDD with
138 mV to spare at ss_cold. At the crossing of ss, 1.62 V and -40 C with low
resistance, I_B rises to 9.20 uA and 90 mV is left. M5 runs at 0.94 uA/um at
tt, so its VSD,sat is 0.116 V at ss_cold and 0.138 V at the crossing, inside
the 0.15 V that the budget gives it there (verbose run).

The gain-2 tap sits 8 units above ref, so its Thevenin resistance is
8 units parallel 8 units, or 4 units. The tap pole takes the capacitance at fb
as half the Cgg of one pair device, because its source follows its gate in
the closed loop, plus 20 fF for the sense gates and wiring. The 20 fF is an
estimate, not a table figure. The pole must be at least 150 MHz at ff_cold
and at least 4 times the gain-2 crossover at every corner and crossing. A
miss of either is reported as FAIL and sets exit status 2.

.. list-table:: Gain-2 tap pole at each corner (summary run)
   :header-rows: 1

   * - Corner
     - Unit (kOhm)
     - R_tap (kOhm)
     - C_fb (fF)
     - Tap pole (MHz)
     - Gain-2 crossover (MHz)
     - Ratio
   * - tt
     - 1.64
     - 6.56
     - 80
     - 304
     - 30.0
     - 10.1
   * - ss_cold
     - 1.81
     - 7.26
     - 69
     - 318
     - 24.1
     - 13.2
   * - ss_hot
     - 1.93
     - 7.72
     - 80
     - 259
     - 21.9
     - 11.8
   * - ff_cold
     - 1.36
     - 5.43
     - 78
     - 376
     - 43.1
     - 8.7
   * - ff_hot
     - 1.45
     - 5.78
     - 89
     - 311
     - 38.4
     - 8.1

At ff_cold the pole is 376 MHz, 8.7 times the 43.1 MHz crossover. Over all
corners and crossings the lowest pole is 242 MHz (fs_1v62_hot_res_high) and
the lowest ratio is 7.8 (fs_1v98_hot_res_low), so both checks pass.

The isolation gate (nfet_01v8_lvt 60/0.15 um and pfet_01v8_lvt 170/0.42 um)
is listed but not evaluated, because the tables hold no triode sweep. The
isolation and wakeup benches decide it.

Exit status
-----------

The script exits with 1 when the tables or the crossings file are missing,
incomplete or garbled. Its summary prints every missed check under one of
three headings.

.. list-table::
   :header-rows: 1

   * - Heading
     - Checks
     - Effect on the exit status
   * - missed in the first cut
     - both procedure cuts, kept as recorded cases
     - none
   * - missed in the hand calculation
     - as-built budgets that a bench decides (p2/GBW by loop_g1, the bw_g8
       estimate by ac_g8, A0 by gain_g8, the output stage's saturation
       voltages by function, and the pair's two drain margins by function,
       gain_g8 and swing_g8, at the crossings through ``make crossings``)
     - none
   * - FAIL as built
     - the tap pole, and the as-built headroom checks that no bench covers
       (the top of the range, and M5 VSD,sat at ss_cold and at the
       low-resistance crossing)
     - exit 2

In the summary run 106 of the 117 as-built checks pass. The checks missed in
the hand calculation are p2/GBW at ff_cold (2.03 against 2.2, decided by
loop_g1), A0 at all five corners (58.4 to 63.3 dB, decided by gain_g8), M7's
VSD,sat at ff_hot (0.205 V against 0.2 V, decided by function) and both
drain margins at fs_1v62_hot_res_high and fs_1v62_hot_res_low (decided by the
crossing benches above). No as-built check misses outside these, so the
script exits with 0.
