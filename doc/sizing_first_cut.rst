First cut of the op-amp: the I7 = 2 I5 failing case
===================================================

The op-amp is sized by the two-stage Miller procedure, applied to gm/ID tables
of the SKY130 1.8 V devices. The tables come from ngspice DC sweeps at the
process and temperature points of the five corners and of the skewed
crossings (fs and sf at -40 C and 85 C), and the sizing script holds the tt
sizes fixed while it moves the bias, the resistors and the MIM capacitor to
each corner. You rebuild both, and run the tests of the script, with::

   python3 -m baogainstage.tables --out build/tables
   python3 -m baogainstage.sizing --tables build/tables --verbose
   python3 -m pytest -q tests/test_sizing.py

Without ``--verbose`` the script prints only its summary, which is what
``make sizing`` shows in CI: the key sizes, the input pair's drain margins,
the tap pole at every corner and crossing, one verdict line for each check
and the bench that decides each miss. The figures below were printed by the
full run (ngspice-45, sky130A, M3/M4 and M6 at L = 1 um in the first cut).
They are a hand calculation on the tables, not a circuit simulation.

The procedure's own cut
-----------------------

With gm6 = 10 gm1 and I7 = 2 I5, M6 must run at 25 S/A, which is 2.5 times the
input pair's 10 S/A. The tables put the peak gm/ID of nfet_01v8_lvt at 85 C
at 24.0 S/A for L = 0.5 um and 25.3 S/A for L = 1 um, so 25 S/A lies in deep
weak inversion at best. At L = 1 um M6 needs 48 nA/um, which makes it
11054 um wide with 2.8 pF of Cgd6. Because gm1 is sized on Cc + Cgd6 + wiring,
that capacitance raises gm1 from 356 uS to 1324 uS, and the larger gm1 widens
M6 again. C1 ends near 47 pF and p2 falls below the unity-gain frequency at
every corner, against the 2.2 GBW that the plan needs. I7 = 2 I5 also fails
I7 >= I5 (1 + CL/Cc), so stage 2 would limit the rising slew. The script keeps
this cut as a recorded failing case and prints it first.

The departure
-------------

The design uses I7 = 4 I5 instead. M6 then runs near 12.5 S/A at tt, is
105 um wide with 27.5 fF of Cgd6, and C1 is 573 fF. The condition
I7 >= I5 (1 + CL/Cc) holds with 292 uA against 219 uA.

.. list-table:: M6 and p2/GBW at each corner, both cuts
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

The same run shows that the departure meets p2/GBW and the gain-8 bandwidth
estimate (GBW/8 is at least 5.29 MHz, at ss_hot) but not the following checks.
They are open items of the first cut and are listed here so that none of them
is read as met.

.. list-table::
   :header-rows: 1

   * - Check
     - Wanted
     - First cut from the tables
   * - Open-loop gain with the ladder load
     - at least 64 dB
     - 57 to 60 dB, because the pair at L = 0.5 um has gm/gds near 20
   * - VSD of the pair at 18.75 mV input
     - at least VSD,sat + 50 mV
     - short by 229 mV at tt and 428 mV at ff_hot without a level shift
   * - VDS,sat of M6 at out = 0.15 V
     - at most 0.12 V
     - 0.135 V at tt, 0.153 V at ss_hot, 0.185 V at ff_hot
   * - Tap pole at gain 2, ff_cold
     - at least 150 MHz and 4 times the 36.9 MHz crossover
     - 123 MHz with R_unit = 6 kOhm and 131 fF at fb

The design as built
-------------------

The netlists in circuits/ answer these items with other sizes. The pair is
32/1 um with its n-well on vdd, M3/M4 are 48/2 um, M5 is 80/1 um, M6 is
384/0.75 um, M7 is 320/1 um and their pfet_01v8 reference is 10/1 um. The
ladder has 16 equal res_high_po units, each of two 5.73 x 23 um halves in
series. R_B (57 um), Rz (9 um) and the two level-shift resistors (31 um and
26 um) are res_high_po 1.41 um wide, a width that the layout generator
draws. Cc is 22.4 x 22.4 um of cap_mim_m3_1 on xg,
and C6 (20 x 20 um) bypasses the x-side shift resistor. The script evaluates
these sizes, which are the defaults of its ``--built-*`` options, on the same
tables. For the pair the tables run also sweeps pfet_01v8_lvt at L = 1 um with
VSB from 0 to 1.5 V, and the script solves VSB = VDD - Vin - VSG(VSB) at each
input. The same run measures the res_high_po resistances at tt (R_B
13.41 kOhm, Rz 2.35 kOhm, R3 7.42 kOhm, R6 6.27 kOhm, ladder unit
2.75 kOhm). Each ladder half carries its own contact head, so a unit is
counted as two measured 5.73 x 23 um devices. GBW is gm1/(2 pi Cc) with gm1
at an input of 0.1 V, and A0 counts the gds of the level-shift source and
sink at x.

.. list-table:: As built at each corner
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
     - 63.8
     - 181
   * - ss_cold
     - 347
     - 4.71
     - 94.9
     - 1468
     - 48.3
     - 2.66
     - 64.7
     - 190
   * - ss_hot
     - 314
     - 4.71
     - 94.9
     - 1420
     - 43.8
     - 3.00
     - 62.9
     - 154
   * - ff_cold
     - 487
     - 7.17
     - 101.9
     - 1515
     - 86.3
     - 2.03
     - 64.4
     - 224
   * - ff_hot
     - 433
     - 7.12
     - 102.1
     - 1475
     - 76.8
     - 2.31
     - 59.6
     - 185

The x-side sink runs close to its own VDS,sat at ff_hot (x at 0.35 V against
0.25 V), and its gds is then close to that of M2, so A0 falls to 59.6 dB
there. The gain_g8 bench decides this budget at every corner.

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

.. list-table:: Margins of M2 and M1 over VSD,sat + 50 mV at 18.75 mV input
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
--corner fs_1v62_hot_res_low,fs_1v62_hot_res_high --samples 0``, they read
0.86 % and 0.88 % (function), 0.57 % and 0.67 % (gain_g8) and 1.27 Vpp and
1.31 Vpp (swing_g8), all within their rows.

At the top of the input range (0.5 V) the pair and M5 fit below VDD with
138 mV to spare at ss_cold. At the crossing of ss, 1.62 V and -40 C with low
resistance, I_B rises to 9.20 uA and 90 mV is left. M5 runs at 1 uA/um at
tt, so its VSD,sat is 0.116 V at ss_cold and 0.138 V at the crossing, inside
the 0.15 V that the budget gives it there. An earlier cut ran M5 at 2.4 uA/um
and missed this budget (0.175 V at ss_cold).

The gain-2 tap sits 8 units above ref, so its Thevenin resistance is
8 units parallel 8 units, or 4 units (11.0 kOhm at tt). The tap pole takes
the capacitance at fb as half the Cgg of one pair device, because its source
follows its gate in the closed loop, plus 20 fF for the sense gates and
wiring. The 20 fF is an estimate, not a table figure. At ff_cold the pole is
224 MHz, 5.2 times the 43.1 MHz gain-2 crossover, against at least 150 MHz
and 4 times. The lowest pole of all corners and crossings is 145 MHz at
fs_1v62_hot_res_high, where the crossover is 22.5 MHz (6.4 times).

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
     - as-built budgets that a bench decides (p2/GBW and the tap pole by
       loop_g1, the bw_g8 estimate by ac_g8, A0 by gain_g8, the output
       stage's saturation voltages by function, and the pair's two drain
       margins by function, gain_g8 and swing_g8, at the crossings through
       ``make crossings``)
     - none
   * - FAIL as built
     - as-built headroom checks that no bench covers (the top of the range,
       and M5 VSD,sat at ss_cold and at the low-resistance crossing)
     - exit 2

In the run above the checks missed in the hand calculation are p2/GBW at
ff_cold (2.03 against 2.2, decided by loop_g1), A0 at tt, ss_hot and ff_hot
(63.8, 62.9 and 59.6 dB, decided by gain_g8), M7's VSD,sat at ff_hot
(0.205 V against 0.2 V, decided by function) and both drain margins at
fs_1v62_hot_res_high and fs_1v62_hot_res_low (decided by the crossing
benches above). No as-built check misses outside these, so the script exits
with 0.
