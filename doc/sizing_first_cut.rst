First cut of the op-amp: the I7 = 2 I5 failing case
===================================================

The op-amp is sized by the two-stage Miller procedure, applied to gm/ID tables
of the SKY130 1.8 V devices. The tables come from ngspice DC sweeps at the
process and temperature points of the five corners, and the sizing script
holds the tt sizes fixed while it moves the bias, the resistors and the MIM
capacitor to each corner. You rebuild both, and run the tests of the script,
with::

   python3 -m baogainstage.tables --out build/tables
   python3 -m baogainstage.sizing --tables build/tables
   python3 -m pytest -q tests/test_sizing.py

The figures below were printed by these commands (ngspice-45, sky130A, M3/M4
and M6 at L = 1 um in the first cut). They are a hand calculation on the
tables, not a circuit simulation.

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
256/1 um, M7 is 320/1 um, their pfet_01v8 reference is 10/1 um, Cc is 23.5 x 23.5 um of cap_mim_m3_1 and the ladder units are
res_high_po 3 x 50 um. The script evaluates these sizes, which are the
defaults of its ``--built-*`` options, on the same tables. For the pair the
tables run also sweeps pfet_01v8_lvt at L = 1 um with VSB from 0 to 1.5 V, and
the script solves VSB = VDD - Vin - VSG(VSB) at each input. The same run
measures the res_high_po resistances at tt (R_B 13.37 kOhm, Rz 2.00 kOhm,
ladder unit 5.55 kOhm). GBW is gm1/(2 pi Cc) with gm1 at an input of 0.1 V.

.. list-table:: As built at each corner
   :header-rows: 1

   * - Corner
     - gm1 (uS)
     - gm6 (mS)
     - Cgd6 (fF)
     - C1 (fF)
     - GBW (MHz)
     - p2/GBW
     - DR3 margin (mV)
     - Tap pole (MHz)
   * - tt
     - 384
     - 4.98
     - 66.1
     - 1334
     - 54.7
     - 2.61
     - +83
     - 180
   * - ss_cold
     - 348
     - 4.18
     - 63.6
     - 1346
     - 44.0
     - 2.82
     - +212
     - 188
   * - ss_hot
     - 315
     - 4.10
     - 63.9
     - 1299
     - 39.9
     - 3.12
     - +53
     - 153
   * - ff_cold
     - 488
     - 6.17
     - 68.4
     - 1384
     - 78.6
     - 2.10
     - +121
     - 222
   * - ff_hot
     - 434
     - 5.93
     - 68.8
     - 1341
     - 70.0
     - 2.31
     - -48
     - 184

At ff_hot with the input at 18.75 mV the body effect lifts VSG2 to 0.787 V,
so VSD2 is 0.276 V against a VSD,sat2 of 0.273 V. The pair is just saturated
but the 50 mV guard is missed by 48 mV. With the bulk on the source the
margin would be -269 mV.

At the top of the input range (0.5 V) the pair and M5 fit below VDD with
138 mV to spare at ss_cold. At the crossing of ss, 1.62 V and -40 C with low
resistance, I_B rises to 9.23 uA and 89 mV is left. M5 runs at 1 uA/um at
tt, so its VSD,sat is 0.116 V at ss_cold and 0.138 V at the crossing, inside
the 0.15 V that the budget gives it there. An earlier cut ran M5 at 2.4 uA/um
and missed this budget (0.175 V at ss_cold).

The tap pole takes the capacitance at fb as half the Cgg of one pair device,
because its source follows its gate in the closed loop, plus 20 fF for the
sense gates and wiring. The 20 fF is an estimate, not a table figure. At
ff_cold the pole is 222 MHz, 5.7 times the 39.3 MHz gain-2 crossover.

Exit status
-----------

The script exits with 1 when the tables are missing or garbled. Its summary
prints every missed check under one of three headings.

.. list-table::
   :header-rows: 1

   * - Heading
     - Checks
     - Effect on the exit status
   * - missed in the first cut
     - both procedure cuts, kept as recorded cases
     - none
   * - missed in the hand calculation
     - as-built budgets that a bench decides at every corner (p2/GBW and the
       tap pole by loop_g1, the bw_g8 estimate by ac_g8, A0 by gain_g8, the
       DR3 margin and the output stage's saturation voltages by function)
     - none
   * - FAIL as built
     - as-built headroom checks that no bench covers (the top of the range,
       and M5 VSD,sat at ss_cold and at the low-resistance crossing)
     - exit 2

In the run above four checks are missed in the hand calculation, all at
corners where a bench decides them. p2/GBW at ff_cold (2.09 against 2.2) is
decided by loop_g1. The DR3 margin at ff_hot (-48 mV against 0), M6's
VDS,sat at ff_hot (0.126 V against 0.12 V) and M7's VSD,sat at ff_hot
(0.206 V against 0.2 V, with 0.63 V available at 1.98 V) are decided by the
function bench, which runs gain 8 from out = 0.15 V to 1.35 V at every
corner. No as-built check misses, so the script exits with 0.
