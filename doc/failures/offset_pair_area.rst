Offset sigma held by the input pair's area
==========================================

The first cut of the redesigned core kept a 48/1 um pair at 60 uA a device,
and its offset sigma over the 30 fixed-seed samples of gain_g8 at tt read 2.8
mV against the 2.0 mV target. Doubling the area of one group of devices at a
time on a trial schematic showed where it came from. The pair at twice the
area gave 1.97 mV, while the mirror, the shift sources and the degeneration
resistors at two to four times their area each moved it by 0.2 mV at most. The
pair alone carried about 2.5 mV of the 2.8 mV.

The pair is now 72/1.5 um (108 um2 a device), which gives 1.94 mV over the 30
samples and 1.72 mV over 200 samples at tt on the schematic. Its length also
holds its gds at x to 7.5 uS at tt with 1.5 times the current of the previous
pair. The larger gate sits on fb, and the phase margin at gain
1 fell with it, so Cc grew to 1.7 pF and Rz came down to 6 um to hold pm_g1 at
ff_cold near 61 deg on the schematic.
