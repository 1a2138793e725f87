Supply rejection from vss
=========================

The first cut rejected vss by only 41.4 dB at ff_hot (gain 8, input 0.1 V),
against the 60 dB stretch row. With ref, the source and the load on the
quiet ground, a change of vss moves d1 and x with it, through M3's diode and
M6's gate, while the pair's common source follows the quiet input. The
source-drain voltage of both pair devices then changes by the full step, and
the difference of their output conductances becomes a differential current.
The operating point at ff_hot put the pair at the edge of saturation
(VSD1 0.329 V, VSD2 0.342 V) with gds1 = 34.1 uS and gds2 = 29.8 uS, and
(gds1 - gds2)/gm1 = 0.0096 predicts -40.3 dB, close to the simulated figure.

The level shift that mends the pair's headroom at fs and 85 C moves both
drains 0.13 to 0.2 V further from the sources. At ff_hot gds1 and gds2 fell
to 10.4 uS and 9.6 uS, and the psrr bench reads 65.3 dB with vss injected and
78.4 dB with vdd injected. Every binding row held. These figures come from
the psrr bench and an operating-point run at ff_hot on the schematic.
