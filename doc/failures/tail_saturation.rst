Tail saturation voltage over budget
===================================

The first bias reference was a pfet_01v8 of 4/1 um carrying 10 uA, and the
tail M5 copied it eight times at 2.5 uA/um. The sizing script's as-built
check put M5's VSD,sat at 0.175 V at ss_cold and 0.214 V at ss, 1.62 V, -40 C
with low resistance, over the 0.15 V that the headroom budget gives the tail
at the top of the input range. No bench runs the input at 0.5 V with the
output in range at gain 8, so only the hand calculation showed it.

The reference was widened to 10/1 um, with M5 at 80/1 um and M7 at 320/1 um
to keep the 8 and 32 ratios. M5's VSD,sat is now 0.116 V at ss_cold and
0.138 V at the low-resistance crossing, and the phase margin and bandwidth
moved by less than 1 deg and 1 %.
