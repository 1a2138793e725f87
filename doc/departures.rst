Departures from the plan
========================

The circuit follows the plan's blocks, ports and technique. Where its sizes
or connections differ, the reason is given beside the device in the netlist
and in the note named here. Figures come from runs of this revision on the
schematic unless a row names the first cut.

.. list-table::
   :header-rows: 1

   * - Item
     - Plan
     - As built
     - Reason
   * - Input pair
     - L <= 0.5 um, 75 uA tail
     - 72/1.5 um at 60 uA a device, 120 uA tail, bias core at L = 1
     - gm/gds of about 20 at 0.5 um left the gain at gain 8 2.2 % low
       (*Open-loop gain short with a 0.5 um input pair*), and the area holds
       the offset sigma under 2 mV (*Offset sigma held by the input pair's
       area*)
   * - Input pair n-well
     - on the common source
     - on vdd
     - the body effect gives the DR3 headroom at ff_hot that a level shift
       could not (*Input pair headroom at ff_hot*)
   * - Level shift of the pair's drains
     - between M3's drain and the mirror gates, where the tables ask for it
     - at both drains: mg 0.25 V above d1 and xg 0.13 V above x at tt, 18 uA
       from a pb source through res_high_po on each side, returned through
       M3 and M4 with no sinks
     - the pair fell into triode at fs and 85 C, where the n-well on vdd
       alone was not enough (*Input pair in triode at fs and 85 C*); the
       sinks added noise and gds at x, and lower shift currents cost
       bandwidth (*Bandwidth lost to a large level-shift resistor*)
   * - Mirror load
     - M3/M4 to vss
     - nfet_01v8_lvt 56/2 um, each on its own 750 Ohm res_high_po
     - the degeneration cuts the mirror's noise and gds at x; a cascode ran
       out of headroom at x (*Loop gain short of 66 dB at the fast, hot
       corners*)
   * - M6
     - near 12.5 S/A
     - nfet_01v8_lvt 384/0.75 um, 0.83 uA/um at tt
     - VDS,sat near 0.1 V for the gain at out = 0.15 V with the slow NMOS
       at 85 C, where it still leaves saturation (*Output driver too short*,
       *Output driver in triode at out = 0.15 V*, *Gain-8 bandwidth lost at
       the bottom of the output range*)
   * - Cc and Rz
     - 1.0 pF on x, zero on p2
     - 1.6 pF and 1.6 kOhm on M6's gate xg, with a 0.8 pF bypass of the
       x-side shift and a 0.3 pF bypass of the mirror-side shift
     - keeps the shift resistor out of the Miller loop (*Phase margin at
       ff_cold after the longer M6* for the first cut's 1.1 pF); Cc grew
       with gm1, and is sized at out = 0.15 V, where M6's gate-drain
       capacitance adds to it
   * - R_B and Rz width
     - 1 um
     - 1.41 um, a width that the layout generator draws
     - the generator draws res_high_po at five widths only
   * - I5 and I7
     - 75 uA and 300 uA
     - 120 uA and 320 uA
     - whole multiples (12 and 32) of the 10 uA bias branch; the larger I5
       lowers the noise of every stage-1 device referred to the input
   * - Isolation gate
     - <= 300 Ohm at ss_cold
     - lvt 60/0.15 um and 170/0.42 um, 254 Ohm
     - a first cut measured 314 Ohm (*Isolation gate resistance at ss_cold*),
       and the 0.35 um PMOS leaked 11 mV off a held output at fs, 1.62 V,
       85 C (*Isolation PMOS leakage at 1.62 V and 85 C*)
   * - Ladder unit
     - about 5 kOhm, about 3 um wide, >= 150 um2
     - two 5.73 x 13.2 um halves, 151 um2, 1.64 kOhm at tt, sixteen units
     - the area sets the unit's matching; the lower value keeps the drawn
       ladder's own RC off the loop's crossover (*Feedback lag of the drawn
       ladder*) and the tap pole above 150 MHz
   * - pd drivers
     - kept with dont_touch so that the flow sizes them for the load
     - inv_4 on pdob and inv_8 on pdo, chosen in the RTL and kept; no port
       buffers
     - the flow cannot resize a dont_touch cell, so the sizes are chosen
       against the slow Liberty's limits (0.36 pF and 0.66 pF), and with
       port buffering off no buffer adds leakage
   * - pdo edge
     - driver straight to the core
     - a 1.41 x 21 um res_high_po (about 5 kOhm) between the driver and the
       core's pdo pin, in the top level
     - the inv_8 edge stepped a held output by 76 mV (*Hold pedestal with
       the routed drivers*)
   * - Model bench cells
     - pga_core and pga_ladder
     - pga_core, pga_ladder and pga_ctrl
     - the bench runs the ac_g8, step_g2 and gain_g8 decks on the whole top,
       which holds the logic
   * - Model slew
     - I5 from the slew and Cc
     - I5 from the steepest slope of a large step at gain 1 and Cc
     - the gain-2 step is not slew-limited (*Slew fit of the model*)
