First cut of the op-amp: the I7 = 2 I5 failing case
===================================================

The op-amp is sized by the two-stage Miller procedure, applied to gm/ID tables
of the SKY130 1.8 V devices. The tables come from ngspice DC sweeps at the
process and temperature points of the five corners, and the sizing script
holds the tt sizes fixed while it moves the bias, the resistors and the MIM
capacitor to each corner. You rebuild both with::

   python3 -m baogainstage.tables --out build/tables
   python3 -m baogainstage.sizing --tables build/tables

The figures below were printed by these two commands (ngspice-45, sky130A,
M3/M4 and M6 at L = 1 um). They are a hand calculation on the tables, not a
circuit simulation, and the script exits with status 2 while any check of the
design fails.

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
