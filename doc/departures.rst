Departures from the plan
========================

The circuit follows the plan's blocks, ports and technique. Where its sizes
or connections differ, the reason is given beside the device in the netlist
and in the note named here. Every figure comes from the sign-off run of the
first-cut schematic.

.. list-table::
   :header-rows: 1

   * - Item
     - Plan
     - As built
     - Reason
   * - Input pair length
     - L <= 0.5 um
     - 32/1 um, bias core at the same length
     - gm/gds of about 20 at 0.5 um left the gain at gain 8 2.2 % low
       (*Open-loop gain short with a 0.5 um input pair*)
   * - Input pair n-well
     - on the common source
     - on vdd
     - the body effect gives the DR3 headroom at ff_hot that a level shift
       could not (*Input pair headroom at ff_hot*)
   * - M3/M4 level shift
     - where the tables ask for it
     - not built
     - replaced by the n-well on vdd
   * - M6
     - near 12.5 S/A
     - nfet_01v8_lvt 256/1 um, about 16 S/A at tt
     - low gds at out = 0.15 V (*Output driver too short*)
   * - Cc and Rz
     - 1.0 pF, zero on p2
     - 1.1 pF, 2.0 kOhm
     - phase margin at ff_cold (*Phase margin at ff_cold after the longer M6*)
   * - I5 and I7
     - 75 uA and 300 uA
     - 80 uA and 320 uA
     - whole multiples (8 and 32) of the 10 uA bias branch
   * - Isolation gate
     - <= 300 Ohm at ss_cold
     - lvt 50/0.15 um and 100/0.35 um, 251 Ohm
     - a first cut measured 314 Ohm (*Isolation gate resistance at ss_cold*)
   * - Ladder unit
     - about 5 kOhm, about 3 um wide, >= 150 um2
     - 3 x 50 um, 5.55 kOhm at tt
     - the area sets the unit's matching; the tap pole stays above 150 MHz
