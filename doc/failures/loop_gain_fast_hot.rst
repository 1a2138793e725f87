Loop gain short of 66 dB at the fast, hot corners
==================================================

The loop-gain target is 66 dB at every corner and crossing, measured by
loop_g1 at gain 1 with out at 0.3 V. The redesigned core reaches it at tt and
at the cold corners, and stops near 57 to 61 dB wherever the NMOS is fast and
hot. Three designs were tried on trial schematics, each run with ``signoff
sim`` through loop_g1, noise_g8, ac_g8, step_g2 and an operating-point deck
at tt, ss_cold, ss_hot, ff_cold, ff_hot and the fs, 1.62 V, 85 C crossings.

.. list-table::
   :header-rows: 1

   * - Attempt
     - DC loop gain (dB)
     - Why it stopped
   * - 1. Cascoded mirror, nfet_01v8 16/2 under nfet_01v8_lvt 96/0.5
       cascodes, every gate on mg
     - tt 67.4, ss_cold 68.2, ff_cold 68.8, ss_hot 64.5, ff_hot 45.4,
       fs 1.62 V 85 C res low 54.4
     - The stack under x needs 0.30 V, and x, which the loop holds at VGS6
       less the shift, fell to 0.24 V at ff_hot. The cascode went into
       triode.
   * - 2. Cascoded lvt mirror, the cascode gates on a tap 80 mV above mg on
       the stage-1 shift resistor
     - tt 66.8, ss_cold 66.6, ff_cold 67.8, ss_hot 65.4, ff_hot 55.2,
       fs 1.62 V 85 C res low 61.8
     - The tap's drop follows the bias current, which rises 2.3 times from
       ss_cold to ff_hot. M3 fell to 70 mV at ss_cold and the cascode to
       70 mV at ff_hot.
   * - 3. No cascode: degenerated lvt mirror, no shift sinks, 72/1.5 pair,
       and trials with M6 at L = 1 and a 400 Ohm degeneration
     - as built, on the schematic: tt 66.3, ss_cold 66.8, ff_cold 67.5,
       ss_hot 64.9, ff_hot 57.1, crossings 59.0 to 67.6; on the extracted
       core in ``make check``: tt 66.2, ss_cold 66.8, ff_cold 67.4, ss_hot
       64.8, ff_hot 56.2
     - M6 384/1 gave 0.9 dB more at ff_hot and cost 6 deg of phase margin
       at ff_cold. The 400 Ohm degeneration gave 59.0 dB at ff_hot, with
       function 1.32 % at fs, 1.98 V, 85 C, res high and an offset sigma of
       1.99 mV over 30 samples. An 84/2 mirror gave 59.6 dB at ff_hot, and
       function 1.54 % at fs, 1.62 V, 85 C, res low.

The cause is the window for x. The loop holds x at VGS6 less the stage-2
shift, so x follows the NMOS threshold and the bias current. The pair needs x
low where the PMOS is fast (fs, 85 C), and M4 with its degeneration needs x
high where the NMOS is fast (ff, 85 C). On the as-built schematic at ff_hot
with out at 0.3 V, M4's output conductance reads 35.8 uS against 11.2 uS
of the pair's own, and stage 1 gains 14.5 (the conductance table in the noise
split and stage gains notes). Stage 2 gains 41 to 43 at tt, ss_hot and ff_hot, because M6's
gds at out = 0.3 V (82 uS at tt, 116 uS at ff_hot) and the ladder's 38 uS load
vo, and M6 cannot grow without pulling p2 under the phase-margin budget.

The target stays open in ``signoff/pending`` with its best figure. The
design keeps the loop gain of the previous core or more at every corner and
raises it by 4 to 5 dB at tt and at the cold corners.
