Isolation PMOS leakage at 1.62 V and 85 C
=========================================

With out held at 1.35 V in power-down and a 1.62 V supply, the isolation
PMOS has its gate only 0.27 V above its source. At fs, 1.62 V, 85 C the lvt
PMOS of 100/0.35 um leaked enough to droop the held output by 11.05 mV in
1 us, over the project's 10 mV row, in the wakeup bench at that crossing.

The leakage falls steeply with length, and so does the on-conductance at
ss_cold, where the PMOS alone carries the upper part of the range. The
product of droop and worst on-resistance stayed between 2100 and 2500
Ohm mV over lengths of 0.35 to 0.45 um, so both rows fit with about 15 %
margin each. The PMOS is now 170/0.42 um and the NMOS 60/0.15 um with 5 um
fingers: 254 Ohm at ss_cold and 8.66 mV at the crossing. An NMOS of 80 um
with 8 um fingers drooped the held output by 34 mV at ff_hot, because the
kit's model for that finger width leaks eight times more.
