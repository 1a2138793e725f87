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
``make sizing`` shows in CI: the key sizes, the currents and node levels at
tt, one verdict line for each check with the bench that decides each miss,
the drain margins of the input pair and of M4, the conductance budgets at x
and vo, and the gain-2 tap pole at every corner and crossing. ``--verbose``
adds every figure of both first cuts and of the design as built.

Every figure in this guide comes from two runs of 2026-12-26 on this
revision, on tables built by ``make tables`` with ngspice-45 and the sky130A
kit. The summary run is ``make sizing``, which rebuilt the tables before it
ran the script, and the verbose run is
``build/venv/bin/python -m baogainstage.sizing --tables build/tables --verbose``
on the same tables. Each table below names the run that printed it. The
figures are a hand calculation on the tables, not a circuit simulation,
except where a bench run is named.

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

The departure uses I7 = 4 I5 instead. M6 then runs near 12.5 S/A at tt, is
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

The netlists in circuits/ answer these items with other sizes. The input
pair M1/M2 is pfet_01v8_lvt 72/1.5 um, sized for 60 uA a device, with its
n-well on vdd, and its tail M5 is pfet_01v8 120/1 um, twelve times the
10/1 um reference. The mirror M3/M4 is nfet_01v8_lvt 56/2 um, and each device
stands on its own 750 Ohm res_high_po (Rs, 2.85 x 5.3 um) to vss. M6 is
nfet_01v8_lvt 384/0.75 um and M7 is pfet_01v8 320/1 um. Each level shift is a
pfet_01v8 52/2 um source on pb that feeds a res_high_po 1.41 um wide, 60 um
long from mg to d1 (R3) and 30 um long from xg to x (R6). R_B (57 um) and Rz
(6 um) are res_high_po of the same width, a width that the layout generator
draws. Cc is 28 x 28 um of cap_mim_m3_1 on xg, C6 (20 x 20 um) bypasses
the x-side shift resistor, and C3 (12 x 12 um) bypasses R3.

The script evaluates these sizes, which are the defaults of its ``--built-*``
options, on the same tables, and its tests compare them with the netlists.
For the pair the tables run also sweeps pfet_01v8_lvt at L = 1.5 um with VSB
from 0 to 1.5 V, and the script solves VSB = VDD - Vin - VSG(VSB) at each
input. GBW is gm1/(2 pi Cc) with gm1 at an input of 0.1 V.

The script takes the ladder as drawn: 16 equal res_high_po units, each of two
5.73 x 13.2 um halves in series. Each half carries its own contact head, so a
unit is counted as two devices and not as one device of twice the length.
A test compares these sizes with circuits/pga_ladder.spice.

The tables measure res_high_po at tt, 27 C, at 5 and 60 um for the 1.41 um
width, at 5 and 10 um for the 2.85 um width and at 5 and 50 um for the
5.73 um width. The script interpolates every other length linearly between
the two of its width, so every resistor but R3 is interpolated, not
measured. At tt the summary run gives R_B 13.41 kOhm, Rz 1.66 kOhm, R3
14.10 kOhm, R6 7.19 kOhm, Rs 747 Ohm and a ladder unit of 1.64 kOhm, with Cc
at 1.585 pF, C6 at 0.812 pF and C3 at 0.295 pF. The bias core runs at I_B = 9.39 uA there,
which gives I5 = 113 uA and I7 = 301 uA. I7 is therefore 8/3 of I5 as built,
not the 4 I5 of the departure.

.. list-table:: As built at each corner (verbose run)
   :header-rows: 1

   * - Corner
     - gm1 (uS)
     - gm6 (mS)
     - Cgd6 (fF)
     - C1 (fF)
     - Cc (pF)
     - GBW (MHz)
     - p2/GBW
     - bw_g8 estimate (MHz)
   * - tt
     - 576
     - 5.81
     - 98.3
     - 1466
     - 1.585
     - 57.9
     - 3.06
     - 6.69
   * - ss_cold
     - 526
     - 4.71
     - 94.9
     - 1472
     - 1.779
     - 47.0
     - 3.15
     - 5.49
   * - ss_hot
     - 475
     - 4.71
     - 94.9
     - 1433
     - 1.779
     - 42.5
     - 3.54
     - 4.96
   * - ff_cold
     - 733
     - 7.17
     - 101.9
     - 1521
     - 1.401
     - 83.3
     - 2.47
     - 9.52
   * - ff_hot
     - 650
     - 7.12
     - 102.1
     - 1539
     - 1.401
     - 73.8
     - 2.74
     - 8.43

Both p2/GBW and the gain-8 bandwidth estimate hold at the five corners. The
ratio is least at ff_cold (2.47 against 2.2), and the estimate is least at
ss_hot (4.96 MHz against 4.6 MHz). Cc grew with gm1 to hold GBW near the
first cut's 55 MHz at tt, and was then cut to 28 um for the bottom of the
output range: the estimate takes M6 saturated, and at out = 0.15 V its
gate-drain capacitance adds to Cc (*Gain-8 bandwidth lost at the bottom of
the output range*). Rz is 1.66 kOhm at tt, more than twice the 749 Ohm that
would put the zero on p2, so the zero lies in the left half-plane at 0.38
times p2 (0.34 to 0.45 over the five corners). Rz was set on the circuit by
the loop_g1 phase margin at ff_cold.

The isolation gate (nfet_01v8_lvt 60/0.15 um and pfet_01v8_lvt 170/0.42 um)
is listed but not evaluated, because the tables hold no triode sweep. The
isolation and wakeup benches decide it.

Level shifts and drain margins
------------------------------

Both drains of the input pair sit one level shift below the gates that they
feed. One shift source drives its current I_ls into mg and down R3 to d1, and
the other drives it into xg and down R6 to x. There are no sinks. Both
currents return to vss through the mirror, one through M3 and one through M4,
so the mirror stays balanced and each of its devices carries
I3 = I5/2 + I_ls. The netlists size each shift for about 18 uA. The script
copies the reference's VSG, taken at its own drain, onto the 52/2 um source
at a drain voltage of 0.9 V, which gives I_ls = 19.6 uA at tt, with 0.276 V
across R3 and 0.141 V across R6, and I3 = 75.9 uA with 0.057 V across Rs
(summary run).

With the input at 18.75 mV (out = 0.15 V at gain 8) the script places x at
VGS6 - I_ls R6 and d1 at VGS3 + I3 Rs - I_ls R3. It takes
VSD2 = Vin + VSG2 - x and VSD1 = Vin + VSG1 - d1, and checks each against the
pair's VSD,sat plus 50 mV. VGS6 is taken at M6's current with its drain at 0.2 V, the lowest
drain voltage of the tables. VGS3 is taken at M3's own drain and at VSB = 0,
although its source sits I3 Rs above vss, so it reads about 10 mV low. M4 is
checked with out at 1.35 V, where x is lowest, and VDS4 = x - I3 Rs must
exceed M4's VDS,sat by 50 mV. The tables stop at a drain voltage of 0.9 V, so
M6 is taken there for this point and x reads a few mV high. R3, R6 and Rs
are taken at the corner's resistance and temperature. The margins are
evaluated at the five corners, at ss_cold_low_r and at every crossing of
benches/crossings.toml. If the tables lack the process point of a crossing,
the script stops with exit status 1.

.. list-table:: Drain margins over VDS,sat + 50 mV at the corners (summary run)
   :header-rows: 1

   * - Corner
     - I_B (uA)
     - VSD,sat (V)
     - x at 0.15 V out (V)
     - M2 at x (mV)
     - d1 (V)
     - M1 at d1 (mV)
     - x at 1.35 V out (V)
     - VDS,sat4 (V)
     - M4 (mV)
   * - tt
     - 9.39
     - 0.195
     - 0.388
     - +242
     - 0.368
     - +261
     - 0.379
     - 0.128
     - +144
   * - ss_cold
     - 6.18
     - 0.128
     - 0.475
     - +316
     - 0.454
     - +337
     - 0.466
     - 0.084
     - +290
   * - ss_hot
     - 8.38
     - 0.210
     - 0.361
     - +221
     - 0.340
     - +243
     - 0.352
     - 0.145
     - +97
   * - ff_cold
     - 10.16
     - 0.168
     - 0.428
     - +260
     - 0.410
     - +278
     - 0.419
     - 0.102
     - +217
   * - ff_hot
     - 13.83
     - 0.279
     - 0.309
     - +174
     - 0.294
     - +189
     - 0.300
     - 0.179
     - -3
   * - ss_cold_low_r
     - 9.20
     - 0.152
     - 0.477
     - +316
     - 0.455
     - +338
     - 0.468
     - 0.099
     - +273

Both pair margins pass at every corner and crossing. Over the 21 crossings
the least are +7 mV for M2 and +31 mV for M1, both at fs_1v62_hot_res_high,
where the fast PMOS lowers VSG2 to 0.654 V while the bias current raises
VSD,sat to 0.250 V. The table below lists every crossing that leaves less
than 100 mV on one of the three margins. The verbose run prints them to four
significant digits, and every other crossing leaves at least 100 mV on all
three.

.. list-table:: Drain margins over VDS,sat + 50 mV at the crossings that leave less than 100 mV (verbose run)
   :header-rows: 1

   * - Crossing
     - M2 at x (mV)
     - M1 at d1 (mV)
     - M4 (mV)
   * - ff_hot_low_vdd
     - +120.8
     - +135.6
     - -2.942
   * - ss_hot_res_low
     - +224.4
     - +244.4
     - +59.33
   * - ff_hot_res_high
     - +168.8
     - +185.1
     - +41.25
   * - sf_1v62_hot_res_high
     - +326.1
     - +340.8
     - +45.03
   * - sf_1v62_hot_res_low
     - +328.5
     - +341.1
     - +9.616
   * - sf_1v98_hot_res_high
     - +382.1
     - +396.8
     - +45.03
   * - sf_1v98_hot_res_low
     - +384.7
     - +397.4
     - +9.616
   * - fs_1v62_cold_res_high
     - +97.21
     - +119.1
     - +290.2
   * - fs_1v62_hot_res_high
     - +6.962
     - +30.66
     - +88.47
   * - fs_1v62_hot_res_low
     - +14.32
     - +37.89
     - +39.66
   * - fs_1v98_hot_res_high
     - +59.38
     - +83.08
     - +88.47
   * - fs_1v98_hot_res_low
     - +67.1
     - +90.67
     - +39.66

M4 is tightest where the NMOS is fast and hot. At ff_hot and at
ff_hot_low_vdd, with out at 1.35 V, x is 0.300 V and VDS,sat4 is 0.179 V, and
after the drop across Rs M4 misses the 50 mV guard by 3 mV. The function bench at gain 8 up to
out = 1.35 V and swing_g8 decide it at the corners, and function, gain_g8 and
swing_g8 decide it at the crossings through ``make crossings``.

At the top of the input range (0.5 V) the pair and M5 fit below VDD with
133 mV to spare at ss_cold. At ss_cold_low_r, the crossing of ss, 1.62 V and
-40 C with low resistance, I_B rises to 9.20 uA and 84 mV is left. M5 runs at
0.94 uA/um at tt, so its VSD,sat is 0.116 V at ss_cold and 0.138 V at
ss_cold_low_r, inside the 0.15 V that the budget gives it there (verbose
run).

Loop gain budget
----------------

The script budgets the conductances at x and vo with out at 0.3 V at gain 8,
which puts 37.5 mV on the input. At x it adds the gds of M2, at the drain
voltage that x leaves it, the gds of M4 divided by 1 + gm4 Rs and the gds of
the x-side shift source. At vo it adds M6, M7 and the whole ladder. With
A1 = gm1/G_x and A2 = gm6/G_vo, A0 = A1 A2 must be at least 66 dB at every
corner and crossing. The first cut keeps its own 64 dB rule. The gm1 of the
budget is taken at 37.5 mV in, so it differs a little from the gm1 above.

.. list-table:: Conductance budget at x in uS, out = 0.3 V at gain 8 (summary run)
   :header-rows: 1

   * - Corner
     - M2
     - M4
     - gm4 Rs
     - M4 with Rs
     - Shift source
     - G_x
     - gm1
     - A1 (dB)
   * - tt
     - 7.21
     - 11.85
     - 0.70
     - 6.97
     - 0.28
     - 14.46
     - 581
     - 32.1
   * - ss_cold
     - 5.74
     - 7.80
     - 0.70
     - 4.58
     - 0.19
     - 10.51
     - 529
     - 34.0
   * - ss_hot
     - 6.42
     - 12.09
     - 0.68
     - 7.19
     - 0.25
     - 13.87
     - 477
     - 30.7
   * - ff_cold
     - 8.61
     - 12.16
     - 0.73
     - 7.01
     - 0.30
     - 15.92
     - 740
     - 33.4
   * - ff_hot
     - 10.57
     - 75.96
     - 0.65
     - 45.93
     - 0.42
     - 56.92
     - 654
     - 21.2

.. list-table:: Conductance budget at vo in uS, out = 0.3 V at gain 8 (summary run)
   :header-rows: 1

   * - Corner
     - M6
     - M7
     - Ladder
     - G_vo
     - gm6
     - A2 (dB)
     - A0 (dB)
   * - tt
     - 88.2
     - 9.6
     - 38.1
     - 136.0
     - 5848
     - 32.7
     - 64.7
   * - ss_cold
     - 71.2
     - 6.5
     - 34.4
     - 112.2
     - 4749
     - 32.5
     - 66.6
   * - ss_hot
     - 73.3
     - 8.5
     - 32.4
     - 114.2
     - 4725
     - 32.3
     - 63.1
   * - ff_cold
     - 108.1
     - 10.8
     - 46.0
     - 164.9
     - 7223
     - 32.8
     - 66.2
   * - ff_hot
     - 117.4
     - 14.4
     - 43.2
     - 175.0
     - 7128
     - 32.2
     - 53.4

Except at ff_hot, the pair and the degenerated M4 share G_x about evenly.
Over all corners and crossings gm4 Rs is 0.62 to 0.76, so the degeneration
divides M4's gds by 1.6 to 1.8, and the shift source adds less than 0.5 uS.
At ff_hot x sits at 0.307 V with out at 0.3 V (verbose run), M4 runs close to
its VDS,sat and its gds rises to 76 uS, so G_x is 56.9 uS and A1 falls to
21.2 dB. Stage 2 gives 32.2 to 32.8 dB at the five corners, with M6 the
largest conductance on vo and the ladder the next.

A0 misses 66 dB at tt (64.7 dB), ss_hot (63.1 dB) and ff_hot (53.4 dB), and
at 15 of the 21 crossings, every hot one and every fs one, down to 51.8 dB at
fs_1v62_hot_res_low. The loop_g1 bench decides this budget on the circuit,
and ``make crossings`` runs it at the crossings. From ``signoff sim`` of the
schematic (run of 2026-12-25), loop_g1 at gain 1 with out at 0.3 V reads a DC
loop gain of 66.3 dB at tt, 66.8 dB at ss_cold, 64.9 dB at ss_hot, 67.5 dB at
ff_cold and 57.1 dB at ff_hot. These are 0.2 to 3.7 dB above the hand
calculation, and of the five corners the circuit misses 66 dB at ss_hot and
ff_hot (*Loop gain short of 66 dB at the fast, hot corners*).

Gain-2 tap pole
---------------

The gain-2 tap sits 8 units above ref, so its Thevenin resistance is 8 units
parallel 8 units, or 4 units. The tap pole takes the capacitance at fb as
half the Cgg of one pair device, because its source follows its gate in the
closed loop, plus 20 fF for the sense gates and wiring. The 20 fF is an
estimate, not a table figure. The hand rule asks for a pole of at least
150 MHz at ff_cold and of at least 4 times the gain-2 crossover at every
corner and crossing. Both limits are budgets, because the larger pair puts
more Cgg on fb, and loop_g1 measures the phase margin that this costs on the
circuit at every gain through pm_min.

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
     - 221
     - 109
     - 28.9
     - 3.8
   * - ss_cold
     - 1.81
     - 7.26
     - 184
     - 119
     - 23.5
     - 5.1
   * - ss_hot
     - 1.93
     - 7.72
     - 221
     - 93
     - 21.2
     - 4.4
   * - ff_cold
     - 1.36
     - 5.43
     - 216
     - 136
     - 41.7
     - 3.3
   * - ff_hot
     - 1.45
     - 5.78
     - 251
     - 110
     - 36.9
     - 3.0

At ff_cold the pole is 136 MHz, 3.3 times the 41.7 MHz crossover, so it
misses both limits there. Over all corners and crossings the lowest pole is
86 MHz (fs_1v62_hot_res_high) and the lowest ratio is 2.9
(fs_1v62_hot_res_low and fs_1v98_hot_res_low), and the ratio falls below 4 at
tt, ff_cold, ff_hot and 13 crossings. On the extracted core and ladder
(``make check`` of 2026-12-26), loop_g1 reads a phase margin of 47.1 deg at
gain 2 and 61.8 deg at gain 1 at ff_cold, against 55 deg, so the tap's lag
that the hand rule flags costs gain 2 its margin on the circuit. The project
row pm_min stands in signoff/pending with this figure.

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
       estimate by ac_g8, A0 and both tap-pole limits by loop_g1, the output
       stage's saturation voltages by function, and the drain margins of the
       pair and of M4 by function and swing_g8, with gain_g8 as well at the
       crossings through ``make crossings``)
     - none
   * - FAIL as built
     - the as-built headroom checks that no bench covers (the top of the
       range, and M5 VSD,sat at ss_cold and at ss_cold_low_r)
     - exit 2

In the summary run 128 of the 166 as-built checks pass. The checks missed in
the hand calculation are A0 at tt, ss_hot, ff_hot and 15 crossings (51.8 to
64.9 dB), M7's VSD,sat at ff_hot (0.205 V against 0.2 V), M4's drain margin
at ff_hot and ff_hot_low_vdd (-3 mV), the tap pole at ff_cold (136 MHz) and
its ratio to the crossover at tt, ff_cold, ff_hot and 13 crossings (2.9 to
4.0). No as-built check misses outside these, so the script exits with 0.
