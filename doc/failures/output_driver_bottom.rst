Output driver in triode at out = 0.15 V
=======================================

Once the pair held its headroom at fs and 85 C, the gain at the bottom of the
output range was set by M6. At 256/1 um and 467 uA (the bias current is 1.46
times tt there) its VDS,sat was 0.136 V, and a device-level run with the
drain at 0.15 V put its gm/gds at 8.1. The local gain at gain 8 fell from
7.95 at mid-range to 7.36 at out = 0.19 V, and function read 1.59 %.

The same run gave gm/gds at 0.15 V of 18.3 for 512/1 um, 13.3 for 256/0.5 um
and 16.3 for 384/0.75 um, with gate areas of 512, 128 and 288 um2. M6 is now
384/0.75 um: VDS,sat near 0.1 V with a gate area close to the old one, so
the second pole barely moved. Its mid-range gm/gds fell from 98 to 89, which
costs less than the triode region did. A length of 0.5 um lost too much
gain at mid-range (gain_g8 1.26 % at the same crossing).
