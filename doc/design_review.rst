Design review
=============

Before any design work the plan of baogainstage was examined against the
specification and the locked limits alone, by working failing cases through
it with hand calculation. Each finding below was folded into the plan, and
each has a bench, a project row or a planted fault in the sign-off
configurations in ``signoff/``, or stands as an open item below.
Cases 8 and 9 come from a second reading of the plan, also done by hand
calculation. C1 was found by simulating the first-cut schematic at the skewed
process corners, and L1 to L6 by a reading of the layout, model and logic
plan against the first-cut netlists, by hand calculation. N1 and N2 were
found by running the drawn core's extraction at the five corners, and M1 to
M4 by a reading of the whole-macro, loop-gain and gain-16 plan, by hand
calculation and single-transistor operating points. W1 to W6 were found by
running the drawn macro's extraction at the corners and crossings, placing
its LEF in a small OpenROAD top and checking the plan's loop-gain arithmetic
against the as-built conductances, and AB1 to AB6 by a reading of the
class-AB plan with single-transistor runs of the kit's models.

Figures marked first cut are from the sign-off run of the first-cut schematic.
The others are from this revision: on the extracted core and ladder from
``signoff run signoff/baogainstage.toml`` and on the whole macro from
``signoff run signoff/baogainstage_macro.toml`` at the five corners, and at
the crossings from ``make crossings`` (*Crossings of the ranges*).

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
     - startup at every corner (worst 0.33 us, ss_cold); post-processor
       tests for settled-before-ramp-end, settled-after and never-started;
       row kick (kick_ua <= 0.1 uA); fault ``no_startup`` fails
       spec:startup (in the first cut, without its branch the core took
       11 us at tt and never started at ss_cold).
   * - DR2
     - gm6 = 10 gm1 with I7 = 2 I5 puts M6 at 25 S/A, which no device
       reaches at 85 C, and its gate capacitance pulls p2 to about 2 GBW.
     - serious
     - I7 = 4 I5 of the first cut (320 uA). M6 is 384/0.75 um for gain at
       out = 0.15 V, and Cc is 1.6 pF with Rz at 1.6 kOhm on M6's gate.
     - sizing script prints both cuts (``make sizing``, recorded in
       *First cut of the op-amp*); loop_g1 and ac_g8 at every corner
       (pm_g1 worst 61.8 deg at ff_cold, bw_g8 worst 4.97 MHz at ss_hot,
       ``make check`` of 2026-12-26).
       The I7 = 2 I5 cut stays a recorded failing case.
   * - DR3
     - At ff_hot with the input at 18.75 mV, the lvt pair's drain headroom
       collapses because its threshold falls faster than the load's.
     - serious
     - The pair's n-well is tied to vdd instead of its common source. The
       body effect raises VSG by about 0.2 V at the bottom of the input range
       and by little at the top (*Input pair headroom at ff_hot*). The level
       shift of C1 now adds 0.13 to 0.2 V at both drains.
     - sizing script prints both margins (+174 mV and +189 mV over the
       50 mV guard at ff_hot); function runs gain 8 from out = 0.15 V to
       1.35 V at every corner (worst 1.23 % at ff_hot); gain_g8 at ff_hot
       1.11 %; swing_g8 at every corner (worst 1.40 Vpp).
   * - DR4
     - Gain 2, not gain 1, is the least stable code, because of the pole of
       the tap resistance with the capacitance at fb.
     - serious
     - Ladder units of 1.64 kOhm (6.6 kOhm at the gain-2 tap), small sense
       gates. Open: gain 2 is not yet held to 55 deg, and pm_min stands in
       ``signoff/pending``.
     - loop_g1 breaks the loop at each of the four codes; project row
       pm_min (gain 2 47.1 deg and gain 1 61.8 deg at ff_cold, ``make
       check`` of 2026-12-26); step_g2 prints overshoot_pct (16.4 % at
       ff_cold).
   * - DR5
     - The isolation gate sized at mid-range has about 1 kOhm near 0.9 V at
       ss_cold, where no bench looks.
     - moderate
     - Gate sized over the whole 0.15 to 1.35 V range at ss_cold
       (60/0.15 um and 170/0.42 um).
     - isolation through the whole amplifier at every corner; project row
       ron_max (worst 261 Ohm at ss_cold, after a first cut at 314 Ohm).
   * - DR6
     - Nothing checked that out is high-impedance in power-down.
     - moderate
     - wakeup holds out at 1.0 V and at 1.35 V before each release.
     - wakeup at every corner; project row hold_droop (worst 4.48 mV at
       ff_hot in the sign-off, and 5.33 mV at sf, 1.98 V, 85 C, res low among the
       crossings of ``make crossings``); fault
       ``iso_pmos_on`` fails spec:hold_droop.
   * - DR7
     - Noise was integrated far beyond the gain-8 band.
     - moderate
     - noise_g8 integrates from 1 Hz to the -3 dB frequency that the same
       deck measures first, with the method of ac_g8.
     - noise_g8 prints band_mhz beside noise_uvrms at every corner. band_mhz
       equals ac_g8's bw_mhz to the printed digit at all five corners (4.97
       to 10.7 MHz).
   * - 8
     - The wakeup row could pass an amplifier that never wakes, because it
       settled to the output's own value 5 us later.
     - serious
     - Each wake-up is entered from active operation, and out must settle to
       the value recorded in active operation at the same input. A wake-up
       that never reaches it reports its whole window.
     - wakeup at every corner (worst 0.65 us at ss_cold); measurement tests
       for a reference from an earlier level and for a never-reached
       reference.
   * - 9
     - Headroom was budgeted only at ss_cold, where high resistance lowers
       the bias current; ss with low resistance raises every overdrive.
     - moderate
     - The shortest benches run at ss with low resistance, at ff and 1.62 V,
       at ff with high resistance, and at sf and fs (C1). In the first cut
       function missed at ff, 1.62 V, 85 C (1.502 %); with the redesign
       every locked row holds at every crossing (function 0.97 % there in
       ``make crossings`` on the drawn macro of 2026-12-26), and the
       project rows active_current_max, set at tt, and bw_g8_low_out miss
       at some crossings as *Crossings of the ranges* lists.
     - ``make crossings``, recorded in *Crossings of the ranges*; the sizing
       script prints the headroom at the low-resistance crossing.
   * - C1
     - At fs, 85 C, res and cap low, 1.62 V, with the input at 18.75 mV, M2's
       VSD was 0.16 V against a VSD,sat of 0.32 V, and gain_error_g8 and
       function read 3.28 % and 4.82 % (first cut).
     - serious
     - Both of the pair's drains sit one resistor drop below the gates they
       feed (mg for M3 and M4, xg for M6), with an 18 uA source on each
       side whose current returns through the mirror. Cc and Rz moved to xg, a 0.8 pF MIM bypasses the x-side
       resistor, and M6 became 384/0.75 um. *Input pair in triode at fs and
       85 C* and *Output driver in triode at out = 0.15 V* record the steps.
     - ``make crossings`` with sf and fs at both supply and temperature
       ends, passives both ways: every locked row holds at all 21 crossings
       (at fs, 1.62 V, 85 C with high resistance gain_error_g8 0.42 % and
       function 0.58 %, run of 2026-12-26). The sizing script prints both
       drain margins at every corner and crossing, and every margin holds
       its 50 mV guard (least +7 mV, for M2 at that crossing).
   * - L1
     - With the core drawn, the planted faults no_startup and iso_pmos_on
       patched schematics that were no longer simulated.
     - serious
     - Each patches the layout script and the schematic line together and
       rebuilds the layout, so that LVS still matches and the extraction
       carries the slip. The fault that moves a model figure is aimed at the
       ladder, and since the ladder is drawn it patches the ladder's layout
       script as well (M4).
     - faults check of ``signoff run signoff/baogainstage.toml`` in CI:
       no_startup fails spec:startup (29.9 us at ss_cold) and iso_pmos_on
       fails spec:hold_droop at four of the five corners (14.3 mV at
       ss_hot, 9.80 mV at the one that holds). ladder_unit_short, one
       ladder half 5 um long, moves the fitted beta8 to 0.127 and fails the
       model's gain error at gain 8 (2.05 % to 2.88 %, 2.88 % at ff_hot). The
       layout fault rz_short, Rz drawn 5 um long against 6 um, is caught by the LVS of ``signoff/pga_core.toml``.
   * - L2
     - A level shift between M3's drain and the mirror gates alone cannot
       mend C1, because M2's drain sits at M6's gate voltage.
     - serious
     - The shift acts at x as well, through xg, and the sizing script
       budgets VSD2 with VGS6 - I R6 and VSD1 with VGS3 - I R3.
     - ``make sizing``; ``make crossings``.
   * - L3
     - The extracted core has no device probes, and under a layout fault only
       labelled nets can be probed.
     - moderate
     - rs and st are labelled in the top cell. The startup bench reads the
       core current from R_B's terminals with a replica for R_B's value and
       bounds the start-up branch by a replica driven from V(st). The
       isolation bench measures the gate through the whole amplifier. The
       model bench takes I5 from the slew of a large step and Cc, which it
       reads from the extraction's MIM capacitor on vo.
     - startup and isolation on the extracted core at every corner; the
       replica figures agree with the old device probes on the schematic
       within 0.12 % (start_us) and 0.07 % (ron_max at ss_cold). The model
       bench on the extracted core at every corner.
   * - L4
     - Magic draws res_high_po only at a few widths, so R_B and Rz at 1 um
       would be drawn 41 % off.
     - moderate
     - R_B is 1.41 x 57 um and Rz 1.41 x 9 um, within 0.3 % and 1 % of the
       first-cut values. Every schematic row was run again. The redesigned
       core's Rz is 1.41 x 6 um and its degeneration resistors 2.85 x 5.3 um,
       both widths that the generator draws.
     - lvs of ``signoff run signoff/pga_core.toml``; the five corners on the
       schematic and the crossings.
   * - L5
     - ABBA rows with shared diffusion end on a drain, and mp1 cannot share
       the K devices' well.
     - moderate
     - The pair is drawn as AAAABBBB over BBBBAAAA, ending on the common
       source. The mirror, whose sources now sit on their own degeneration
       resistors, is drawn in halves AB over BA with no shared diffusion.
       mp1 has its own n-well on vdd between the two K devices' wells on rs.
       R_B's and the degeneration resistors' dummy strips are tied to vss.
     - lvs of ``signoff run signoff/pga_core.toml``.
   * - L6
     - The flow would buffer the ports and size the pd drivers for no load,
       while the core puts about 0.42 pF on pdo.
     - moderate
     - The SDC loads pdo with 0.42 pF and pdob with 0.1 pF, the pd drivers
       (inv_8 and inv_4) are instantiated in the RTL and kept with
       dont_touch, and port buffering is off, so no port buffer adds
       leakage. flow/write_spice.py types the routed netlist out as
       circuits/pga_ctrl.spice. The faster pdo edge of the inv_8 raised the
       hold pedestal, which a 5 kOhm res_high_po in the top level mends
       (see the design failures).
     - flow bench (0 violations, worst slack 4.04 ns over both corners);
       rebuilt check of circuits/pga_ctrl.spice; pd_current at ff_hot on the
       routed gates (39.5 nA); the logic testbenches on the routed gates in
       ``make ctrl``.
   * - N1
     - The level shift that closed C1 feeds its source and sink currents
       straight onto d1 and x, where their noise reaches the output like the
       mirror's. Output noise at gain 8 rose to 392 to 530 uVrms, and the
       loop crossover per mA of supply fell.
     - moderate
     - Both sinks are gone: each shift current now returns through the
       mirror, and the two pb sources run at 18 uA at L = 2. Less current
       with more resistance was tried and cost bandwidth (*Bandwidth lost to
       a large level-shift resistor*). The mirror is degenerated, and the
       pair runs at 120 uA.
     - noise_g8 and supply at every corner, with the project rows
       noise_g8_max (227 to 309 uVrms, at most 350) and active_current_max
       (0.466 mA at tt, at most 0.5) in ``make check`` of 2026-12-26; the
       per-device noise table before and after in *Noise split and stage
       gains* (``python3 -m baogainstage.analysis``, runs of 2026-12-25 and
       2026-12-26).
   * - N2
     - The stock flow's routed GDS of pga_ctrl fails DRC on its own, with
       met3 pin stubs under the minimum area, and Magic reads none of its
       pin labels.
     - moderate
     - The macro's top wires run over every pin stub of pga_ctrl, and the
       top cell labels every port.
     - drc and lvs of ``signoff run signoff/baogainstage_macro.toml``
       (no violation, 172 devices and 8 ports match).
   * - M1
     - Loop gain from a longer input pair loads fb and pulls the gain-2 tap
       pole under four times the crossover.
     - serious
     - The ladder's value was lowered to 1.64 kOhm a unit, so the gain-2 tap
       is 6.6 kOhm, and the sizing script prints the tap pole at every
       corner and crossing against 150 MHz at ff_cold and four times the
       gain-2 crossover. The redesigned core takes its gain at x from a
       degenerated mirror with no sinks, and grows the pair to 72/1.5 um for
       the offset. The hand rule then reads 136 MHz at ff_cold, and loop_g1
       decides it on the circuit.
     - ``make sizing`` (tap pole 136 MHz and 3.3 times the crossover at
       ff_cold, run of 2026-12-26); loop_g1's pm_min over all four codes at
       every corner (worst 47.1 deg at ff_cold, gain 2, in ``make check`` of
       2026-12-26, standing in ``signoff/pending``); dc_gain at every corner
       (56.2 to 67.4 dB).
   * - M2
     - A half-strip gain-16 tap leaves the gain-16 budget without margin,
       and the 30-sample row runs at tt only.
     - serious
     - The ladder is sixteen equal units of 151 um2, and tap 16 is a whole
       unit with its node drawn and labelled. The fifth sense gate, the gain-16
       rows and the 200-sample runs of gain 16 come with the gain-16 step,
       which is open.
     - The ladder's netlist test checks sixteen equal units and the depth
       of every tap, tap 16 included; ``make mismatch`` covers gain 8 only
       so far.
   * - M3
     - The locked ladder row is blind to the drawing: it runs at tt, the
       kit's mismatch ignores placement, and a C-only extraction carries no
       metal resistance.
     - moderate
     - pga_ladder is extracted with wire resistance, its cross-overs are
       2 um of met3 and 2 um of met4 in parallel, and a project row holds
       the tap-8 division to 0.5 % beside the locked 1.5 %, because
       [limits] holds only the tool's own bars.
     - ``signoff run signoff/pga_ladder.toml`` with "rc" (SIGNOFF PASS,
       worst 0.311 % at tt sample 3 over 30 samples, run of 2026-12-25).
   * - M4
     - The fault that moves a model figure patched only the ladder's
       schematic, which LVS or the extraction would no longer follow once
       the ladder is drawn.
     - moderate
     - ladder_unit_short patches layout/pga_ladder.tcl and the schematic
       line together (xr12b 5 um long) and rebuilds with ``make layout``.
     - faults check of ``signoff run signoff/baogainstage.toml``: the fault
       fails spec:model_gain_error_g8 (2.88 % at ff_hot, all five corners
       outside).
   * - W1
     - The model has no lag in its feedback factor, so the drawn ladder's RC
       and the capacitance at fb left it behind the transistors (model_bw_g8
       13.0 % at ff_cold against 15 %).
     - moderate
     - The model carries the lag as a pole pfb on vo before the tap ratio,
       fitted from the phase of fb over vo in a closed-loop run at gain 8
       (*Model bandwidth outside 15 % after the larger input pair*).
     - model bench at every corner, with the project row model_bw_g8_tight
       at 10 % beside the locked 15 % (worst 4.21 % at ff_hot in ``make
       check`` of 2026-12-26).
   * - W2
     - The macro is 241.5 by 152.7 um, most of the ladder's 17395 um2 is its
       nested cross-over tracks, and a third of the macro is empty.
     - moderate
     - Open. The ladder and the floorplan are to be compacted once the
       class-AB steps have settled the core.
     - area_um2 of ``signoff run signoff/baogainstage_macro.toml``
       (36877 um2).
   * - W3
     - The stock flow could not power the macro. In a small top with the
       sky130hd platform's pdn.tcl unchanged, pdngen stopped with PDN-0232
       and PDN-0233, because the supplies were met5 stubs at the left edge
       and met4 was obstructed over the whole macro.
     - serious
     - vdd and vss are vertical met4 straps 2 um wide over the whole
       height, two a net, with no met5 of the macro above them and every
       block's rails joined to them. rtl/baogainstage.sv is the black box
       (*Power pins as met5 stubs*).
     - soc bench of ``signoff/baogainstage.toml`` with rows
       soc_grid_errors, soc_route_violations and soc_unconnected_pins, each
       0 in ``signoff sim signoff/baogainstage.toml soc`` of 2026-12-25 (the
       old abstract gives 3, 0 and 2); fault ``straps_on_met3`` fails
       spec:soc_grid_errors.
   * - W4
     - The levers at x alone cannot reach 66 dB of loop gain where the gain
       error is measured: at ff_hot with out at 0.3 V, A1 is 16 and A2 is
       42, and removing every conductance at x but the pair's leaves A0
       near 64 dB.
     - serious
     - Confirmed. Three designs were run (*Loop gain short of 66 dB at the
       fast, hot corners*): a cascoded mirror and a cascode on a tapped shift
       ran out of headroom at x, and the degenerated mirror with the longer
       pair reaches 66 dB at tt and the cold corners only. The window for x
       between the pair at fs, 85 C and M4 at ff, 85 C sets the ceiling.
       The target stands in ``signoff/pending`` with its best figure.
     - dc_gain at every corner (56.2 to 67.4 dB in ``make check`` of
       2026-12-25) and at the crossings (*Crossings of the ranges*); the
       conductance tables of ``make sizing`` and of *Noise split and stage
       gains*.
   * - W5
     - Gain error at gain 8 on the drawn macro: 1.70 % at ff_hot, through
       24 Ohm of ref wiring.
     - serious
     - A 1.85 um met4 lane doubled by met3: 6.4 Ohm (*The ref route of the
       drawn macro*).
     - macro_gain_error_g8: 1.18 % at ff_hot.
   * - W6
     - Out at 0.15 V: gain-8 bandwidth 3.85 MHz at ss_hot, as M6 leaves
       saturation.
     - serious
     - Cc 1.6 pF, sized there; C3 bypasses R3 (*Gain-8 bandwidth lost at
       the bottom of the output range*).
     - macro_bw_g8_low_out: 4.14 MHz.
   * - AB1 to AB6
     - The class-AB plan: p2 falls to 0.47 of today's with a single Miller
       capacitor (AB1), a 4 kOhm load costs stage 2 13 dB (AB2), the
       floating control's pole lies under the crossover (AB3), an lvt M7
       needs a standard-Vt header and a vo clamp in power-down (AB4), the
       ladder switch has 5 nA of leakage to spend (AB5), and the PMOS stack
       runs out of headroom at sf, -40 C (AB6).
     - serious and moderate
     - Open. The class-AB output stage is not built yet, and each case
       carries its fix from the plan into that step.
     - None yet. The class-AB step is to bring the sizing table of r, the
       stack table, and the loop, supply and wakeup benches at the fs and
       sf crossings.
