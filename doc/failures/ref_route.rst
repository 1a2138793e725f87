The ref route of the drawn macro
================================

On the whole drawn macro, extracted with wire resistance, the gain error at
gain 8 between outputs of 0.15 V and 1.35 V was 1.70 % at ff_hot, over the
specification's 1.5 %, and 0.67 % at tt (``signoff sim
signoff/baogainstage_macro.toml macro_gain_g8 --corner tt,ff_hot`` of
2026-12-26, on the layout before the repair). gain_g8 and function had passed
because they run pga_top, where ref is ideal at the ladder's own pin, and the
only bench of the whole macro, macro_ac_g8, measures bandwidth.

The ladder's whole current returns through ref. The macro ran ref from its
pin at the left edge to the ladder's ref stub as about 107 um of 0.4 um met4,
with 0.4 um met3 under the supply straps and a single via3 cut at each turn.
The extraction put 24.2 Ohm between the pin and the ladder's bottom resistor,
3.1 Ohm of it inside the ladder cell (``signoff extract
signoff/pga_ladder.toml pga_ladder``). That resistance lifts the ladder's foot
with the output, so tap 8 divides by less than 8. The same resistance raised
the feedback factor a little, and macro_ac_g8 read 0.4 to 0.8 % more
bandwidth than the repaired macro gives (4.55 MHz at ss_hot in ``make check``
of 2026-12-25, 4.53 MHz now).

ref now crosses the channel in a lane 1.85 um wide between the inp and sel0
tracks: met4 from the left strap's edge to the ladder's stub, doubled by met3
wherever the sense-gate risers from the control block leave met3 free, with
via3 over the whole of each overlap, and a riser as wide as the ladder's 2 um
stub. The macro's ref net is now 6.4 Ohm from pin to resistor, and the gain
error at gain 8 on the whole macro is 1.18 % at ff_hot and 0.20 % at tt
(``signoff run signoff/baogainstage_macro.toml`` of 2026-12-26). Between the
two layouts the error moved by (1.70 - 1.18) / (24.2 - 6.4), about 0.03 % an
ohm at ff_hot, which the datasheet gives for the user's own ref wire.

The project row macro_gain_error_g8 of signoff/baogainstage_macro.toml holds
the whole macro's gain error at gain 8 to 1.5 % at the five corners.
