Input pair headroom at ff_hot
=============================

With the pair's n-well on its common source, a device-level operating point at
ff_hot (input at 18.75 mV, 40 uA) put the pair's source at 0.42 V, while the
mirror load and M6 need about 0.5 V at their gates. The pair's drain would sit
above its source, which is the DR3 case with no margin left at all. The level
shift of the plan would have to be over 0.4 V and would still leave M6's gate
too high.

The n-well of the pair was tied to vdd instead. The source-bulk voltage is
then about 1.3 V at the bottom of the input range, and the body effect lifts
the source to 0.63 V at ff_hot. At the top of the range (0.5 V at ss_cold) the
source-bulk voltage is only about 0.3 V, so the source rises to 1.31 V and
still leaves 0.31 V for the tail. The mirror load runs at 0.8 uA/um and M6 at
1.25 uA/um to keep their gate voltages low.
