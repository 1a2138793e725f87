Design review
=============

Before any design work the plan of baogainstage was examined against the
specification and the locked limits alone, by working failing cases through
it with hand calculation. Each finding below was folded into the plan, and
each has a bench, a project row or a planted fault in the sign-off
configuration (``signoff/baogainstage.toml``). Cases 8 and 9 come from a
second reading of the plan, also done by hand calculation.

The figures quoted are from the whole sign-off run of the first-cut
schematic (``make check``) and from ``make crossings``, both on the
schematic with estimated wire loads. Nothing here is extracted yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - DR1
     - The start-up time of a 20 us supply ramp was timed from the ramp's
       start or end, and a dead core passed because its leakage was already
       within 5 % of its final value.
     - serious
     - ``start_us`` is timed per ramp from vdd at 95 % to the core current
       last entering 5 % of its final value, floored at 0, and a final
       current outside 5 to 20 uA gives the whole window. The start-up
       branch acts at power-up and at wake-up.
     - startup at every corner (worst 0.16 us, ss_cold); post-processor
       tests for settled-before-ramp-end, settled-after and never-started;
       row kick (kick_ua <= 0.1 uA); fault ``no_startup`` fails
       spec:startup (without its branch the core takes 11 us at tt and never
       starts at ss_cold).
   * - DR2
     - gm6 = 10 gm1 with I7 = 2 I5 puts M6 at 25 S/A, which no device
       reaches at 85 C, and its gate capacitance pulls p2 to about 2 GBW.
     - serious
     - I7 = 4 I5 (320 uA). M6 was then lengthened to 1 um for gain at
       out = 0.15 V, and Cc raised to 1.1 pF with Rz near 2.0 kOhm for phase
       margin.
     - sizing script prints both cuts (``make sizing``, recorded in
       *First cut of the op-amp*); loop_g1 and ac_g8 at every corner
       (pm_g1 worst 63.7 deg at ff_cold, bw_g8 worst 4.90 MHz at ss_hot).
   * - DR3
     - At ff_hot with the input at 18.75 mV, the lvt pair's drain headroom
       collapses because its threshold falls faster than the load's.
     - serious
     - The pair's n-well is tied to vdd instead of its common source. The
       body effect raises VSG by about 0.2 V at the bottom of the input range
       and by little at the top, so the level shift of the plan was not
       needed. Departure recorded in the pair's netlist and in *Input pair
       headroom at ff_hot*.
     - sizing script prints the margin (-48 mV against the 50 mV guard at
       ff_hot, which the circuit overrules); function runs gain 8 from
       out = 0.15 V to 1.35 V at every corner (worst 1.00 % at ff_hot);
       gain_g8 at ff_hot 0.46 %; swing_g8 at every corner (worst
       1.34 Vpp).
   * - DR4
     - Gain 2, not gain 1, is the least stable code, because of the pole of
       the tap resistance with the capacitance at fb.
     - serious
     - Ladder units of 5.55 kOhm (11.1 kOhm at the gain-2 tap), small sense
       gates, every code held to 55 deg.
     - loop_g1 breaks the loop at all four codes; project row pm_min
       (worst 63.7 deg, gain 1 at ff_cold; gain 2 at least 83.4 deg, so
       gain 1 is the least stable code here); step_g2 prints
       overshoot_pct.
   * - DR5
     - The isolation gate sized at mid-range has about 1 kOhm near 0.9 V at
       ss_cold, where no bench looks.
     - moderate
     - Gate sized over the whole 0.15 to 1.35 V range at ss_cold
       (W = 50 um and 100 um).
     - isolation at every corner; project row ron_max (worst 251 Ohm at
       ss_cold, after a first cut at 314 Ohm).
   * - DR6
     - Nothing checked that out is high-impedance in power-down.
     - moderate
     - wakeup holds out at 1.0 V and at 1.35 V before each release.
     - wakeup at every corner; project row hold_droop (worst 4.3 mV at
       ff_hot); fault ``iso_pmos_on`` fails spec:hold_droop.
   * - DR7
     - Noise was integrated far beyond the gain-8 band.
     - moderate
     - noise_g8 integrates from 1 Hz to the -3 dB frequency that the same
       deck measures first, with the method of ac_g8.
     - noise_g8 prints band_mhz beside noise_uvrms at every corner. In the
       sign-off run band_mhz equals ac_g8's bw_mhz to the printed digit at
       all five corners (4.90 to 10.2 MHz).
   * - 8
     - The wakeup row could pass an amplifier that never wakes, because it
       settled to the output's own value 5 us later.
     - serious
     - Each wake-up is entered from active operation, and out must settle to
       the value recorded in active operation at the same input. A wake-up
       that never reaches it reports its whole window.
     - wakeup at every corner (worst 0.46 us at ss_cold); measurement tests
       for a reference from an earlier level and for a never-reached
       reference.
   * - 9
     - Headroom was budgeted only at ss_cold, where high resistance lowers
       the bias current; ss with low resistance raises every overdrive.
     - moderate
     - The shortest benches run at ss with low resistance, at ff and 1.62 V,
       and at ff with high resistance. Every project row held, and every
       binding row but function at ff, 1.62 V, 85 C (1.502 % against
       1.5 %), which stands in the pending list with four recorded attempts.
     - ``make crossings``, recorded in *Crossings of the ranges*; the sizing
       script prints the headroom at the low-resistance crossing.
