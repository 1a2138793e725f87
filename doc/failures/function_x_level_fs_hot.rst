Gain 8 at the bottom of the range at fs, 1.98 V, 85 C
=====================================================

With the stage-2 shift resistor at 26 um, the redesigned core put x 20 mV
higher than the previous core at fs, 85 C. At fs, 1.98 V, 85 C, res high the
function bench read 2.24 % at gain 8 on a trial schematic, where the output
reaches 0.15 V with 18.75 mV in. The pair's M2 sat 0.33 V above x with a
VSD,sat of 0.24 V, and the loop gain at the low level collapsed.

R6 is now 30 um, which moves x 17 mV down at tt. The same crossing then reads
0.47 % and gain_g8 0.39 %. The cost is M4's headroom at ff_hot, where the DC
loop gain fell from 59.5 to 57.1 dB.
